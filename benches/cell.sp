* ----------------------------------------------------------------------------
* cell.sp
* One RFBA cell against its bare HBT pair
* ----------------------------------------------------------------------------

.include benches/testbed.inc
.include spice/embedding.spice

* supply feed, bias and trim pins
vsupply vsupply 0 {vdd}
xfeed   vsupply vcc supply_feed
xtrim   trim0 trim1 trim_default
xbias   vcc 0 trim0 trim1 vb_rf vb_ce bias_gen
xdecap  vcc 0 decap

* ----------------------------------------------------------------------------
* Cell under test, collector in, base out
* ----------------------------------------------------------------------------

* The cell carries its own L_p, L_s, emitter lead and the 20 um lines of the
* amplifier, so its ports are those that the matching networks see. The
* collector is fed from vcf as the input network does. The bench tees are
* ideal and kept at 1 nF and 1 uH, because larger values spoil the
* conditioning of the nodal comparison.
xcell c b p e vb_rf vcc vcf 0 rfba_cell
xlp   p b ind_q15 l={lp_rfba}
llead e el {lead_rfba}
xls   el 0 ind_q15 l={ls_rfba}
xlc   ci c  0 line len=20
xlb   b  bo 0 line len=20
lfeed vcf ci 1u

* Every port below is a 50 ohm source whose ac amplitude is switched on in
* one ac run only (run k drives port k of every circuit). The circuits share
* no RF node, so each run gives one column of each S-matrix. With eight sp
* ports the first cut of this testbench took 0.25 s a point, and an ac run
* of it 4 ms (tt, schematic), so 1 to 300 GHz is swept by ac.
vdrive1 s1 0 dc 0 ac 1
rport1  s1 port1 50
cblk1   port1 ci 1n
vdrive2 s2 0 dc 0 ac 0
rport2  s2 port2 50
cblk2   port2 bo 1n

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
vdrive3 s3 0 dc 0 ac 1
rport3  s3 port3 50
cblk3   port3 bb 1n
vdrive4 s4 0 dc 0 ac 0
rport4  s4 port4 50
cblk4   port4 bc 1n
vdrive5 s5 0 dc 0 ac 0
rport5  s5 port5 50
cblk5   port5 be 1n

* ----------------------------------------------------------------------------
* Passive network of the cell, three inner and two outer nodes
* ----------------------------------------------------------------------------

* A second cell whose HBT areas are set near zero in the control block, with
* its L_p and lines. Its bias pins sit on ideal sources so that nothing
* couples it to the cell.
vpass_vb  pvb  0 0.9
vpass_vcc pvcc 0 {vdd}
xpass pc pb pp pe pvb pvcc pvcf 0 rfba_cell
xplp  pp pb ind_q15 l={lp_rfba}
xplc  pci pc  0 line len=20
xplb  pb  pbo 0 line len=20
lpfeed pvcf pci 1u
lpe    pe 0 1u
vdrive6  s6 0 dc 0 ac 1
rport6   s6 port6 50
cblk6    port6 pb 1n
vdrive7  s7 0 dc 0 ac 0
rport7   s7 port7 50
cblk7    port7 pc 1n
vdrive8  s8 0 dc 0 ac 0
rport8   s8 port8 50
cblk8    port8 pe 1n
vdrive9  s9 0 dc 0 ac 0
rport9   s9 port9 50
cblk9    port9 pci 1n
vdrive10 s10 0 dc 0 ac 0
rport10  s10 port10 50
cblk10   port10 pbo 1n

* Series branch of the emitter alone, driven by a current
iseries 0 sl0 dc 0 ac 1
lslead sl0 sl {lead_rfba}
xsls   sl 0 ind_q15 l={ls_rfba}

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

* ----------------------------------------------------------------------------
* Sweep, one ac run per port
* ----------------------------------------------------------------------------

* run 1 drives ports 1, 3 and 6, and the series branch
ac lin 300 1e9 300e9
set run1 = $curplot
let series_z = v(sl0)

* run 2 drives ports 2, 4 and 7
alter vdrive1 acmag = 0
alter vdrive3 acmag = 0
alter vdrive6 acmag = 0
alter vdrive2 acmag = 1
alter vdrive4 acmag = 1
alter vdrive7 acmag = 1
ac lin 300 1e9 300e9
set run2 = $curplot

* run 3 drives ports 5 and 8
alter vdrive2 acmag = 0
alter vdrive4 acmag = 0
alter vdrive7 acmag = 0
alter vdrive5 acmag = 1
alter vdrive8 acmag = 1
ac lin 300 1e9 300e9
set run3 = $curplot

