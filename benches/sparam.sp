* ----------------------------------------------------------------------------
* sparam.sp
* Koulane S-parameters from 1 to 300 GHz
* ----------------------------------------------------------------------------
.include spice/core.spice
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

.control
set num_threads=1
op

* bias check
* A dead PTAT core leaves every stage off and the sweep meaningless, so the
* run stops here when the RFBA base bias is not up.
let vb_rf = v(xamp.vb_rf)
let icc = -1000 * i(vsupply)
echo "vb_rf_v = $&vb_rf"
echo "icc_op_ma = $&icc"
if vb_rf < 0.7
  echo "error: RFBA base bias is down, vb_rf = $&vb_rf"
  quit 1
end

sp lin 300 1e9 300e9
let Rbase = 50
wrs2p koulane.s2p
.endc
.end
