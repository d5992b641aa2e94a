Curdrop at typical in a plain ngspice deck
* ----------------------------------------------------------------------------
* example.sp    The channel placed in a user's own deck
* ----------------------------------------------------------------------------
* Run beside a copy of the kit's ngspice .spiceinit, with PDK_ROOT set and
* PDK=ihp-sg13g2, after `make netlists`.

* kit models, found through the .spiceinit's sourcepath
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* leaves and top cell
.include ../build/netlist/bias.spice
.include ../build/netlist/reference.spice
.include ../build/netlist/stage1.spice
.include ../build/netlist/stage2.spice
.include ../build/netlist/trim_dac.spice
.include curdrop.spice

* supply, mid-code trim (trim5 high) and pd low
vdd  vdd 0 3.3
xdut vdd 0 inp ref out 0 0 0 0 0 vdd 0 curdrop

* thermopile and ADC load
vterm tp  ref dc 0 ac 1
rtp   tp  inp 20k
ctp   inp ref 50p
rload out 0   10meg
cload out 0   12p

.temp 27
.options method=gear reltol=1e-4 noopiter
.control
set num_threads=1
op
let ibias_ua = v(xdut.xchannel.xbias.rtop) / 27k * 1e6
let ref_error_mv = (v(ref) - 1.65) * 1e3
let out_ref_mv = (v(out) - v(ref)) * 1e3
print ibias_ua ref_error_mv out_ref_mv
ac lin 1 100 100
let gain_db = db(v(out) - v(ref))
print gain_db
.endc
.end
