* rc_tone.cir generates rc_tran_ascii.rawfile, rc_tran_binary.rawfile, rc_ac_binary.rawfile and rc_plots_ascii.rawfile: ngspice -b rc_tone.cir
* R-C low-pass, 1 kOhm and 1 uF (tau 1 ms), driven by a 1 V peak 100 Hz sine from t = 0
vin in 0 dc 0 ac 1 sin(0 1 100)
r1 in out 1k
c1 out 0 1u
.control
tran 50u 20m 0 50u
set filetype=ascii
write rc_tran_ascii.rawfile v(out) v(in)
set filetype=binary
write rc_tran_binary.rawfile v(out) v(in)
ac dec 5 10 100k
write rc_ac_binary.rawfile v(out) v(in)
set filetype=ascii
setplot tran1
write rc_plots_ascii.rawfile v(out)
set appendwrite
setplot ac1
write rc_plots_ascii.rawfile v(out)
quit
.endc
.end
