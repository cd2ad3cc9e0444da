bandgap tc: trim search at 27 C, then VREF from -40 to 125 C at the chosen code
Vdd vdd 0 {vdd}
Xdut vdd 0 vref iptat trim0 trim1 trim2 bandgap
XMload iptat iptat 0 0 sg13_lv_nmos w=2u l=2u ng=1
Cref vref 0 20p
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
* The nodeset is the mc bench's, the working point at 27 C, where the search runs. The sweep is
* split in two that start at 27 C, down to -40 C and up to 125 C. From the
* plain VBP and VBP4 nodeset, the ops of the search went through ngspice's transient fallback in
* 3 of 100 samples at tt, and one did not end in 5 minutes, with a form of the amplifier cells'
* schematic that wrote CC as nine units.
.nodeset v(xdut.vbp)={vdd-0.6} v(xdut.vbp4)={vdd-0.62} v(xdut.vx1)=0.6 v(xdut.vx2)=0.6 v(xdut.vr4)=0.6
+ v(vref)=0.6 v(xdut.ve2)=0.055 v(xdut.det)={vdd-0.02} v(xdut.vs4)={vdd-0.13} v(xdut.vs5)={vdd-0.13}
.control
set corner = $temp
option temp=27
op
let vsupply = v(vdd)
set supply = $&vsupply
* The first point of the sweep is solved from a cold start, and at the default reltol it
* lands up to 70 uV off the curve (fast_hot_high, -40 C). The search and the sweep therefore
* run at a tighter tolerance.
option reltol=1e-6
* The target lies 0.9 mV above the zero-TC VREF of the tc_codes bench at tt (vref_zero_tc_mv),
* where a sample trimmed half a step either side of it has about the same box TC, because the
* box TC at tt rises faster below its least value than above it (doc/bandgap_trim.md).
set target = 0.5991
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
* fourteen temperatures from -40 to 125 C, in two sweeps from 27 C
* The sweeps set each point's temperature. The corner's temperature is restored first only so that
* signoff, which reads the temperature that ngspice reports for each analysis, sees the corner's.
* Each sweep starts at 27 C, where the search has just solved the block, because with the npn
* ratio at 1:1 (the planted fault npn_ratio_one) the first point of a sweep that started at 20 C
* found no operating point at fast_hot_high.
* Vectors of one sweep are gone once the next sweep makes its plot, so the extremes are kept as variables.
option temp=$corner
dc temp 27 -40 -13.4
let extreme = vecmax(v(vref))
set cold_high = $&extreme
let extreme = vecmin(v(vref))
set cold_low = $&extreme
dc temp 27 125 14
let high = vecmax(v(vref))
let low = vecmin(v(vref))
if $cold_high gt high
 let high = $cold_high
end
if $cold_low lt low
 let low = $cold_low
end
let box = 1e6*(high - low)/($best_v27*165)
let trimmed = 1000*$best_v27
echo "trim_code = $best"
echo "vref_trim_mv = $&trimmed"
echo "tc_ppm = $&box"
.endc
.end
