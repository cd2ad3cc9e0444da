Resistance of the trimmed rppd bank at every code, and the ratio of the interdigitated pair
.param b0=0 b1=0 b2=0 itest=2u
Vdd vdd 0 {vdd}
* trimmed bank, 12 units of 5 kOhm and 3 bits of 1 %
XT top 0 trim0 trim1 trim2 0 res_rppd_5k_12_t3
IT 0 top {itest}
Vt0 trim0 0 {vdd*b0}
Vt1 trim1 0 {vdd*b1}
Vt2 trim2 0 {vdd*b2}
* pair of 2 and 5 units of 2 kOhm
XP p1 0 p2 0 0 res_rppd_2k_2_5
IP1 0 p1 {itest}
IP2 0 p2 {itest}
.control
let r = vector(8)
set code = 0
foreach bit2 0 1
 foreach bit1 0 1
  foreach bit0 0 1
   alterparam b0 = $bit0
   alterparam b1 = $bit1
   alterparam b2 = $bit2
   reset
   op
   let r[$code] = v(top)/2e-6/1000
   let value = r[$code]
   echo "trim_kohm_code$code = $&value"
   let next = $code + 1
   set code = $&next
  end
 end
end
* code steps against their mean, from code 0 to code 7
let mean = (r[0] - r[7])/7
let steps = r[0,6] - r[1,7]
let trim_step_min_ratio = vecmin(steps)/mean
let trim_step_max_ratio = vecmax(steps)/mean
let trim_mean_step_pct = 100*mean/r[0]
print trim_step_min_ratio trim_step_max_ratio trim_mean_step_pct
* switches at code 7, each against the trim resistor in series with it
let sw0 = v(xt.sw0)/(v(xt.tap) - v(xt.sw0))
let sw1 = v(xt.sw1)/(v(xt.tap) - v(xt.sw1))
let sw2 = v(xt.sw2)/(v(xt.tap) - v(xt.sw2))
let trim_switch_pct = 100*max(max(sw0, sw1), sw2)
print trim_switch_pct
let pair_ratio_error_pct = 100*abs(v(p2)/v(p1)/2.5 - 1)
print pair_ratio_error_pct
.endc
.end
