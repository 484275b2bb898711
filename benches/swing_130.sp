* ----------------------------------------------------------------------------
* swing_130.sp
* Collector peaks and DC with 0 dBm available at 130 GHz
* ----------------------------------------------------------------------------

.param drive_frequency = 130e9
.include benches/swing.inc
.end
