Curdrop model fit, stage 2 small signal, swing and noise
* ----------------------------------------------------------------------------
* model_stage2.sp    Stage-2 block bench for the model fit
* ----------------------------------------------------------------------------
* curdrop.model sets drive_dc and source_ohms, from the stage-1 bench.

* bias and its own supply
vddb vddb 0 {vdd}
xbias vddb 0 nbias pbias ncas pcas 0 pdb bias

* stage 2, ref held at mid-supply
vdd2  vdd2 0 {vdd}
vref2 ref2 0 {vdd/2}
xstage2 vdd2 0 pbias ncas pcas in ref2 o2 out stage2

* Tian probe between out2 and fb2, and a test current into out
vs2 o2 m2  dc 0
vi2 m2 out dc 0 ac 0
ii2 0  m2  dc 0 ac 0
iz  0  out dc 0 ac 0

* drive through stage 1's output impedance
vdrive src  ref2 dc {drive_dc} ac 1
rdrive src  in   {source_ohms}

* load
rload out 0 10meg
cload out 0 12p

.control
op
let idd_bias_ua   = -i(vddb) * 1e6
let idd_stage2_ua = -i(vdd2) * 1e6
let out_mv        = (v(out) - v(ref2)) * 1e3
print idd_bias_ua idd_stage2_ua out_mv

* offset and gain at DC, then the swing
dc vdrive -1m 1m 0.5m
let swing = v(out) - v(ref2)
write stage2_dc.raw swing
dc vdrive -80m 80m 1m
let swing = v(out) - v(ref2)
write stage2_swing.raw swing

* closed-loop gain and Rg2 current
ac dec 20 1 10meg
let gain = (v(out) - v(ref2)) / (v(in) - v(ref2))
let inn = v(xstage2.inn) - v(ref2)
let rg2_current = i(vref2)
write stage2_ac.raw gain inn rg2_current

* output impedance of the closed loop
alter vdrive ac = 0
alter iz ac = 1
ac dec 20 1 10meg
let impedance = v(out) - v(ref2)
write stage2_impedance.raw impedance
alter iz ac = 0

* loop gain T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(o2)/v(out), Ti = -i(vs2)/i(vi2)
alter vi2 ac = 1
ac dec 20 1 10meg
let tv = -v(o2) / v(out)
set voltage_plot = $curplot
alter vi2 ac = 0
alter ii2 ac = 1
ac dec 20 1 10meg
let ti = -i(vs2) / i(vi2)
alter ii2 ac = 0
let tv = {$voltage_plot}.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
write stage2_loop.raw loop

* input-referred noise
alter vdrive ac = 1
noise v(out, ref2) vdrive dec 10 1 1k 1
setplot previous
write stage2_noise.raw
.endc
