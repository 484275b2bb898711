* ----------------------------------------------------------------------------
* swing_resolved.sp
* Collector peaks at 130 GHz at two time steps
* ----------------------------------------------------------------------------

.param drive_frequency = 130e9
.include benches/drive.inc

* The rectified currents of the clipping CE stage are integrated loosely at
* reltol 1e-4, where its collector DC under drive reads about 40 mV low. At
* reltol 1e-6 the peak holds from 0.1 down to 0.02 ps and rises by 6 to
* 8 mV at each halving below that, so it is read at two steps and the
* spread between them is added to it.
.option method=trap reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
save v(xamp.c1) v(xamp.c2) v(xamp.c3) v(xamp.cce)

* step of 0.025 ps
tran 0.025p 2n 0 0.025p
meas tran s_c1 max v(xamp.c1) from=1.5n to=2n
meas tran s_c2 max v(xamp.c2) from=1.5n to=2n
meas tran s_c3 max v(xamp.c3) from=1.5n to=2n
meas tran s_ce max v(xamp.cce) from=1.5n to=2n
meas tran s_dcce avg v(xamp.cce) from=1.5n to=2n
set step_c1 = "$&s_c1"
set step_c2 = "$&s_c2"
set step_c3 = "$&s_c3"
set step_ce = "$&s_ce"
echo "vc_ce_step_v = $&s_ce"
echo "dc_ce_step_v = $&s_dcce"

* half the step
tran 0.0125p 2n 0 0.0125p
meas tran h_c1 max v(xamp.c1) from=1.5n to=2n
meas tran h_c2 max v(xamp.c2) from=1.5n to=2n
meas tran h_c3 max v(xamp.c3) from=1.5n to=2n
meas tran h_ce max v(xamp.cce) from=1.5n to=2n
meas tran h_dcce avg v(xamp.cce) from=1.5n to=2n
echo "vc_ce_half_v = $&h_ce"
echo "dc_ce_half_v = $&h_dcce"

* spread and bound
let step_c1 = $step_c1
let step_c2 = $step_c2
let step_c3 = $step_c3
let step_ce = $step_ce
let spread = max(max(abs(h_c1 - step_c1), abs(h_c2 - step_c2)), max(abs(h_c3 - step_c3), abs(h_ce - step_ce)))
let peak_step = max(max(step_c1, step_c2), max(step_c3, step_ce))
let peak_half = max(max(h_c1, h_c2), max(h_c3, h_ce))
let bound = max(peak_step, peak_half) + spread
let spread_mv = 1000 * spread
echo "vc_peak_step_v = $&peak_step"
echo "vc_peak_half_v = $&peak_half"
echo "vc_peak_spread_mv = $&spread_mv"
echo "vc_peak_bound_v = $&bound"
.endc
.end
