* tone_poly.cir generates tone_poly_ascii.rawfile: ngspice -b tone_poly.cir
* v(s) = 0.5 sin(2 pi 100 t) and out - ref = s + 0.003 s^2 + 0.001 s^3, so the
* fundamental is 0.50009375 V, HD2 0.000375 V (-62.50 dB), HD3 0.00003125 V
* (-84.08 dB) and THD -62.47 dB
vref ref 0 dc 1.65
bs s 0 v = 0.5*sin(2*pi*100*time)
b1 out 0 v = v(ref) + v(s) + 0.003*v(s)*v(s) + 0.001*v(s)*v(s)*v(s)
* tight tolerances: at the default reltol, Newton leaves microvolts of error in b1
.options reltol=1e-9 vntol=1e-12
.control
tran 100u 30m 0 100u
set filetype=ascii
write tone_poly_ascii.rawfile v(out) v(ref)
quit
.endc
.end
