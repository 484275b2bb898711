* ----------------------------------------------------------------------------
* startup.sp
* Start of Koulane on a 10 ns supply ramp
* ----------------------------------------------------------------------------

vsupply vsupply 0 dc {vdd} pwl(0 0 10n {vdd})
.include benches/startup.inc
.end
