* ----------------------------------------------------------------------------
* amplifier.sp
* Whole amplifier S-parameters against which the model is compared
* ----------------------------------------------------------------------------
.include spice/koulane.spice
.include benches/testbed.inc

* supply feed and trim pins
vsupply vsupply 0 {vdd}
xfeed   vsupply vcc supply_feed
xtrim   trim0 trim1 trim_default

* 50 ohm ports
vport1 rf_in  0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50

xamp rf_in rf_out vcc 0 trim0 trim1 koulane

* The direct Newton operating point failed for some of the kit's
* statistical process draws, and its fallbacks then ran for minutes, so the
* operating point is taken by gmin stepping alone.
.option noopiter

.control
set num_threads=1
op
let vb_rf = v(xamp.vb_rf)
if vb_rf < 0.7
  echo "error: RFBA base bias is down, vb_rf = $&vb_rf"
  quit 1
end

sp lin 300 1e9 300e9
let Rbase = 50
wrs2p amplifier.s2p
.endc
