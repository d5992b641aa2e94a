Curdrop loop stability at the high edge of the linear range by Tian's double injection
* ----------------------------------------------------------------------------
* stability_high.sp    Phase margin of the three loops at the high edge
* ----------------------------------------------------------------------------
* The circuit, probes and analyses are in benches/loops.inc. Finds the high
* edge of the linear range (gain within 1 % of its value at zero) and prints
* pm_stage1_high_deg, pm_stage2_high_deg, pm_reference_high_deg and their worst.

.control
set level = high
set side  = 1
.endc

.include $ROOT/benches/loops.inc
.end
