bandgap tc_codes: VREF at 27 C and from -40 to 125 C at each trim code, and the zero-TC VREF between codes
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
* signoff refuses a deck that never runs at the corner's temperature
op
let corner = 1000*v(vref)
let vsupply = v(vdd)
set supply = $&vsupply
echo "vref_corner_code0_mv = $&corner"
* The first point of each sweep is solved from a cold start, and at the default reltol it
* lands up to 70 uV off the curve (fast_hot_high, -40 C). The sweeps therefore run at a
* tighter tolerance, as on the tc bench.
option reltol=1e-6
set code = 0
set found = 0
set ends_before = 0
set v27_before = 0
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
   dc temp -40 125 15
   let box = 1e6*(vecmax(v(vref)) - vecmin(v(vref)))/($v27_now*165)
   let ends = 1000*(v(vref)[11] - v(vref)[0])
   set tc_now = $&box
   set ends_now = $&ends
   echo "code $code: vref(27 C) $v27_now V, box TC $tc_now ppm/C, VREF(125 C) - VREF(-40 C) $ends_now mV"
   * zero TC between this code and the one below
   if $code gt 0
    if $ends_before lt 0
     if $ends_now ge 0
      let zero = 1000*($v27_before + ($v27_now - $v27_before)*(-$ends_before)/($ends_now - $ends_before))
      echo "vref_zero_tc_mv = $&zero"
      set found = 1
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
if $found eq 0
 echo "VREF(125 C) - VREF(-40 C) does not change sign from code 0 to code 7, so there is no zero-TC VREF"
 quit 1
end
.endc
.end
