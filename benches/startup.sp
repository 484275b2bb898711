* ----------------------------------------------------------------------------
* startup.sp
* Bias start-up, settling and DC power of Koulane
* ----------------------------------------------------------------------------
.include spice/core.spice
.include spice/koulane.spice

* ----------------------------------------------------------------------------
* Three amplifiers, one for each start
* ----------------------------------------------------------------------------

* ramp2: supply ramped in 2 ns, ramp10: in 10 ns, held: full supply from the
* start with the PTAT core held at zero by .ic
vramp2  vramp2  0 pwl(0 0 2n {vdd})
vramp10 vramp10 0 pwl(0 0 10n {vdd})
vheld   vheld   0 {vdd}

* supply feeds
rsupply2  vramp2  vfeed2  0.2
lsupply2  vfeed2  vcc2    0.5n
rsupply10 vramp10 vfeed10 0.2
lsupply10 vfeed10 vcc10   0.5n
rsupplyh  vheld   vfeedh  0.2
lsupplyh  vfeedh  vcch    0.5n

* trim pins low through 10 kohm
rtrim0_2  trim0_2  0 10k
rtrim1_2  trim1_2  0 10k
rtrim0_10 trim0_10 0 10k
rtrim1_10 trim1_10 0 10k
rtrim0_h  trim0_h  0 10k
rtrim1_h  trim1_h  0 10k

* 50 ohm terminations
rin2   in2   0 50
rout2  out2  0 50
rin10  in10  0 50
rout10 out10 0 50
rinh   inh   0 50
routh  outh  0 50

xamp2  in2  out2  vcc2  0 trim0_2  trim1_2  koulane
xamp10 in10 out10 vcc10 0 trim0_10 trim1_10 koulane
xamph  inh  outh  vcch  0 trim0_h  trim1_h  koulane

* The reference operating point is pinned near the running state, so that a
* core that only solves at zero current is caught below.
.nodeset v(xamp2.xbias.core)=0.78  v(xamp2.xbias.gate)=0.5
.nodeset v(xamp10.xbias.core)=0.78 v(xamp10.xbias.gate)=0.5
.nodeset v(xamph.xbias.core)=0.78  v(xamph.xbias.gate)=0.5
.ic v(xamph.xbias.core)=0

.option method=gear

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Reference operating point at full supply
* ----------------------------------------------------------------------------

op
let iptat_ua = 1e6 * @q.xamph.xbias.xqu.qnpn13g2[ic]
echo "iptat_ua = $&iptat_ua"
* design value 50 uA
if (iptat_ua < 25) | (iptat_ua > 100)
  echo "error: PTAT branch current of the reference point is $&iptat_ua uA, outside 25 to 100 uA"
  quit 1
end
let icc_reference = -i(vheld)
* kept as a variable, because vectors of the op plot are out of reach
* once the transient plot is current
set icc_reference = "$&icc_reference"

* stage currents and collector-emitter voltages
let ic_cell1 = 1000 * (@q.xamph.xcore.xcell1.xq1.qnpn13g2[ic] + @q.xamph.xcore.xcell1.xq2.qnpn13g2[ic])
let ic_cell2 = 1000 * (@q.xamph.xcore.xcell2.xq1.qnpn13g2[ic] + @q.xamph.xcore.xcell2.xq2.qnpn13g2[ic])
let ic_cell3 = 1000 * (@q.xamph.xcore.xcell3.xq1.qnpn13g2[ic] + @q.xamph.xcore.xcell3.xq2.qnpn13g2[ic])
let ic_ce    = 1000 * (@q.xamph.xcore.xce.xq1.qnpn13g2[ic] + @q.xamph.xcore.xce.xq2.qnpn13g2[ic])
let vce_cell1 = v(xamph.c1) - v(xamph.e1)
let vce_cell2 = v(xamph.c2) - v(xamph.e2)
let vce_cell3 = v(xamph.c3) - v(xamph.e3)
let vce_ce    = v(xamph.cce) - v(xamph.ece)
let icc_op_ma = 1000 * icc_reference
echo "icc_op_ma = $&icc_op_ma"
echo "ic_cell1_ma = $&ic_cell1"
echo "ic_cell2_ma = $&ic_cell2"
echo "ic_cell3_ma = $&ic_cell3"
echo "ic_ce_ma = $&ic_ce"
echo "vce_cell1_v = $&vce_cell1"
echo "vce_cell2_v = $&vce_cell2"
echo "vce_cell3_v = $&vce_cell3"
echo "vce_ce_v = $&vce_ce"
let cell3_ratio = ic_cell3 / ic_cell1
echo "cell3_ratio = $&cell3_ratio"

* ----------------------------------------------------------------------------
* Three 20 ns starts
* ----------------------------------------------------------------------------

save i(vramp2) i(vramp10) i(vheld) v(vramp2) v(vramp10) v(vheld) v(vcc2) v(vcc10) v(vcch) v(in2) v(out2) v(in10) v(out10) v(inh) v(outh)
tran 2p 20n 0 10p

* 2 ns ramp
let isupply = -i(vramp2)
let psupply = 1000 * v(vramp2) * isupply
meas tran icc_ramp2 find isupply at=20n
meas tran power_ramp2 avg psupply from=15n to=20n
meas tran in_ramp2 pp v(in2) from=15n to=20n
meas tran out_ramp2 pp v(out2) from=15n to=20n
meas tran vcc_ramp2 pp v(vcc2) from=15n to=20n

* 10 ns ramp
let isupply = -i(vramp10)
let psupply = 1000 * v(vramp10) * isupply
meas tran icc_ramp10 find isupply at=20n
meas tran power_ramp10 avg psupply from=15n to=20n
meas tran in_ramp10 pp v(in10) from=15n to=20n
meas tran out_ramp10 pp v(out10) from=15n to=20n
meas tran vcc_ramp10 pp v(vcc10) from=15n to=20n

* held core
let isupply = -i(vheld)
let psupply = 1000 * v(vheld) * isupply
meas tran icc_held find isupply at=20n
meas tran power_held avg psupply from=15n to=20n
meas tran in_held pp v(inh) from=15n to=20n
meas tran out_held pp v(outh) from=15n to=20n
meas tran vcc_held pp v(vcch) from=15n to=20n

* figures, one of each for every start
let ratio_ramp2 = icc_ramp2 / $icc_reference
let ratio_ramp10 = icc_ramp10 / $icc_reference
let ratio_held = icc_held / $icc_reference
let ripple_ramp2 = 1000 * max(max(in_ramp2, out_ramp2), vcc_ramp2)
let ripple_ramp10 = 1000 * max(max(in_ramp10, out_ramp10), vcc_ramp10)
let ripple_held = 1000 * max(max(in_held, out_held), vcc_held)
echo "icc_ratio = $&ratio_ramp2"
echo "icc_ratio = $&ratio_ramp10"
echo "icc_ratio = $&ratio_held"
echo "ripple_mv = $&ripple_ramp2"
echo "ripple_mv = $&ripple_ramp10"
echo "ripple_mv = $&ripple_held"
echo "power_mw = $&power_ramp2"
echo "power_mw = $&power_ramp10"
echo "power_mw = $&power_held"
.endc
.end
