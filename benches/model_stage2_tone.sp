Curdrop model fit, stage 2 harmonics of a 100 Hz tone from power-up
* ----------------------------------------------------------------------------
* model_stage2_tone.sp    Stage-2 tone for the distortion fit
* ----------------------------------------------------------------------------
* curdrop.model sets drive_dc, drive_amplitude and source_ohms, from the
* stage-1 bench.

* bias, each block on its own supply ramp
vddb vddb 0 pwl(0 0 10u {vdd})
vdd2 vdd2 0 pwl(0 0 10u {vdd})
vref2 ref2 0 pwl(0 0 10u {vdd/2})
xbias vddb 0 nbias pbias ncas pcas 0 pdb bias
xstage2 vdd2 0 pbias ncas pcas in ref2 out out stage2

* drive through stage 1's output impedance
vdrive src ref2 dc {drive_dc} sin({drive_dc} {drive_amplitude} 100)
rdrive src in   {source_ohms}

* load
rload out 0 10meg
cload out 0 12p

* One settling period and four analysed periods, as in thd.sp.
.options reltol=1e-6
.control
tran 10u 50m 0 10u
linearize v(out) v(ref2)
write stage2_tone.raw v(out) v(ref2)
.endc
