Curdrop output into a switched 2 pF sample-and-hold at 10 kS/s
* ----------------------------------------------------------------------------
* sample_hold.sp    Track time into a switched sampling capacitor
* ----------------------------------------------------------------------------

* supply and mid-code trim
vdd  vdd 0 {vdd}
vss  vss 0 0
vhi  hi  0 {vdd}
xdut vdd 0 inp ref out vss vss vss vss vss hi vss curdrop

* thermopile at rest and the ADC's static load
vterm tp  ref dc 0
rtp   tp  inp 20k
ctp   inp ref 50p
rload out 0   10meg
cload out 0   10p

* Sampling capacitor, reset to vss for 1 us before each 20 us track window,
* 100 us apart. The window is longer than any track time of interest, so
* the held value at a track time T is v(hold) at T after the window opens.
vreset reset 0 pulse(0 1 0     10n 10n 1u  100u)
vtrack track 0 pulse(0 1 1.05u 10n 10n 20u 100u)
sreset hold 0   reset 0 switch
strack out  hold track 0 switch
chold  hold 0   2p
.model switch sw vt=0.5 vh=0.1 ron=500 roff=1e12

.control
tran 10n 122u 0 50n

* bias alive at the end, current from the drop on the 27 kohm resistor
let ibias = v(xdut.xchannel.xbias.rtop) / 27k
meas tran ibias_end find ibias at = 122u
meas tran ref_end find v(ref) at = 122u
meas tran vdd_end find v(vdd) at = 122u
let ibias_ua = ibias_end * 1e6
let ref_offset_mv = (ref_end - vdd_end / 2) * 1e3
print ibias_ua ref_offset_mv
if ibias_ua < 1 | abs(ref_offset_mv) > 100
  echo error: bias or reference is dead
  quit 1
end

* settled out before the second window, 80 us into the hold
meas tran settled avg v(out) from = 90u to = 100u
meas tran dip min v(out) from = 101u to = 121u
let dip_mv = (settled - dip) * 1e3
print dip_mv

* Last entry of the sampled value into the 1 mV band in the second window.
* A value still outside the band as the window closes reads as the whole
* 20 us window, so a late excursion cannot pass as an early entry.
let error = abs(v(hold) - settled)
meas tran error_end find error at = 120.9u
meas tran enters when error = 1m fall = last from = 101.06u to = 121u
let track_us = (enters - 101.06u) * 1e6
if error_end > 1m
  let track_us = 20
end
print track_us
write sample_hold.raw v(out) v(hold) v(ref)
.endc
.end
