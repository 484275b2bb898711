* ----------------------------------------------------------------------------
* stage_140.sp
* Noise and drive of the embedded stages at 140 GHz for the model
* ----------------------------------------------------------------------------
.include benches/testbed.inc
.include spice/embedding.spice

* supply feed, bias and trim pins
vsupply vsupply 0 {vdd}
xfeed   vsupply vcc supply_feed
xtrim   trim0 trim1 trim_default
xbias   vcc 0 trim0 trim1 vb_rf vb_ce bias_gen
xdecap  vcc 0 decap
.nodeset v(xbias.core)=0.78 v(xbias.gate)=0.5

* ----------------------------------------------------------------------------
* Core with the embedding of the amplifier
* ----------------------------------------------------------------------------

xcore c1 b1 p1 e1 vb_rf vcf1 c2 b2 p2 e2 vb_rf vcf2 c3 b3 p3 e3 vb3_open vcf3
+     bce cce pce ece vb_ce vcfce vcc 0 core
xm3o   base3 m3o_out vb_rf 0 match_3o
lbase3 base3 b3 1u
xt3o   m3o_out term50

lfeed1  vcf1  c1  1u
lfeed2  vcf2  c2  1u
lfeed3  vcf3  c3  1u
lfeedce vcfce cce 1u

xlp1  p1  b1  ind_q15 l={lp_rfba}
xlp2  p2  b2  ind_q15 l={lp_rfba}
xlp3  p3  b3  ind_q15 l={lp_rfba}
xlpce pce bce ind_q15 l={lp_ce}
llead1  e1  e1l {lead_rfba}
llead2  e2  e2l {lead_rfba}
llead3  e3  e3l {lead_rfba}
lleadce ece 0   {lead_ce}
xls1  e1l 0 ind_q15 l={ls_rfba}
xls2  e2l 0 ind_q15 l={ls_rfba}
xls3  e3l 0 ind_q15 l={ls_rfba}

* ----------------------------------------------------------------------------
* Source and load of each stage, as the chain presents them at 140 GHz
* ----------------------------------------------------------------------------

* The model writes the series R, L and C of every source and load. Each C
* also blocks the DC of the stage node. The resistors are noiseless, so the
* noise analyses see the stages alone.
vsrc_cell1 src_cell1 0 dc 0 ac 1 sin(0 0 140e9)
rsrc_cell1 src_cell1 srcl_cell1 {rs_cell1} noisy=0
lsrc_cell1 srcl_cell1 srcc_cell1 {ls_cell1}
csrc_cell1 srcc_cell1 c1 {cs_cell1}
cld_cell1  b1 ldl_cell1 {cl_cell1}
lld_cell1  ldl_cell1 load_cell1 {ll_cell1}
rld_cell1  load_cell1 0 {rl_cell1} noisy=0

vsrc_cell2 src_cell2 0 dc 0 ac 1 sin(0 0 140e9)
rsrc_cell2 src_cell2 srcl_cell2 {rs_cell2} noisy=0
lsrc_cell2 srcl_cell2 srcc_cell2 {ls_cell2}
csrc_cell2 srcc_cell2 c2 {cs_cell2}
cld_cell2  b2 ldl_cell2 {cl_cell2}
lld_cell2  ldl_cell2 load_cell2 {ll_cell2}
rld_cell2  load_cell2 0 {rl_cell2} noisy=0

vsrc_cell3 src_cell3 0 dc 0 ac 1 sin(0 0 140e9)
rsrc_cell3 src_cell3 srcl_cell3 {rs_cell3} noisy=0
lsrc_cell3 srcl_cell3 srcc_cell3 {ls_cell3}
csrc_cell3 srcc_cell3 c3 {cs_cell3}
cld_cell3  b3 ldl_cell3 {cl_cell3}
lld_cell3  ldl_cell3 load_cell3 {ll_cell3}
rld_cell3  load_cell3 0 {rl_cell3} noisy=0

vsrc_ce src_ce 0 dc 0 ac 1 sin(0 0 140e9)
rsrc_ce src_ce srcl_ce {rs_ce} noisy=0
lsrc_ce srcl_ce srcc_ce {ls_ce}
csrc_ce srcc_ce bce {cs_ce}
cld_ce  cce ldl_ce {cl_ce}
lld_ce  ldl_ce load_ce {ll_ce}
rld_ce  load_ce 0 {rl_ce} noisy=0

* Every transient starts from its own operating point. Its direct Newton
* solution at slow_hot left the bias generator's HBTs where the first
* trapezoidal step failed, so the operating point always takes gmin stepping.
* Even so, the first step at slow_hot failed in some orderings of the
* extracted core's elements, which Magic's extraction does not keep from
* one build to the next. A gmin of 1e-15 in place of the default 1e-12
* started it in every ordering tried.
.option method=trap noopiter itl4=200 gmin=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* KLU gives wrong .noise results here, so the sparse solver is forced.
option sparse
op
let vb_rf = v(vb_rf)
if vb_rf < 0.7
  echo "error: RFBA base bias is down, vb_rf = $&vb_rf"
  quit 1
end

* input-referred noise of each stage, V per root Hz at 140 GHz
foreach stage cell1 cell2 cell3 ce
  noise v(load_$stage) vsrc_$stage lin 3 139e9 141e9
  setplot previous
  let inoise_v = inoise_spectrum[1]
  echo "inoise_$stage = $&inoise_v"
  setplot const
end

* drive at 3 dB steps of source amplitude, one stage at a time
foreach stage cell3 ce
  foreach level 1 2 3 4 5 6 7 8 9 10 11 12 13
    let amplitude = 0.02 * sqrt(2) ^ ($level - 1)
    alter @vsrc_{$stage}[sin] = [ 0 $&amplitude 140e9 0 0 0 ]
    tran 0.2p 150p 0 0.2p
    wrdata drive_{$stage}_{$level}.txt v(load_$stage) v(src_$stage)
  end
  alter @vsrc_{$stage}[sin] = [ 0 0 140e9 0 0 0 ]
end
.endc
