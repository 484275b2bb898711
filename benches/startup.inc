* ----------------------------------------------------------------------------
* startup.inc
* One start of Koulane, with its reference operating point
* ----------------------------------------------------------------------------
.include spice/core.spice
.include spice/koulane.spice
.include benches/testbed.inc

* amplifier with terminated ports
xfeed vsupply vcc supply_feed
xtrim trim0 trim1 trim_default
xin   rf_in  term50
xout  rf_out term50
xamp  rf_in rf_out vcc 0 trim0 trim1 koulane

* The reference operating point, at the DC value of the supply, is pinned near the running state, so that a
* core that only solves at zero current is caught below.
.nodeset v(xamp.xbias.core)=0.78 v(xamp.xbias.gate)=0.5

* Gear damps a 170 GHz mode at 0.2 ps by about a factor of 2 per ns, which
* would hide a slow oscillation, so the start is integrated by the
* trapezoidal rule.
.option method=trap

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Reference operating point at full supply
* ----------------------------------------------------------------------------

op
let iptat_ua = 1e6 * @q.xamp.xbias.xqu.qnpn13g2[ic]
echo "iptat_ua = $&iptat_ua"
* design value 50 uA
if (iptat_ua < 25) | (iptat_ua > 100)
  echo "error: PTAT branch current of the reference point is $&iptat_ua uA, outside 25 to 100 uA"
  quit 1
end

* Kept as a variable, because the op plot is out of reach once the
* transient plot is current.
let icc_reference = -i(vsupply)
set icc_reference = "$&icc_reference"
let icc_op_ma = 1000 * icc_reference
echo "icc_op_ma = $&icc_op_ma"

* DC power at the reference point. The start below still rises at 20 ns,
* so its average would read a few percent low; icc_ratio ties this point to
* the running state.
let power_op = 1000 * v(vsupply) * icc_reference
set power_op = "$&power_op"

* ----------------------------------------------------------------------------
* 20 ns start
* ----------------------------------------------------------------------------

save i(vsupply) v(vsupply) v(vcc) v(rf_in) v(rf_out)
tran 0.2p 20n 0 0.2p

let isupply = -i(vsupply)
let psupply = 1000 * v(vsupply) * isupply
meas tran icc_end find isupply at=20n
meas tran power_end avg psupply from=15n to=20n
meas tran in_pp pp v(rf_in) from=15n to=20n
meas tran out_pp pp v(rf_out) from=15n to=20n
meas tran vcc_pp pp v(vcc) from=15n to=20n

let icc_ratio = icc_end / $icc_reference
let ripple = 1000 * max(max(in_pp, out_pp), vcc_pp)
echo "icc_ratio = $&icc_ratio"
echo "ripple_mv = $&ripple"
echo "power_mw = $power_op"
echo "power_end_mw = $&power_end"
let in_mv = 1000 * in_pp
let out_mv = 1000 * out_pp
let vcc_mv = 1000 * vcc_pp
echo "ripple_in_mv = $&in_mv"
echo "ripple_out_mv = $&out_mv"
echo "ripple_vcc_mv = $&vcc_mv"
.endc
