Curdrop THD, 0.5 mV peak at 100 Hz at the thermopile terminals
* ----------------------------------------------------------------------------
* thd.sp    Harmonic distortion transient, FFT in the post script
* ----------------------------------------------------------------------------

.include spice/curdrop.spice

* supply and mid-code trim
vdd  vdd 0 {vdd}
vss  vss 0 0
xdut vdd 0 inp ref out vss vss vss vss vss vdd curdrop

* thermopile tone and load
vterm tp  ref dc 0 sin(0 0.5m 100)
rtp   tp  inp 20k
ctp   inp ref 50p
rload out 0   10meg
cload out 0   12p

* One settling period and four analysed periods, 10 us steps at most.
.options reltol=1e-6 vntol=1e-9 abstol=1e-13
.control
op

* bias alive
let ibias_ua      = v(xdut.xchannel.xbias.rtop) / 27k * 1e6
let ref_offset_mv = (v(ref) - v(vdd) / 2) * 1e3
print ibias_ua ref_offset_mv
if ibias_ua < 1 | abs(ref_offset_mv) > 100
  echo error: bias or reference is dead
  quit 1
end

tran 10u 50m 0 10u
linearize v(out) v(ref) v(tp)
write thd.raw v(out) v(ref) v(tp)
.endc
.end
