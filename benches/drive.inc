* ----------------------------------------------------------------------------
* drive.inc
* Whole amplifier driven with 0 dBm available
* ----------------------------------------------------------------------------
.include spice/core.spice
.include spice/koulane.spice
.include benches/testbed.inc

* supply feed and trim pins
vsupply vsupply 0 {vdd}
xfeed   vsupply vcc supply_feed
xtrim   trim0 trim1 trim_default

* 0 dBm available from 50 ohm is 0.632 V open-circuit amplitude
vsource source 0 dc 0 sin(0 0.632 {drive_frequency} 0 0 0)
rsource source rf_in 50
xload   rf_out term50

xamp rf_in rf_out vcc 0 trim0 trim1 koulane
