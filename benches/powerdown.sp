Curdrop wake-up from power-down with the supply settled
* ----------------------------------------------------------------------------
* powerdown.sp    Wake-up time after pd falls, supply already up
* ----------------------------------------------------------------------------
* The channel powers up with pd low and settles, pd is high from 150 us to
* 350 us, and the wake-up is timed from pd falling: until the bias current
* is within 2 % of its final value and out - ref is back within 1 mV of its
* value before the power-down.

* supply ramp, mid-code trim, pd pulse (100 ns edges)
vdd  vdd 0 pwl(0 0 10u {vdd})
vss  vss 0 0
vhi  hi  0 {vdd}
vpd  pd  0 pwl(0 0 150u 0 150.1u {vdd} 350u {vdd} 350.1u 0)
xdut vdd 0 inp ref out vss vss vss vss vss hi pd curdrop

* thermopile and load
vterm tp  ref dc 0
rtp   tp  inp 20k
ctp   inp ref 50p
rload out 0   10meg
cload out 0   12p

.control
tran 0.1u 450u 0 0.2u

* bias alive before the power-down and at the end
let ibias = v(xdut.xchannel.xbias.rtop) / 27k
meas tran ibias_before find ibias at = 149u
meas tran ibias_final find ibias at = 450u
meas tran ibias_off avg ibias from = 250u to = 350u
meas tran ref_final find v(ref) at = 450u
meas tran vdd_final find v(vdd) at = 450u
let ibias_ua = ibias_final * 1e6
let ibias_before_ua = ibias_before * 1e6
let ibias_off_ua = ibias_off * 1e6
let ref_offset_mv = (ref_final - vdd_final / 2) * 1e3
print ibias_before_ua ibias_off_ua ibias_ua ref_offset_mv
if ibias_ua < 1 | ibias_before_ua < 1 | abs(ref_offset_mv) > 100
  echo error: bias or reference is dead
  quit 1
end

* ref and out in power-down
meas tran ref_pd avg v(ref) from = 250u to = 350u
meas tran out_pd avg v(out) from = 250u to = 350u
let ref_pd_mv = ref_pd * 1e3
let out_pd_mv = out_pd * 1e3
print ref_pd_mv out_pd_mv

* supply current in the power-down window, reported (the idd_pd row is
* taken from idd_pd.sp, whose run ends in power-down)
meas tran idd_window avg i(vdd) from = 250u to = 350u
let idd_window_na = -idd_window * 1e9
print idd_window_na

* out - ref before the power-down, and the last exits from the two bands
let difference = v(out) - v(ref)
meas tran before avg difference from = 140u to = 150u
let bias_error = abs(ibias / ibias_final - 1)
let out_error = abs(difference - before)
meas tran bias_end find bias_error at = 450u
meas tran out_end find out_error at = 450u
meas tran bias_settled when bias_error = 0.02 fall = last from = 350.1u to = 450u
meas tran out_settled when out_error = 1m fall = last from = 350.1u to = 450u
let wake_us = (max(bias_settled, out_settled) - 350.1u) * 1e6
* a figure still outside its band at the end reads as the whole window
if bias_end > 0.02 | out_end > 1m
  let wake_us = 100
end
let before_mv = before * 1e3
print before_mv wake_us

* wake-up waveforms for the datasheet
write powerdown.raw v(pd) ibias v(ref) difference
.endc
.end
