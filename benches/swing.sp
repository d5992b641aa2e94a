Curdrop linear swing, DC transfer from the thermopile terminals
* ----------------------------------------------------------------------------
* swing.sp    Input range where the gain holds within 1 %
* ----------------------------------------------------------------------------

* supply and mid-code trim
vdd  vdd 0 {vdd}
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
op

* bias alive, current from the drop on the 27 kohm beta-multiplier resistor
let ibias_ua      = v(xdut.xchannel.xbias.rtop) / 27k * 1e6
let ref_offset_mv = (v(ref) - v(vdd) / 2) * 1e3
print ibias_ua ref_offset_mv
if ibias_ua < 1 | abs(ref_offset_mv) > 100
  echo error: bias or reference is dead
  quit 1
end

* Incremental gain against its value near zero input. Each side is swept
* outward from zero, so every point starts from its neighbour's solution;
* a sweep that starts on a clipped output fails to converge when cold.
dc vterm 0 1.6m 10u
let difference = v(out) - v(ref)
let slope = deriv(difference)
meas dc slope_zero find slope at = 20u
let error = abs(slope / slope_zero - 1)
meas dc high when error = 0.01 rise = 1
meas dc out_high find difference at = high
set high_value = "$&high"
set out_high_value = "$&out_high"

dc vterm 0 -1.6m -10u
let difference = v(out) - v(ref)
let slope = deriv(difference)
meas dc slope_zero find slope at = -20u
let error = abs(slope / slope_zero - 1)
meas dc low when error = 0.01 rise = 1
meas dc out_low find difference at = low

let linear_low_mv   = low * 1e3
let linear_high_mv  = $high_value * 1e3
let linear_out_low  = out_low
let linear_out_high = $out_high_value
print linear_low_mv linear_high_mv linear_out_low linear_out_high
.endc
.end
