v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* curdrop_example.sch    Curdrop symbol with supply, thermopile and load
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Curdrop at typical, 3.3 V, mid-code trim (trim5 high), pd low} -560 -340 0 0 0.5 0.5 {}
T {thermopile} -560 -40 0 0 0.3 0.3 {}
T {ADC load} 280 -80 0 0 0.3 0.3 {}
C {curdrop.sym} 0 0 0 0 {name=xcurdrop}
C {lab_pin.sym} 0 -150 0 1 {name=l1 lab=vdd}
C {gnd.sym} 0 150 0 0 {name=l2 lab=0}
C {lab_pin.sym} -140 -100 0 0 {name=l3 lab=inp}
C {lab_pin.sym} -140 -80 0 0 {name=l4 lab=ref}
C {lab_pin.sym} 140 -100 0 1 {name=l5 lab=out}
C {lab_pin.sym} -140 -40 0 0 {name=l6 lab=0}
C {lab_pin.sym} -140 -20 0 0 {name=l7 lab=0}
C {lab_pin.sym} -140 0 0 0 {name=l8 lab=0}
C {lab_pin.sym} -140 20 0 0 {name=l9 lab=0}
C {lab_pin.sym} -140 40 0 0 {name=l10 lab=0}
C {lab_pin.sym} -140 60 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -140 100 0 0 {name=l24 lab=0}
C {vsource.sym} -480 -180 0 0 {name=vsupply value=3.3 savecurrent=false}
C {lab_pin.sym} -480 -210 0 1 {name=l12 lab=vdd}
C {gnd.sym} -480 -150 0 0 {name=l13 lab=0}
C {vsource.sym} -480 60 0 0 {name=vterm value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} -480 30 0 1 {name=l14 lab=tp}
C {lab_pin.sym} -480 90 0 1 {name=l15 lab=ref}
C {res.sym} -360 60 0 0 {name=rtp value=20k m=1}
C {lab_pin.sym} -360 30 0 1 {name=l16 lab=tp}
C {lab_pin.sym} -360 90 0 1 {name=l17 lab=inp}
C {capa.sym} -260 60 0 0 {name=ctp value=50p m=1}
C {lab_pin.sym} -260 30 0 1 {name=l18 lab=inp}
C {lab_pin.sym} -260 90 0 1 {name=l19 lab=ref}
C {res.sym} 300 0 0 0 {name=rload value=10meg m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l20 lab=out}
C {gnd.sym} 300 30 0 0 {name=l21 lab=0}
C {capa.sym} 400 0 0 0 {name=cload value=12p m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l22 lab=out}
C {gnd.sym} 400 30 0 0 {name=l23 lab=0}
C {code_shown.sym} -560 220 0 0 {name=control only_toplevel=false value="
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.options method=gear reltol=1e-4 noopiter
.control
set num_threads=1
op
let ibias_ua = v(xcurdrop.xchannel.xbias.rtop) / 27k * 1e6
let ref_error_mv = (v(ref) - 1.65) * 1e3
let out_ref_mv = (v(out) - v(ref)) * 1e3
print ibias_ua ref_error_mv out_ref_mv
ac lin 1 100 100
let gain_db = db(v(out) - v(ref))
print gain_db
.endc
"}
