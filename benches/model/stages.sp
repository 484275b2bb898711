* ----------------------------------------------------------------------------
* stages.sp
* Four-port S-parameters of the amplifier stages for the model
* ----------------------------------------------------------------------------
.include benches/testbed.inc

* supply feed, bias and trim pins
vsupply vsupply 0 {vdd}
xfeed   vsupply vcc supply_feed
xtrim   trim0 trim1 trim_default
xbias   vcc 0 trim0 trim1 vb_rf vb_ce bias_gen
xdecap  vcc 0 decap

* The bias core is pinned near its running state, so that the operating
* point cannot settle at zero current. The stage currents are checked below.
.nodeset v(xbias.core)=0.78 v(xbias.gate)=0.5

* The direct Newton operating point failed for some of the kit's
* statistical process draws, and its fallbacks then ran for minutes, so the
* operating point is taken by gmin stepping alone.
.option noopiter

* ----------------------------------------------------------------------------
* Core, every stage biased as in the amplifier
* ----------------------------------------------------------------------------

* Cell 3 takes its base bias through match_3o, whose shunt inductor reaches
* the base here through a bench choke. Its far side is terminated.
xcore c1 b1 p1 e1 vb_rf vcf1 c2 b2 p2 e2 vb_rf vcf2 c3 b3 p3 e3 vb3_open vcf3
+     bce cce pce ece vb_ce vcfce vcc 0 core
xm3o   base3 m3o_out vb_rf 0 match_3o
lbase3 base3 b3 1u
xt3o   m3o_out term50

* Bench tees. Each 1 uH choke is above 0.8 Mohm in the band, and only sets
* the DC of its node as the amplifier does: collectors from their vcf, the
* p nodes from their bases, the emitters to ground through a sense source.
lfeed1  vcf1  c1  1u
lfeed2  vcf2  c2  1u
lfeed3  vcf3  c3  1u
lfeedce vcfce cce 1u
lpdc1   b1  p1  1u
lpdc2   b2  p2  1u
lpdc3   b3  p3  1u
lpdcce  bce pce 1u
lemit1  e1  se1  1u
lemit2  e2  se2  1u
lemit3  e3  se3  1u
lemitce ece sece 1u
vsense1  se1  0 dc 0
vsense2  se2  0 dc 0
vsense3  se3  0 dc 0
vsensece sece 0 dc 0

* ----------------------------------------------------------------------------
* Ports, 50 ohm, each through a 1 nF block
* ----------------------------------------------------------------------------

* Ports 1 to 4 are cell 1's c, b, p and e, 5 to 8 cell 2's, 9 to 12 cell
* 3's, and 13 to 16 the CE stage's b, c, p and e. The model removes the
* blocks' series reactance.
vdrive1  s1  0 dc 0 ac 0
vdrive2  s2  0 dc 0 ac 0
vdrive3  s3  0 dc 0 ac 0
vdrive4  s4  0 dc 0 ac 0
vdrive5  s5  0 dc 0 ac 0
vdrive6  s6  0 dc 0 ac 0
vdrive7  s7  0 dc 0 ac 0
vdrive8  s8  0 dc 0 ac 0
vdrive9  s9  0 dc 0 ac 0
vdrive10 s10 0 dc 0 ac 0
vdrive11 s11 0 dc 0 ac 0
vdrive12 s12 0 dc 0 ac 0
vdrive13 s13 0 dc 0 ac 0
vdrive14 s14 0 dc 0 ac 0
vdrive15 s15 0 dc 0 ac 0
vdrive16 s16 0 dc 0 ac 0

rport1  s1  port1  50
rport2  s2  port2  50
rport3  s3  port3  50
rport4  s4  port4  50
rport5  s5  port5  50
rport6  s6  port6  50
rport7  s7  port7  50
rport8  s8  port8  50
rport9  s9  port9  50
rport10 s10 port10 50
rport11 s11 port11 50
rport12 s12 port12 50
rport13 s13 port13 50
rport14 s14 port14 50
rport15 s15 port15 50
rport16 s16 port16 50

cblk1  port1  c1  1n
cblk2  port2  b1  1n
cblk3  port3  p1  1n
cblk4  port4  e1  1n
cblk5  port5  c2  1n
cblk6  port6  b2  1n
cblk7  port7  p2  1n
cblk8  port8  e2  1n
cblk9  port9  c3  1n
cblk10 port10 b3  1n
cblk11 port11 p3  1n
cblk12 port12 e3  1n
cblk13 port13 bce 1n
cblk14 port14 cce 1n
cblk15 port15 pce 1n
cblk16 port16 ece 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* stage currents
* A dead bias core leaves the stages off and the model meaningless, so the
* run stops when any stage is outside half to twice its current.
let ie1_ma  = 1000 * i(vsense1)
let ie2_ma  = 1000 * i(vsense2)
let ie3_ma  = 1000 * i(vsense3)
let iece_ma = 1000 * i(vsensece)
echo "ie_cell1_ma = $&ie1_ma"
echo "ie_cell2_ma = $&ie2_ma"
echo "ie_cell3_ma = $&ie3_ma"
echo "ie_ce_ma = $&iece_ma"
if (ie1_ma < 3) | (ie1_ma > 12) | (ie2_ma < 3) | (ie2_ma > 12) | (ie3_ma < 3) | (ie3_ma > 12)
  echo "error: an RFBA cell is outside 3 to 12 mA"
  quit 1
end
if (iece_ma < 5) | (iece_ma > 20)
  echo "error: the CE stage is outside 5 to 20 mA"
  quit 1
end

* one ac run per port, every port voltage written
foreach port 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  alter vdrive$port acmag = 1
  ac lin 300 1e9 300e9
  wrdata stages_run{$port}.txt v(port1) v(port2) v(port3) v(port4) v(port5) v(port6) v(port7) v(port8) v(port9) v(port10) v(port11) v(port12) v(port13) v(port14) v(port15) v(port16)
  alter vdrive$port acmag = 0
end
.endc
