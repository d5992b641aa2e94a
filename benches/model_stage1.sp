Curdrop model fit, stage 1 with the trim DAC, loaded by stage 2
* ----------------------------------------------------------------------------
* model_stage1.sp    Stage-1 block bench for the model fit
* ----------------------------------------------------------------------------

* bias, each block on its own supply
vddb vddb 0 {vdd}
vdd1 vdd1 0 {vdd}
vddt vddt 0 {vdd}
vdd2 vdd2 0 {vdd}
xbias vddb 0 nbias pbias ncas pcas 0 pdb bias

* stage 1 and the trim DAC, ref held at mid-supply
vref1 ref1 0 {vdd/2}
xstage1 vdd1 0 nbias pbias inp ref1 o1 f1 a b stage1
xtrim vddt 0 nbias ref1 a b trim0 trim1 trim2 trim3 trim4 trim5 trim_dac
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
vtrim3 trim3 0 dc 0
vtrim4 trim4 0 dc 0
vtrim5 trim5 0 dc {vdd}

* Tian probe between out1 and fb1, and a test current into fb1
vs1 o1 m1 dc 0
vi1 m1 f1 dc 0 ac 0
ii1 0  m1 dc 0 ac 0
iz  0  f1 dc 0 ac 0

* stage 2 as the load, with its own ref
vref2 ref2 0 {vdd/2}
xstage2 vdd2 0 pbias ncas pcas f1 ref2 out out stage2
rload out 0 10meg
cload out 0 12p

* The thermopile returns to its own mid-supply source, so vref1 carries
* the current of Rg1 alone.
vtp   tpref 0     {vdd/2}
vterm tp    tpref dc 0 ac 1
rtp   tp    inp   20k
ctp   inp   tpref 50p

.control
op
let idd_bias_ua   = -i(vddb) * 1e6
let idd_stage1_ua = -i(vdd1) * 1e6
let idd_trim_ua   = -i(vddt) * 1e6
let idd_stage2_ua = -i(vdd2) * 1e6
let ibias_ua      = v(xbias.rtop) / 27k * 1e6
print idd_bias_ua idd_stage1_ua idd_trim_ua idd_stage2_ua ibias_ua
let supply_level = v(vdd1)
set supply = $&supply_level

* out1 at zero input for code 0 and each single bit, then mid-code
foreach bit 0 1 2 3 4 5
  alter vtrim$bit dc = 0
end
op
let out1_code0 = v(f1) - v(ref1)
print out1_code0
foreach bit 0 1 2 3 4 5
  alter vtrim$bit dc = $supply
  op
  let out1_bit$bit = v(f1) - v(ref1)
  print out1_bit$bit
  alter vtrim$bit dc = 0
end
alter vtrim5 dc = $supply

* offset and gain at DC, then the swing
dc vterm -1m 1m 0.5m
let swing = v(f1) - v(ref1)
write stage1_dc.raw swing
dc vterm -80m 80m 4m
let swing = v(f1) - v(ref1)
write stage1_swing.raw swing

* closed-loop gain and Rg1 current
ac dec 20 1 10meg
let gain = (v(f1) - v(ref1)) / (v(inp) - v(ref1))
let inn = v(xstage1.inn) - v(ref1)
let rg1_current = i(vref1)
write stage1_ac.raw gain inn rg1_current

* output impedance of the closed loop
alter vterm ac = 0
alter iz ac = 1
ac dec 20 1 10meg
let impedance = v(f1) - v(ref1)
write stage1_impedance.raw impedance
alter iz ac = 0

* loop gain T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(o1)/v(f1), Ti = -i(vs1)/i(vi1)
alter vi1 ac = 1
ac dec 20 1 10meg
let tv = -v(o1) / v(f1)
set voltage_plot = $curplot
alter vi1 ac = 0
alter ii1 ac = 1
ac dec 20 1 10meg
let ti = -i(vs1) / i(vi1)
alter ii1 ac = 0
let tv = {$voltage_plot}.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
write stage1_loop.raw loop

* input-referred noise
alter vterm ac = 1
noise v(f1, ref1) vterm dec 10 1 1k 1
setplot previous
write stage1_noise.raw
.endc
