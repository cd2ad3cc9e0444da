bandgap tc: trim search at 27 C, then VREF from -40 to 125 C
.param b0=0 b1=0 b2=0
Vdd vdd 0 {vdd}
Xdut vdd 0 vref iptat trim0 trim1 trim2 bandgap
XMload iptat iptat 0 0 sg13_lv_nmos w=2u l=2u ng=1
Cref vref 0 20p
Vt0 trim0 0 {vdd*b0}
Vt1 trim1 0 {vdd*b1}
Vt2 trim2 0 {vdd*b2}
.control
* VREF at the corner's own temperature and code 0. signoff refuses a deck that never
* runs at the corner's temperature, and the search below runs at 27 C and over the sweep.
op
let corner = 1000*v(vref)
echo "vref_corner_code0_mv = $&corner"
* The first point of each sweep is solved from a cold start, and at the default reltol it
* lands up to 70 uV off the curve (fast_hot_high, -40 C). The search and the sweeps therefore
* run at a tighter tolerance.
option reltol=1e-6
* the zero-TC VREF at tt, from this bench's vref_zero_tc_mv at tt
set target = 0.5994
set code = 0
set miss = 1
set best = -1
set ends_before = 0
set v27_before = 0
foreach bit2 0 1
 foreach bit1 0 1
  foreach bit0 0 1
   alterparam b0 = $bit0
   alterparam b1 = $bit1
   alterparam b2 = $bit2
   reset
   option temp=27
   op
   let v27 = v(vref)
   set v27_now = $&v27
   dc temp -40 125 15
   let box = 1e6*(vecmax(v(vref)) - vecmin(v(vref)))/($v27_now*165)
   let ends = 1000*(v(vref)[11] - v(vref)[0])
   set tc_now = $&box
   set ends_now = $&ends
   echo "code $code: vref(27 C) $v27_now V, box TC $tc_now ppm/C, VREF(125 C) - VREF(-40 C) $ends_now mV"
   let gap = abs($v27_now - $target)
   if gap lt $miss
    set miss = $&gap
    set best = $code
    set best_tc = $tc_now
    set best_v27 = $v27_now
   end
   if $code gt 0
    if $ends_before lt 0
     if $ends_now ge 0
      let zero = 1000*($v27_before + ($v27_now - $v27_before)*(-$ends_before)/($ends_now - $ends_before))
      echo "vref_zero_tc_mv = $&zero"
     end
    end
   end
   set ends_before = $ends_now
   set v27_before = $v27_now
   let next = $code + 1
   set code = $&next
  end
 end
end
let trimmed = 1000*$best_v27
echo "trim_code = $best"
echo "vref_trim_mv = $&trimmed"
echo "tc_ppm = $best_tc"
.endc
.end
