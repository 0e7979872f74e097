divider tap step response
.include ../cells/divider.spice
* one transfer's step of 60 mV at VOUT, 1 ns edge
vstep step_source 0 pwl(0 2.94 100n 2.94 101n 3.0)
rstep step_source vout 1
xdivider vout vfb 0 divider
* comparator gate
cgate vfb 0 5f
.tran 0.05n 400n
.meas tran tap_before find v(vfb) at=99n
.meas tran tap_20ns find v(vfb) at=121n
.meas tran tap_final find v(vfb) at=399n
.meas tran vout_final find v(vout) at=399n
.meas tran ratio param='tap_final/vout_final'
.meas tran step_reached_pct param='100*(tap_20ns-tap_before)/(tap_final-tap_before)'
.meas tran step_error_pct param='abs(step_reached_pct-100)'
.end
