Curdrop droplet step, 40 uV through the 5 ms thermopile lag, from power-up
* ----------------------------------------------------------------------------
* droplet.sp    Droplet step gain from power-up
* ----------------------------------------------------------------------------

* supply ramp and mid-code trim
vdd  vdd 0 pwl(0 0 10u {vdd})
vss  vss 0 0
vhi  hi  0 {vdd}
xdut vdd 0 inp ref out vss vss vss vss vss hi vss curdrop

* thermal lag, 5 ms, then the terminal source
* The lag is a separate RC that drives the terminal source through an
* E source, so it loads nothing and adds no noise to the channel.
vstep step 0   pwl(0 0 5m 0 5.01m 40u)
rlag  step lag 5k
clag  lag  0   1u
eterm tp   ref lag 0 1

* thermopile and load
rtp   tp  inp 20k
ctp   inp ref 50p
rload out 0   10meg
cload out 0   12p

.options reltol=1e-5
.control
tran 10u 32m 0 10u

* bias alive at the end, current from the drop on the 27 kohm resistor
let ibias = v(xdut.xchannel.xbias.rtop) / 27k
meas tran ibias_final find ibias at = 32m
meas tran ref_final find v(ref) at = 32m
meas tran vdd_final find v(vdd) at = 32m
let ibias_ua = ibias_final * 1e6
let ref_offset_mv = (ref_final - vdd_final / 2) * 1e3
print ibias_ua ref_offset_mv
if ibias_ua < 1 | abs(ref_offset_mv) > 100
  echo error: bias or reference is dead
  quit 1
end

* settled difference, 26.5 ms to 27 ms after the step
write droplet.raw v(out) v(ref) v(lag)
let signal = v(out) - v(ref)
meas tran before avg signal from = 4.5m to = 5m
meas tran after avg signal from = 31.5m to = 32m
let step_gain = (after - before) / 40u
print step_gain

* A step of the wrong sign or none at all reads as -60 dB.
let gain_db = db(max(step_gain, 1e-3))
print gain_db
.endc
.end
