Curdrop supply current in power-down on the drawn bias, in the whole channel
* ----------------------------------------------------------------------------
* bias_idd_pd.sp    idd_pd of the bias leaf's own configuration
* ----------------------------------------------------------------------------
* The bias comes from the sign-off configuration (the extracted layout) and
* the other leaves are their schematic netlists, as in bias_startup.sp. The
* run is benches/idd_pd.sp's: power up with pd low, raise pd at 150 us, and
* average the supply current over the last 100 us. A slip in the bias leaf's
* power-down gating shows here without the whole channel's layout.

.include build/netlist/reference.spice
.include build/netlist/stage1.spice
.include build/netlist/stage2.spice
.include build/netlist/trim_dac.spice
.include spice/curdrop.spice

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

* bias alive before the power-down
let ibias = v(xdut.xchannel.xbias.rtop) / 27k
meas tran ibias_before find ibias at = 149u
meas tran ref_before find v(ref) at = 149u
meas tran vdd_final find v(vdd) at = 400u
let ibias_ua = ibias_before * 1e6
let ref_offset_mv = (ref_before - vdd_final / 2) * 1e3
print ibias_ua ref_offset_mv
if ibias_ua < 1 | abs(ref_offset_mv) > 100
  echo error: bias or reference is dead before the power-down
  quit 1
end

* supply current over the last 100 us, in nA
meas tran idd avg i(vdd) from = 300u to = 400u
let idd_pd_na = -idd * 1e9
print idd_pd_na
.endc
.end
