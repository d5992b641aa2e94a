Curdrop input-referred noise, 1 Hz to 1 kHz, 20 kohm source included
* ----------------------------------------------------------------------------
* noise.sp    Input-referred noise from .noise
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

noise v(out, ref) vterm dec 20 1 1k 1
setplot noise2
let noise_uv  = inoise_total * 1e6
let output_uv = onoise_total * 1e6
print noise_uv output_uv

* device contributions for the post script
write noise.raw

* density over frequency for the datasheet
setplot noise1
write noise_density.raw inoise_spectrum onoise_spectrum
.endc
.end
