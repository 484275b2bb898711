* ----------------------------------------------------------------------------
* swing_150.sp
* Collector peaks and DC with 0 dBm available at 150 GHz
* ----------------------------------------------------------------------------

.param drive_frequency = 150e9
.include benches/swing.inc
.end
