* ----------------------------------------------------------------------------
* startup_ramp2.sp
* Start of Koulane on a 2 ns supply ramp
* ----------------------------------------------------------------------------

vsupply vsupply 0 dc {vdd} pwl(0 0 2n {vdd})
.include benches/startup.inc
.end
