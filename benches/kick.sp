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

* 1 ps kick through 50 ohm, and a 50 ohm load. The amplitude stays at zero
* for the unkicked run and is set by alterparam for the kicked one.
.param kick_amplitude = 0
vkick   kick 0 pulse(0 {kick_amplitude} 20p 0.1p 0.1p 1p 10n)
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

* wrdata writes 11 digits by default, a 10 pV step at 0.9 V. The runs are
* subtracted to pV, so they are written to full precision.
set numdgt=16
save v(rf_out) v(rf_in) v(xamp.b1) v(xamp.c1) v(xamp.b2) v(xamp.c2) v(xamp.b3) v(xamp.c3) v(xamp.cce) v(xamp.vb_rf)

* unkicked run
tran 0.1p 2.2n 0 0.1p
rusage time

* bias check
meas tran vb_rf_start find v(xamp.vb_rf) at=1p
if vb_rf_start < 0.7
  echo "error: RFBA base bias is down at the start, vb_rf = $&vb_rf_start"
  quit 1
end
wrdata kick_still.txt v(rf_out) v(rf_in) v(xamp.b1) v(xamp.c1) v(xamp.b2) v(xamp.c2) v(xamp.b3) v(xamp.c3) v(xamp.cce)

* kicked run, same operating point and mismatch sample. 5 mV is as large as
* stays linear: twice the kick gives twice every peak and every early envelope
* over the floor within 0.5 percent at tt and fast_cold, where 10 mV takes the
* early envelope at cell 3's collector 31 percent off at tt.
alterparam kick_amplitude = 5m
reset
tran 0.1p 2.2n 0 0.1p
rusage time
wrdata kick.txt v(rf_out) v(rf_in) v(xamp.b1) v(xamp.c1) v(xamp.b2) v(xamp.c2) v(xamp.b3) v(xamp.c3) v(xamp.cce)
.endc
.end
