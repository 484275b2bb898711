* ----------------------------------------------------------------------------
* startup_held.sp
* Start of Koulane at full supply with its bias core held off
* ----------------------------------------------------------------------------

vsupply vsupply 0 {vdd}
.ic v(xamp.xbias.core)=0
.include benches/startup.inc
.end
