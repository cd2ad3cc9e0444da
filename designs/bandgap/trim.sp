bandgap trim: R1 against code, 2 uA forced into the network
.param b0=0 b1=0 b2=0
Vsupply vdd 0 {vdd}
Itest 0 top 2u
* R1 inside the resistor group; the other resistors have both ends on one supply and carry nothing
Xres top 0 0 0 0 vdd vdd vdd trim0 trim1 trim2 0 bandgap_res
Vt0 trim0 0 {vdd*b0}
Vt1 trim1 0 {vdd*b1}
Vt2 trim2 0 {vdd*b2}
.control
set code = 0
foreach bit2 0 1
 foreach bit1 0 1
  foreach bit0 0 1
   alterparam b0 = $bit0
   alterparam b1 = $bit1
   alterparam b2 = $bit2
   reset
   op
   let r1 = v(top)/2e-6/1000
   echo "r1_kohm_code$code = $&r1"
   let next = $code + 1
   set code = $&next
  end
 end
end
.endc
.end
