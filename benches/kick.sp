* ----------------------------------------------------------------------------
* kick.sp
* Response of Koulane to a small kick from its operating point
* ----------------------------------------------------------------------------
.include spice/core.spice
.include spice/koulane.spice
.include benches/testbed.inc

* supply feed and trim pins
vsupply vsupply 0 {vdd}
xfeed   vsupply vcc supply_feed
xtrim   trim0 trim1 trim_default

* 0.1 mV, 1 ps kick through 50 ohm, and a 50 ohm load
vkick   kick 0 pulse(0 0.1m 20p 0.1p 0.1p 1p 10n)
rsource kick rf_in 50
xload   rf_out term50

xamp rf_in rf_out vcc 0 trim0 trim1 koulane

* Gear damps a 170 GHz mode by about a factor of 2 per ns at 0.2 ps, so the
* kick is integrated by the trapezoidal rule at 0.1 ps.
.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_out) v(rf_in) v(xamp.vb_rf)
tran 0.1p 2n 0 0.1p

* bias check
meas tran vb_rf_start find v(xamp.vb_rf) at=1p
if vb_rf_start < 0.7
  echo "error: RFBA base bias is down at the start, vb_rf = $&vb_rf_start"
  quit 1
end

wrdata kick.txt v(rf_out) v(rf_in)
.endc
.end
