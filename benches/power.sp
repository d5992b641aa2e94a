Curdrop start-up and supply current on a 10 us supply ramp
* ----------------------------------------------------------------------------
* power.sp    Start-up time and supply current
* ----------------------------------------------------------------------------

* supply ramp and mid-code trim
vdd  vdd 0 pwl(0 0 10u {vdd})
vss  vss 0 0
vhi  hi  0 {vdd}
xdut vdd 0 inp ref out vss vss vss vss vss hi vss curdrop

* thermopile and load
vterm tp  ref dc 0
rtp   tp  inp 20k
ctp   inp ref 50p
rload out 0   10meg
cload out 0   12p

.control
tran 0.1u 400u 0 0.2u

* settled when bias current and ref stay within 2 % of their final values
let ibias = v(xdut.xchannel.xbias.rtop) / 27k
meas tran ibias_final find ibias at = 400u
meas tran ref_final find v(ref) at = 400u
meas tran vdd_final find v(vdd) at = 400u
let ibias_ua = ibias_final * 1e6
let ref_offset_mv = (ref_final - vdd_final / 2) * 1e3
print ibias_ua ref_offset_mv
if ibias_ua < 1 | abs(ref_offset_mv) > 100
  echo error: bias or reference is dead
  quit 1
end
let bias_error = abs(ibias / ibias_final - 1)
let ref_error = abs(v(ref) / ref_final - 1)
meas tran bias_settled when bias_error = 0.02 fall = last
meas tran ref_settled when ref_error = 0.02 fall = last
let startup_us = max(bias_settled, ref_settled) * 1e6
print startup_us

* supply current after power-up
meas tran idd avg i(vdd) from = 300u to = 400u
let idd_ua = -idd * 1e6
print idd_ua

* start-up waveforms for the datasheet
write power.raw ibias v(ref) v(vdd)
.endc
.end
