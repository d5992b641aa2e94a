Curdrop model fit, stage 1 harmonics of the thermopile tone from power-up
* ----------------------------------------------------------------------------
* model_stage1_tone.sp    Stage-1 tone for the distortion fit
* ----------------------------------------------------------------------------

* bias, each block on its own supply ramp
vddb vddb 0 pwl(0 0 10u {vdd})
vdd1 vdd1 0 pwl(0 0 10u {vdd})
vddt vddt 0 pwl(0 0 10u {vdd})
vdd2 vdd2 0 pwl(0 0 10u {vdd})
vhi  hi   0 {vdd}
xbias vddb 0 nbias pbias ncas pcas 0 pdb bias

* stage 1 and the trim DAC at mid-code, ref held at mid-supply
vref1 ref1 0 pwl(0 0 10u {vdd/2})
xstage1 vdd1 0 nbias pbias inp ref1 f1 f1 a b stage1
xtrim vddt 0 nbias ref1 a b 0 0 0 0 0 hi trim_dac

* stage 2 as the load, with its own ref
vref2 ref2 0 pwl(0 0 10u {vdd/2})
xstage2 vdd2 0 pbias ncas pcas f1 ref2 out out stage2
rload out 0 10meg
cload out 0 12p

* thermopile tone, 0.5 mV peak at 100 Hz
vterm tp  ref1 dc 0 sin(0 0.5m 100)
rtp   tp  inp  20k
ctp   inp ref1 50p

* One settling period and four analysed periods, as in thd.sp.
.options reltol=1e-6
.control
tran 10u 50m 0 10u
linearize v(f1) v(ref1)
write stage1_tone.raw v(f1) v(ref1)
.endc
