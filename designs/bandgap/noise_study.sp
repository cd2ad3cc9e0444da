bandgap noise study: the VREF noise of noise.sp with the share of every device
Vdd vdd 0 dc {vdd} ac 1
Xdut vdd 0 vref iptat trim0 trim1 trim2 bandgap
XMload iptat iptat 0 0 sg13_lv_nmos w=2u l=2u ng=1
Cref vref 0 20p
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 {vdd}
.nodeset v(xdut.vbp)=0.6 v(xdut.vbp4)=0.6
.control
op
let vref_mv = 1000*v(vref)
print vref_mv
* the last argument asks for the integrated noise of each device as well
noise v(vref) vdd dec 20 10 100k 1
setplot noise2
set filetype=ascii
write noise_totals.raw
.endc
.end
