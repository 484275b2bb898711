* ----------------------------------------------------------------------------
* cell.sp
* One RFBA cell against its bare HBT pair
* ----------------------------------------------------------------------------

.include benches/testbed.inc

* supply feed, bias and trim pins
vsupply vsupply 0 {vdd}
xfeed   vsupply vcc supply_feed
xtrim   trim0 trim1 trim_default
xbias   vcc 0 trim0 trim1 vb_rf vb_ce bias_gen
xdecap  vcc 0 decap

* ----------------------------------------------------------------------------
* Cell under test, collector in, base out
* ----------------------------------------------------------------------------

* The bench tees are ideal so that the S-parameters are those of the cell
* alone. They are kept at 1 nF and 1 uH because larger values spoil the
* conditioning of the nodal comparison. The collector is fed from vcf as the
* input network does.
xcell c b p e vb_rf vcc vcf 0 rfba_cell
xlp   p b ind_q15 l=42.8p
llead e el 5p
xls   el 0 ind_q15 l=43.4p
lfeed vcf c 1u
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
cblk1  port1 c 1n
vport2 port2 0 dc 0 ac 1 portnum 2 z0 50
cblk2  port2 b 1n

* ----------------------------------------------------------------------------
* Bare HBT pair as a three-port, base, collector and emitter
* ----------------------------------------------------------------------------

xqbare1 bc bb be 0 npn13G2 Nx=2
xqbare2 bc bb be 0 npn13G2 Nx=2
vbare_b vbare_b 0 0.9
vbare_c vbare_c 0 0.75
lbare_b vbare_b bb 1u
lbare_c vbare_c bc 1u
lbare_e be 0 1u
vport3 port3 0 dc 0 ac 1 portnum 3 z0 50
cblk3  port3 bb 1n
vport4 port4 0 dc 0 ac 1 portnum 4 z0 50
cblk4  port4 bc 1n
vport5 port5 0 dc 0 ac 1 portnum 5 z0 50
cblk5  port5 be 1n

* ----------------------------------------------------------------------------
* Passive network of the cell at the same three nodes
* ----------------------------------------------------------------------------

* A second cell whose HBT areas are set near zero in the control block. Its
* bias pins sit on ideal sources so that nothing couples it to the cell.
vpass_vb  pvb  0 0.9
vpass_vcc pvcc 0 {vdd}
xpass pc pb pp pe pvb pvcc pvcf 0 rfba_cell
xplp  pp pb ind_q15 l=42.8p
lpfeed pvcf pc 1u
vport6 port6 0 dc 0 ac 1 portnum 6 z0 50
cblk6  port6 pb 1n
vport7 port7 0 dc 0 ac 1 portnum 7 z0 50
cblk7  port7 pc 1n
vport8 port8 0 dc 0 ac 1 portnum 8 z0 50
cblk8  port8 pe 1n
lpe    pe 0 1u

* Series branch of the emitter alone, driven by a current in a separate ac run.
* A ninth sp port makes ngspice's sp run ten times slower.
iseries 0 sl0 dc 0 ac 1
lslead sl0 sl 5p
xsls   sl 0 ind_q15 l=43.4p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter @q.xpass.xq1.qnpn13g2[area] = 1e-6
alter @q.xpass.xq2.qnpn13g2[area] = 1e-6
op

* cell operating point
let vbe = v(b) - v(e)
let vce = v(c) - v(e)
let ic_ma = 1000 * (@q.xcell.xq1.qnpn13g2[ic] + @q.xcell.xq2.qnpn13g2[ic])
echo "cell_ic_ma = $&ic_ma"
echo "cell_vce_v = $&vce"

* bare pair at the same bias
alter vbare_b dc = $&vbe
alter vbare_c dc = $&vce
op
let ic_bare = 1000 * (@q.xqbare1.qnpn13g2[ic] + @q.xqbare2.qnpn13g2[ic])
echo "bare_ic_ma = $&ic_bare"

sp lin 21 130e9 150e9
let Rbase = 50
wrs2p cell.s2p
wrdata bare.txt S_3_3 S_3_4 S_3_5 S_4_3 S_4_4 S_4_5 S_5_3 S_5_4 S_5_5
wrdata passive.txt S_6_6 S_6_7 S_6_8 S_7_6 S_7_7 S_7_8 S_8_6 S_8_7 S_8_8

ac lin 21 130e9 150e9
let S_1_1 = (v(sl0) - 50) / (v(sl0) + 50)
wrdata series.txt S_1_1

* area sensitivity, both halves 10 percent larger at the same bias
alter @q.xcell.xq1.qnpn13g2[area] = 1.1
alter @q.xcell.xq2.qnpn13g2[area] = 1.1
op
sp lin 21 130e9 150e9
let Rbase = 50
wrs2p cell_area.s2p
.endc
.end
