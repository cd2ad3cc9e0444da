resistor noise check: a 100 kOhm ideal resistor from 10 Hz to 100 kHz at 27 C, against sqrt(4kTRB)
* the current source drives the output node without loading it, so onoise is the resistor's open-circuit noise
Iin 0 out dc 0 ac 1
R1 out 0 100k
.temp 27
.control
noise v(out) Iin dec 20 10 100k 1
setplot noise2
let vn_uvrms = 1e6*onoise_total
print vn_uvrms
let expected_uvrms = 1e6*sqrt(4*1.380649e-23*300.15*100e3*(100e3 - 10))
print expected_uvrms
set filetype=ascii
write noise_totals.raw
.endc
.end