* run 4 drives port 9
alter vdrive5 acmag = 0
alter vdrive8 acmag = 0
alter vdrive9 acmag = 1
ac lin 300 1e9 300e9
set run4 = $curplot

* run 5 drives port 10
alter vdrive9 acmag = 0
alter vdrive10 acmag = 1
ac lin 300 1e9 300e9
set run5 = $curplot

* Plot names are taken from each run, because ngspice does not always number
* the first ac plot ac1. S_i_k is 2 v(port i) in run k, less 1 where i = k.
let S_1_1 = 2 * {$run1}.v(port1) - 1
let S_1_2 = 2 * {$run2}.v(port1)
let S_2_1 = 2 * {$run1}.v(port2)
let S_2_2 = 2 * {$run2}.v(port2) - 1
wrdata cell.txt S_1_1 S_1_2 S_2_1 S_2_2

let S_3_3 = 2 * {$run1}.v(port3) - 1
let S_3_4 = 2 * {$run2}.v(port3)
let S_3_5 = 2 * {$run3}.v(port3)
let S_4_3 = 2 * {$run1}.v(port4)
let S_4_4 = 2 * {$run2}.v(port4) - 1
let S_4_5 = 2 * {$run3}.v(port4)
let S_5_3 = 2 * {$run1}.v(port5)
let S_5_4 = 2 * {$run2}.v(port5)
let S_5_5 = 2 * {$run3}.v(port5) - 1
wrdata bare.txt S_3_3 S_3_4 S_3_5 S_4_3 S_4_4 S_4_5 S_5_3 S_5_4 S_5_5

let S_6_6   = 2 * {$run1}.v(port6) - 1
let S_6_7   = 2 * {$run2}.v(port6)
let S_6_8   = 2 * {$run3}.v(port6)
let S_6_9   = 2 * {$run4}.v(port6)
let S_6_10  = 2 * {$run5}.v(port6)
let S_7_6   = 2 * {$run1}.v(port7)
let S_7_7   = 2 * {$run2}.v(port7) - 1
let S_7_8   = 2 * {$run3}.v(port7)
let S_7_9   = 2 * {$run4}.v(port7)
let S_7_10  = 2 * {$run5}.v(port7)
let S_8_6   = 2 * {$run1}.v(port8)
let S_8_7   = 2 * {$run2}.v(port8)
let S_8_8   = 2 * {$run3}.v(port8) - 1
let S_8_9   = 2 * {$run4}.v(port8)
let S_8_10  = 2 * {$run5}.v(port8)
let S_9_6   = 2 * {$run1}.v(port9)
let S_9_7   = 2 * {$run2}.v(port9)
let S_9_8   = 2 * {$run3}.v(port9)
let S_9_9   = 2 * {$run4}.v(port9) - 1
let S_9_10  = 2 * {$run5}.v(port9)
let S_10_6  = 2 * {$run1}.v(port10)
let S_10_7  = 2 * {$run2}.v(port10)
let S_10_8  = 2 * {$run3}.v(port10)
let S_10_9  = 2 * {$run4}.v(port10)
let S_10_10 = 2 * {$run5}.v(port10) - 1
wrdata passive.txt S_6_6 S_6_7 S_6_8 S_6_9 S_6_10 S_7_6 S_7_7 S_7_8 S_7_9 S_7_10 S_8_6 S_8_7 S_8_8 S_8_9 S_8_10 S_9_6 S_9_7 S_9_8 S_9_9 S_9_10 S_10_6 S_10_7 S_10_8 S_10_9 S_10_10

let S_11_11 = ({$run1}.series_z - 50) / ({$run1}.series_z + 50)
wrdata series.txt S_11_11

* ----------------------------------------------------------------------------
* Area sensitivity, both halves 10 percent larger at the same bias
* ----------------------------------------------------------------------------

alter @q.xcell.xq1.qnpn13g2[area] = 1.1
alter @q.xcell.xq2.qnpn13g2[area] = 1.1
op
alter vdrive10 acmag = 0
alter vdrive1 acmag = 1
ac lin 21 130e9 150e9
set run6 = $curplot
alter vdrive1 acmag = 0
alter vdrive2 acmag = 1
ac lin 21 130e9 150e9
set run7 = $curplot
let S_1_1 = 2 * {$run6}.v(port1) - 1
let S_1_2 = 2 * {$run7}.v(port1)
let S_2_1 = 2 * {$run6}.v(port2)
let S_2_2 = 2 * {$run7}.v(port2) - 1
wrdata cell_area.txt S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
