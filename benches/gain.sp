Curdrop gain at 100 Hz, thermopile terminal source to out
* ----------------------------------------------------------------------------
* gain.sp    Closed-loop gain at 100 Hz
* ----------------------------------------------------------------------------

* supply and mid-code trim
vdd  vdd 0 {vdd}
vss  vss 0 0
xdut vdd 0 inp ref out vss vss vss vss vss vdd vss curdrop

* thermopile and load
vterm tp  ref dc 0 ac 1
rtp   tp  inp 20k
ctp   inp ref 50p
rload out 0   10meg
cload out 0   12p

.control
op

* bias alive, current from the drop on the 27 kohm beta-multiplier resistor
let ibias_ua      = v(xdut.xchannel.xbias.rtop) / 27k * 1e6
let ref_offset_mv = (v(ref) - v(vdd) / 2) * 1e3
print ibias_ua ref_offset_mv
if ibias_ua < 1 | abs(ref_offset_mv) > 100
  echo error: bias or reference is dead
  quit 1
end

ac lin 100 1 100
let gain = db(v(out) - v(ref))
let gain_db = gain[99]
let gain_1hz_db = gain[0]
print gain_db gain_1hz_db

* response to 10 MHz for the datasheet
ac dec 20 1 10meg
write gain.raw v(out) v(ref)
.endc
.end
