bandgap tc: trim search at 27 C, then VREF from -40 to 125 C at the chosen code
Vdd vdd 0 {vdd}
Xdut vdd 0 vref iptat trim0 trim1 trim2 bandgap
XMload iptat iptat 0 0 sg13_lv_nmos w=2u l=2u ng=1
Cref vref 0 20p
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
* The mc bench's nodeset on the core's nodes is not used here. With it, the sweep's first point
* at -40 C failed to converge in 2 of 300 samples at tt.
.nodeset v(xdut.vbp)=0.6 v(xdut.vbp4)=0.6
.control
* VREF at the corner's own temperature and code 0. signoff refuses a deck that never
* runs at the corner's temperature, and the search below runs at 27 C and over the sweep.
op
let corner = 1000*v(vref)
let vsupply = v(vdd)
set supply = $&vsupply
echo "vref_corner_code0_mv = $&corner"
* The first point of the sweep is solved from a cold start, and at the default reltol it
* lands up to 70 uV off the curve (fast_hot_high, -40 C). The search and the sweep therefore
* run at a tighter tolerance.
option reltol=1e-6
* The target lies 0.9 mV above the zero-TC VREF of the tc_codes bench at tt (vref_zero_tc_mv),
* where a sample trimmed half a step either side of it has about the same box TC, because the
* box TC at tt rises faster below its least value than above it (doc/bandgap_trim.md).
set target = 0.5986
* Trim search at 27 C. The code is chosen on the six digits that the per-code line prints,
* so that mc_report.py can check the choice from the log.
set code = 0
set miss = 1
set best = -1
* The code is changed with alter and the circuit is never reset. After a reset, ngspice solves
* the first point of the next sweep from the nodeset, and at -40 C that point lay 0.58 mV off
* the curve (tt, code 4).
foreach bit2 0 1
 foreach bit1 0 1
  foreach bit0 0 1
   let level = $bit0*$supply
   alter vt0 dc = $&level
   let level = $bit1*$supply
   alter vt1 dc = $&level
   let level = $bit2*$supply
   alter vt2 dc = $&level
   option temp=27
   op
   let v27 = v(vref)
   set v27_now = $&v27
   echo "code $code: vref(27 C) $v27_now V"
   let gap = abs($v27_now - $target)
   if gap lt $miss
    set miss = $&gap
    set best = $code
    set best_v27 = $v27_now
    set best_bit0 = $bit0
    set best_bit1 = $bit1
    set best_bit2 = $bit2
   end
   let next = $code + 1
   set code = $&next
  end
 end
end
* A VREF that is not a number is never nearer than 1 V, and no code is then chosen.
if $best lt 0
 echo "no code lies within 1 V of the target"
 quit 1
end
* sweep at the chosen code
let level = $best_bit0*$supply
alter vt0 dc = $&level
let level = $best_bit1*$supply
alter vt1 dc = $&level
let level = $best_bit2*$supply
alter vt2 dc = $&level
dc temp -40 125 15
let box = 1e6*(vecmax(v(vref)) - vecmin(v(vref)))/($best_v27*165)
let trimmed = 1000*$best_v27
echo "trim_code = $best"
echo "vref_trim_mv = $&trimmed"
echo "tc_ppm = $&box"
.endc
.end
