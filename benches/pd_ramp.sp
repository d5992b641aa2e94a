Curdrop start-up with pd held high through the supply ramp
* ----------------------------------------------------------------------------
* pd_ramp.sp    Wake-up when pd is released after the supply ramp
* ----------------------------------------------------------------------------
* pd follows vdd up the 10 us ramp and falls 20 us after it, so the start-up
* must leave the zero-current state with the supply already up. The time
* runs from pd falling until the bias current is within 2 % of its final
* value and out - ref within 1 mV of its final value.

* supply ramp, mid-code trim, pd held high until 30 us (100 ns edge)
vdd  vdd 0 pwl(0 0 10u {vdd})
vss  vss 0 0
vhi  hi  0 {vdd}
vpd  pd  0 pwl(0 0 10u {vdd} 30u {vdd} 30.1u 0)
xdut vdd 0 inp ref out vss vss vss vss vss hi pd curdrop

* thermopile and load
vterm tp  ref dc 0
rtp   tp  inp 20k
ctp   inp ref 50p
rload out 0   10meg
cload out 0   12p

.control
tran 0.1u 230u 0 0.2u

* bias dead with pd high, alive at the end
let ibias = v(xdut.xchannel.xbias.rtop) / 27k
meas tran ibias_held find ibias at = 29u
meas tran ibias_final find ibias at = 230u
meas tran ref_final find v(ref) at = 230u
meas tran vdd_final find v(vdd) at = 230u
let ibias_ua = ibias_final * 1e6
let ibias_held_ua = ibias_held * 1e6
let ref_offset_mv = (ref_final - vdd_final / 2) * 1e3
print ibias_held_ua ibias_ua ref_offset_mv
if ibias_ua < 1 | abs(ref_offset_mv) > 100
  echo error: bias or reference is dead
  quit 1
end

* last exits from the two bands after pd falls
let difference = v(out) - v(ref)
meas tran final avg difference from = 220u to = 230u
let bias_error = abs(ibias / ibias_final - 1)
let out_error = abs(difference - final)
meas tran bias_settled when bias_error = 0.02 fall = last from = 30.1u to = 230u
meas tran out_settled when out_error = 1m fall = last from = 30.1u to = 230u
let pd_ramp_start_us = (max(bias_settled, out_settled) - 30.1u) * 1e6
* The final values are the run's end, so a channel still drifting there
* would pass: a drift of over 1 mV or 2 % in the last 30 us reads as the
* whole 200 us window.
meas tran out_early avg difference from = 190u to = 200u
meas tran ibias_early find ibias at = 200u
if abs(out_early - final) > 1m | abs(ibias_early / ibias_final - 1) > 0.02
  let pd_ramp_start_us = 200
end
print pd_ramp_start_us
.endc
.end
