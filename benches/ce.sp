* ----------------------------------------------------------------------------
* ce.sp
* CE stage of the core with its boosting branch and lines
* ----------------------------------------------------------------------------
.include spice/core.spice
.include spice/embedding.spice
.include benches/testbed.inc

* supply feed, bias and trim pins
vsupply vsupply 0 {vdd}
xfeed   vsupply vcc supply_feed
xtrim   trim0 trim1 trim_default
xbias   vcc 0 trim0 trim1 vb_rf vb_ce bias_gen
xdecap  vcc 0 decap

* The bias core is pinned near its running state, so that the operating
* point cannot settle at zero current. The stage current is checked below.
.nodeset v(xbias.core)=0.78 v(xbias.gate)=0.5

* ----------------------------------------------------------------------------
* Stage under test, base in, collector out
* ----------------------------------------------------------------------------

* The CE stage of the core, drawn and extracted once the core has a layout.
* The collector is fed from vcf as match_out does, through a bench inductor
* large enough to leave the sweep untouched, and a sense source.
xcore c1 b1 p1 e1 vb_off vcf1 c2 b2 p2 e2 vb_off vcf2 c3 b3 p3 e3 vb_off vcf3
+     b c p e vb_ce vcf vcc 0 core
xlp    p b ind_q15 l={lp_ce}
llead  e 0 {lead_ce}
vsense vcf feed dc 0
lfeed  feed c 1u

* amplifier lines at base and collector
xlb    bo b  0 line len=20
xlc    c  co 0 line len=20

* 50 ohm ports
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
cblk1  port1 bo 1n
vport2 port2 0 dc 0 ac 1 portnum 2 z0 50
cblk2  port2 co 1n

* The RFBA cells are off, with every RF pin terminated.
vbias_off vb_off 0 dc 0
xt1c c1 term50
xt1b b1 term50
xt1p p1 term50
xt1e e1 term50
xt2c c2 term50
xt2b b2 term50
xt2p p2 term50
xt2e e2 term50
xt3c c3 term50
xt3b b3 term50
xt3p p3 term50
xt3e e3 term50

.control
set num_threads=1
op

* stage operating point
* A dead bias core leaves the stage off and the sweep meaningless, so the
* run stops when the stage current is outside half to twice its 10 mA.
let ic_ma = 1000 * i(vsense)
let vce_v = v(c) - v(e)
echo "ic_ma = $&ic_ma"
echo "vce_v = $&vce_v"
if (ic_ma < 5) | (ic_ma > 20)
  echo "error: CE stage current is $&ic_ma mA, outside 5 to 20 mA"
  quit 1
end

sp lin 300 1e9 300e9
let Rbase = 50
wrs2p ce.s2p
.endc
.end
