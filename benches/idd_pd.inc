* ----------------------------------------------------------------------------
* idd_pd.inc    Supply current with pd high, after a normal start
* ----------------------------------------------------------------------------
* Included by benches/idd_pd.sp (the whole extracted channel) and
* benches/bias_idd_pd.sp (the drawn bias among the other leaves'
* schematics), which define the curdrop cell. The channel powers up with
* pd low and runs, pd goes high at 150 us and stays high, and the supply
* current is averaged over the last 100 us of the run. An operating point
* of a switched-off circuit can settle on a false state, so the figure
* comes from the transient.

* supply ramp, mid-code trim, pd high from 150 us (100 ns edge)
vdd  vdd 0 pwl(0 0 10u {vdd})
vss  vss 0 0
vhi  hi  0 {vdd}
vpd  pd  0 pwl(0 0 150u 0 150.1u {vdd})
xdut vdd 0 inp ref out vss vss vss vss vss hi pd curdrop

* thermopile and load
vterm tp  ref dc 0
rtp   tp  inp 20k
ctp   inp ref 50p
rload out 0   10meg
cload out 0   12p

.control
tran 0.1u 400u 0 0.2u

* bias alive before the power-down, held off after it
let ibias = v(xdut.xchannel.xbias.rtop) / 27k
meas tran ibias_before find ibias at = 149u
meas tran ref_before find v(ref) at = 149u
meas tran vdd_final find v(vdd) at = 400u
meas tran ibias_off avg ibias from = 300u to = 400u
let ibias_ua = ibias_before * 1e6
let ibias_off_ua = ibias_off * 1e6
let ref_offset_mv = (ref_before - vdd_final / 2) * 1e3
print ibias_ua ibias_off_ua ref_offset_mv
if ibias_ua < 1 | abs(ref_offset_mv) > 100
  echo error: bias or reference is dead before the power-down
  quit 1
end

* outputs held at the power-down level
meas tran ref_pd avg v(ref) from = 300u to = 400u
meas tran out_pd avg v(out) from = 300u to = 400u
let ref_pd_mv = ref_pd * 1e3
let out_pd_mv = out_pd * 1e3
print ref_pd_mv out_pd_mv

* supply current over the last 100 us, in nA
meas tran idd avg i(vdd) from = 300u to = 400u
let idd_pd_na = -idd * 1e9
print idd_pd_na
.endc
