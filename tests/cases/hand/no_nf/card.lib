* a decoy subcircuit whose name begins like the one read
.subckt npn13G2_5t c b e bn t
.param Nx=1
.model decoy_vbic npn
+ nf = 9.9
.ends npn13G2_5t

.subckt npn13G2 c b e bn
.param Nx=1 dtemp=0
+le=0.96e-6
+El=le*1e6

Qnpn13G2 c b e s1 t card_vbic dtemp=dtemp m=1

.model card_vbic npn
+ level = 9
+ tnom = 25
+ is = '3.0E-17*(Nx*0.5)*vbic_is'
+ pe = 0.9
+ me = 0.15
+ fc = 0.8
+ ver = 4.0   ; reverse Early voltage
+ ea = 1.1
+ eaie = 1.1
+ xis = 2.0
+ tnf = 2.0e-4
+ re = '7.13E+00*(4/Nx)**1*vbic_re'
.ends npn13G2
