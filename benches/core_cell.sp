* ----------------------------------------------------------------------------
* core_cell.sp
* RFBA cell 1 of the drawn core, S-parameters
* ----------------------------------------------------------------------------
.include benches/testbed.inc
.include spice/embedding.spice

* supply feed
vsupply vsupply 0 {vdd}
xfeed   vsupply vcc supply_feed

xcore c1 b1 p1 e1 vb1 vcf1 c2 b2 p2 e2 vb2 vcf2 c3 b3 p3 e3 vb3 vcf3
+     bce cce pce ece vbce vcfce vcc 0 core

* ----------------------------------------------------------------------------
* Base bias of cell 1
* ----------------------------------------------------------------------------

* A quarter-area replica carries four copies of R_B in its diode connection
* and four times the DC resistance of L_s in its emitter, so 1.5 mA into it
* sets 6 mA in the cell with the same base and emitter drops.
.param ls_dc = {2 * 3.14159265358979 * 140e9 * ls_rfba / 150}
ibias   0     vb1   dc 1.5m
xqrep   vb1   qb    qe   0 npn13G2 Nx=1
xrrep1  vb1   rr1   0    rppd w=1e-6 l=3.6e-6 m=1 b=0
xrrep2  rr1   rr2   0    rppd w=1e-6 l=3.6e-6 m=1 b=0
xrrep3  rr2   rr3   0    rppd w=1e-6 l=3.6e-6 m=1 b=0
xrrep4  rr3   qb    0    rppd w=1e-6 l=3.6e-6 m=1 b=0
rrep_e  qe    0     {4 * ls_dc}

* ----------------------------------------------------------------------------
* Cell 1, collector in, base out
* ----------------------------------------------------------------------------

* Its own L_p, L_s, emitter lead and the 20 um lines of the amplifier, as
* in the cell testbench, with the collector fed from vcf1 through an ideal
* choke whose current is the collector current.
xlp     p1    b1    ind_q15 l={lp_rfba}
llead   e1    el    {lead_rfba}
xls     el    0     ind_q15 l={ls_rfba}
xlc     ci    c1    0 line len=20
xlb     b1    bo    0 line len=20
vsense  vcf1  feed  dc 0
lfeed   feed  ci    1u

vport1  port1 0     dc 0 ac 1 portnum 1 z0 50
cblk1   port1 ci    1n
vport2  port2 0     dc 0 ac 1 portnum 2 z0 50
cblk2   port2 bo    1n

* ----------------------------------------------------------------------------
* Cells 2, 3 and the CE stage, off and terminated
* ----------------------------------------------------------------------------

vbias_off vb_off 0 dc 0
rvb2    vb2   vb_off 0
rvb3    vb3   vb_off 0
rvbce   vbce  vb_off 0
xt2c c2 term50
xt2b b2 term50
xt2p p2 term50
xt2e e2 term50
xt3c c3 term50
xt3b b3 term50
xt3p p3 term50
xt3e e3 term50
xtcb bce term50
xtcc cce term50
xtcp pce term50
xtce ece term50

.control
set num_threads=1
op

* operating point of cell 1
let ic_ma = 1000 * i(vsense)
let vce = v(c1) - v(e1)
let vbe = v(b1) - v(e1)
echo "cell_ic_ma = $&ic_ma"
echo "cell_vce_v = $&vce"
echo "cell_vbe_v = $&vbe"
if ic_ma < 3
  echo "error: cell 1 is not biased, ic = $&ic_ma mA"
  quit 1
end

sp lin 300 1e9 300e9
let Rbase = 50
wrs2p core_cell.s2p
.endc
.end
