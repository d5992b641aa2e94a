Curdrop THD, 0.5 mV peak at 100 Hz at the thermopile terminals
* ----------------------------------------------------------------------------
* thd.sp    Harmonic distortion transient, FFT in the post script
* ----------------------------------------------------------------------------

* supply ramp and mid-code trim
* The run starts from power-up because a DC operating point at reltol 1e-6
* does not converge at the slow corner.
vdd  vdd 0 pwl(0 0 10u {vdd})
vss  vss 0 0
vhi  hi  0 {vdd}
xdut vdd 0 inp ref out vss vss vss vss vss hi vss curdrop

* thermopile tone and load
vterm tp  ref dc 0 sin(0 0.5m 100)
rtp   tp  inp 20k
ctp   inp ref 50p
rload out 0   10meg
cload out 0   12p

* One settling period and four analysed periods, 10 us steps at most.
.options reltol=1e-6
.control
tran 10u 50m 0 10u

* bias alive at the end, current from the drop on the 27 kohm resistor
let ibias = v(xdut.xchannel.xbias.rtop) / 27k
meas tran ibias_final find ibias at = 50m
meas tran ref_final find v(ref) at = 50m
meas tran vdd_final find v(vdd) at = 50m
let ibias_ua = ibias_final * 1e6
let ref_offset_mv = (ref_final - vdd_final / 2) * 1e3
print ibias_ua ref_offset_mv
if ibias_ua < 1 | abs(ref_offset_mv) > 100
  echo error: bias or reference is dead
  quit 1
end

linearize v(out) v(ref) v(tp)
write thd.raw v(out) v(ref) v(tp)
.endc
.end
