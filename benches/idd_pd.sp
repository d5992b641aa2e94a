Curdrop supply current in power-down
* ----------------------------------------------------------------------------
* idd_pd.sp    Supply current with pd high, after a normal start
* ----------------------------------------------------------------------------
* The stimulus, figures and checks are in benches/idd_pd.inc; the curdrop
* cell comes from the sign-off configuration.

.include $ROOT/benches/idd_pd.inc
.end
