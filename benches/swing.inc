* ----------------------------------------------------------------------------
* swing.inc
* Collector peaks and DC under 0 dBm drive
* ----------------------------------------------------------------------------
.include benches/drive.inc

* The bias nodes settle electrically within about 2 ns under drive. The
* 5 to 11 ns thermal tail of the HBTs is left out, so the peaks are taken
* at the operating point's junction temperatures.
.option method=trap
.tran 0.2p 3n 0 0.2p

* ngspice cuts the step that would pass the end of the run down to the time
* left, however small, and the driven HBTs do not converge at a step of
* 0.35 fs after steps of 0.11 ps (cell 3 at fast_cold, 140 GHz). This idle
* source's corner 50 fs before the end is landed on, and from it ngspice
* steps 5, 10 and 20 fs and ends with 15 fs. A corner within 10 fs of the
* time reached is passed over (minbreak), so the step onto it is never under
* 10 fs; passed over, it leaves 50 to 60 fs, which the next step of about
* 0.1 ps is cut to. minbreak held for a .tran line run from .control; in
* a small test deck a tran command in .control left it out.
.option minbreak=10f
vend_corner end_corner 0 pwl(0 0 2.99995n 0 3n 0)
rend_corner end_corner 0 1k

.control
set num_threads=1
save v(xamp.vb_rf) v(xamp.c1) v(xamp.c2) v(xamp.c3) v(xamp.cce) v(rf_out)
run

* bias check
meas tran vb_rf_start find v(xamp.vb_rf) at=1p
if vb_rf_start < 0.7
  echo "error: RFBA base bias is down at the start, vb_rf = $&vb_rf_start"
  quit 1
end

* collector peaks over the last 0.5 ns
meas tran vc1  max v(xamp.c1)  from=2.5n to=3n
meas tran vc2  max v(xamp.c2)  from=2.5n to=3n
meas tran vc3  max v(xamp.c3)  from=2.5n to=3n
meas tran vcce max v(xamp.cce) from=2.5n to=3n
meas tran vout_pp pp v(rf_out) from=2.5n to=3n
let vc_peak = max(max(vc1, vc2), max(vc3, vcce))
echo "vc_peak_v = $&vc_peak"
echo "vc_cell1_v = $&vc1"
echo "vc_cell2_v = $&vc2"
echo "vc_cell3_v = $&vc3"
echo "vc_ce_v = $&vcce"
echo "vout_pp_v = $&vout_pp"

* The last 0.5 ns holds exactly 65, 70 and 75 periods at 130, 140 and
* 150 GHz, so the average over it is each collector's DC under drive, with
* the shift that the drive itself rectifies, and sits beside its peak.
meas tran dc1  avg v(xamp.c1)  from=2.5n to=3n
meas tran dc2  avg v(xamp.c2)  from=2.5n to=3n
meas tran dc3  avg v(xamp.c3)  from=2.5n to=3n
meas tran dcce avg v(xamp.cce) from=2.5n to=3n
echo "dc_cell1_v = $&dc1"
echo "dc_cell2_v = $&dc2"
echo "dc_cell3_v = $&dc3"
echo "dc_ce_v = $&dcce"

* bias settling under drive, last two half nanoseconds
meas tran vb_rf_early avg v(xamp.vb_rf) from=2n to=2.5n
meas tran vb_rf_late avg v(xamp.vb_rf) from=2.5n to=3n
let vb_rf_drift = 1000 * (vb_rf_late - vb_rf_early)
echo "vb_rf_drift_mv = $&vb_rf_drift"
.endc
