Curdrop loop stability at the low edge of the linear range by Tian's double injection
* ----------------------------------------------------------------------------
* stability_low.sp    Phase margin of the three loops at the low edge
* ----------------------------------------------------------------------------
* The circuit, probes and analyses are in benches/loops.inc. Finds the low
* edge of the linear range (gain within 1 % of its value at zero) and prints
* pm_stage1_low_deg, pm_stage2_low_deg, pm_reference_low_deg and their worst.

.control
set level = low
set side  = -1
.endc

.include $ROOT/benches/loops.inc
.end
