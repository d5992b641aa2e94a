Curdrop supply current in power-down on the drawn bias, in the whole channel
* ----------------------------------------------------------------------------
* bias_idd_pd.sp    idd_pd of the bias leaf's own configuration
* ----------------------------------------------------------------------------
* The bias comes from the sign-off configuration (the extracted layout) and
* the other leaves are their schematic netlists, as in bias_startup.sp. The
* run is benches/idd_pd.inc, as in benches/idd_pd.sp: power up with pd low,
* raise pd at 150 us, and average the supply current over the last 100 us.
* A slip in the bias leaf's power-down gating shows here without the whole
* channel's layout.

.include build/netlist/reference.spice
.include build/netlist/stage1.spice
.include build/netlist/stage2.spice
.include build/netlist/trim_dac.spice
.include spice/curdrop.spice

.include $ROOT/benches/idd_pd.inc
.end
