Curdrop loop stability at mid-scale by Tian's double injection at the split pins
* ----------------------------------------------------------------------------
* stability.sp    Phase margin of the three loops at mid-scale
* ----------------------------------------------------------------------------
* The circuit, probes and analyses are in benches/loops.inc. Prints
* pm_stage1_deg, pm_stage2_deg, pm_reference_deg and their worst, pm_deg,
* with each loop's gain at 100 Hz and crossover.

.control
set level = mid
set side  = 0
.endc

.include $ROOT/benches/loops.inc
.end
