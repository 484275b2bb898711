* ----------------------------------------------------------------------------
* bias.sp
* Operating point of the Koulane bias and stages
* ----------------------------------------------------------------------------
.include spice/core.spice
.include spice/koulane.spice
.include benches/testbed.inc

* supply feed, trim pins and ports
vsupply vsupply 0 {vdd}
xfeed   vsupply vcc supply_feed
xtrim   trim0 trim1 trim_default
xin     rf_in  term50
xout    rf_out term50

xamp rf_in rf_out vcc 0 trim0 trim1 koulane

* The operating point is pinned near the running state, so that a core that
* only solves at zero current is caught below.
.nodeset v(xamp.xbias.core)=0.78 v(xamp.xbias.gate)=0.5

.option method=gear

.control
set num_threads=1
op

* ----------------------------------------------------------------------------
* Reference branch
* ----------------------------------------------------------------------------

let iref_ua = 1e6 * @q.xamp.xbias.xqu.qnpn13g2[ic]
echo "iref_ua = $&iref_ua"
* design value 50 uA
if (iref_ua < 25) | (iref_ua > 100)
  echo "error: reference branch current is $&iref_ua uA, outside 25 to 100 uA"
  quit 1
end

* law current that QS1 to QS4 take back from ncopy
let iqs12 = @q.xamp.xbias.xqs1.qnpn13g2[ic] + @q.xamp.xbias.xqs2.qnpn13g2[ic]
let iqs34 = @q.xamp.xbias.xqs3.qnpn13g2[ic] + @q.xamp.xbias.xqs4.qnpn13g2[ic]
let iqs_ua = 1e6 * (iqs12 + iqs34)
echo "iqs_ua = $&iqs_ua"

* ----------------------------------------------------------------------------
* Replica branches
* ----------------------------------------------------------------------------

* emitter currents of the replica HBTs, design values 3.0 and 2.5 mA
let irf1 = @q.xamp.xbias.xqrf1.qnpn13g2[ic] + @q.xamp.xbias.xqrf1.qnpn13g2[ib]
let irf2 = @q.xamp.xbias.xqrf2.qnpn13g2[ic] + @q.xamp.xbias.xqrf2.qnpn13g2[ib]
let ice1 = @q.xamp.xbias.xqce1.qnpn13g2[ic] + @q.xamp.xbias.xqce1.qnpn13g2[ib]
let ice2 = @q.xamp.xbias.xqce2.qnpn13g2[ic] + @q.xamp.xbias.xqce2.qnpn13g2[ib]
let irep_rf_ma = 1000 * (irf1 + irf2)
let irep_ce_ma = 1000 * (ice1 + ice2)
echo "irep_rf_ma = $&irep_rf_ma"
echo "irep_ce_ma = $&irep_ce_ma"

* ----------------------------------------------------------------------------
* Stage currents and voltages
* ----------------------------------------------------------------------------

* Collector currents are read in the feed inductors, the collector's only
* DC path, because the extracted core keeps no device names. Their p pin is
* at the collector, so the feed current is negative.
let ic_cell1 = -1000 * @l.xamp.xmin.xl2.lcore[i]
let ic_cell2 = -1000 * @l.xamp.xm12.xl2.lcore[i]
let ic_cell3 = -1000 * @l.xamp.xm23.xl2.lcore[i]
let ic_ce    = -1000 * @l.xamp.xmout.xl1.lcore[i]
let vce_cell1 = v(xamp.c1) - v(xamp.e1)
let vce_cell2 = v(xamp.c2) - v(xamp.e2)
let vce_cell3 = v(xamp.c3) - v(xamp.e3)
let vce_ce    = v(xamp.cce) - v(xamp.ece)
let vce_cells_min = min(min(vce_cell1, vce_cell2), vce_cell3)
let vc_cells_max  = max(max(v(xamp.c1), v(xamp.c2)), v(xamp.c3))
let vc_ce = v(xamp.cce)
let cell3_ratio = ic_cell3 / ic_cell1
let icc_ma = -1000 * i(vsupply)
let power_mw = -1000 * v(vsupply) * i(vsupply)
echo "ic_cell1_ma = $&ic_cell1"
echo "ic_cell2_ma = $&ic_cell2"
echo "ic_cell3_ma = $&ic_cell3"
echo "ic_ce_ma = $&ic_ce"
echo "vce_cell1_v = $&vce_cell1"
echo "vce_cell2_v = $&vce_cell2"
echo "vce_cell3_v = $&vce_cell3"
echo "vce_ce_v = $&vce_ce"
echo "vce_cells_min_v = $&vce_cells_min"
echo "vc_cells_max_v = $&vc_cells_max"
echo "vc_ce_v = $&vc_ce"
echo "cell3_ratio = $&cell3_ratio"
echo "icc_ma = $&icc_ma"
echo "power_mw = $&power_mw"
.endc
.end
