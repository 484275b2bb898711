* ----------------------------------------------------------------------------
* swing.sp
* Collector peaks and DC with 0 dBm available at 140 GHz
* ----------------------------------------------------------------------------

.param drive_frequency = 140e9
.include benches/swing.inc
.end
