Curdrop model check, channel gain, noise, offset and supply current
* ----------------------------------------------------------------------------
* model_channel.sp    Channel figures for the model and the transistors
* ----------------------------------------------------------------------------
* The same deck runs on the transistors and on the model, so it probes
* only the top cell's pins.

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
let idd_ua        = -i(vdd) * 1e6
let ref_offset_mv = (v(ref) - v(vdd) / 2) * 1e3
let out_mv        = (v(out) - v(ref)) * 1e3
print idd_ua ref_offset_mv out_mv

* input offset: out - ref at zero input over the slope at DC
dc vterm -100u 100u 100u
let swing = v(out) - v(ref)
let slope = (swing[2] - swing[0]) / 200u
let offset_uv = swing[1] / slope * 1e6
let dc_gain_db = db(slope)
print offset_uv dc_gain_db

ac lin 100 1 100
let gain = db(v(out) - v(ref))
let gain_db = gain[99]
print gain_db

noise v(out, ref) vterm dec 20 1 1k 1
let noise_uv = inoise_total * 1e6
print noise_uv
.endc
