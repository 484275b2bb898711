* ----------------------------------------------------------------------------
* koulane.spice
* Koulane D-band gain block, top level
* ----------------------------------------------------------------------------

.include spice/embedding.spice

.subckt koulane rf_in rf_out vcc gnd trim0 trim1

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------

* Cell 3 takes its base bias through match_3o, whose shunt inductor would
* otherwise short its R_B. Its own vb pin is left on a node of its own so
* that no second path halves the base resistance that the replica copies.
xcore
+ c1  b1  p1  e1  vb_rf  vcf1
+ c2  b2  p2  e2  vb_rf  vcf2
+ c3  b3  p3  e3  vb3_open vcf3
+ bce cce pce ece vb_ce  vcfce
+ vcc gnd core

* ----------------------------------------------------------------------------
* Embedding inductors
* ----------------------------------------------------------------------------

* parallel branch, p to b
xlp1  p1  b1  ind_q15 l={lp_rfba}
xlp2  p2  b2  ind_q15 l={lp_rfba}
xlp3  p3  b3  ind_q15 l={lp_rfba}
xlpce pce bce ind_q15 l={lp_ce}

* series branch, emitter to ground
xls1  e1l gnd ind_q15 l={ls_rfba}
xls2  e2l gnd ind_q15 l={ls_rfba}
xls3  e3l gnd ind_q15 l={ls_rfba}

* Emitter leads, sized from the drawn core. They stay outside it, because its
* extraction is capacitance only and keeps no lead inductance.
* The CE emitter has no inductor of its own, since every pH there costs
* about 0.2 dB at 130 GHz, so its lead goes straight to ground.
llead1  e1  e1l  {lead_rfba}
llead2  e2  e2l  {lead_rfba}
llead3  e3  e3l  {lead_rfba}
lleadce ece gnd  {lead_ce}

* ----------------------------------------------------------------------------
* Matching networks and lines
* ----------------------------------------------------------------------------

xmin  rf_in  c1i   vcf1  gnd match_in
xl1c  c1i    c1    gnd   line len=20
xl1b  b1     b1o   gnd   line len=20
xm12  b1o    c2i   vcf2  gnd match_12
xl2c  c2i    c2    gnd   line len=20
xl2b  b2     b2o   gnd   line len=20
xm23  b2o    c3i   vcf3  gnd match_23
xl3c  c3i    c3    gnd   line len=20
xl3b  b3     b3o   gnd   line len=20
xm3o  b3o    bcei  vb_rf gnd match_3o
xlcb  bcei   bce   gnd   line len=20
xlcc  cce    cceo  gnd   line len=20
xmout cceo   rf_out vcfce gnd match_out

* ----------------------------------------------------------------------------
* Bias and supply
* ----------------------------------------------------------------------------

xbias vcc gnd trim0 trim1 vb_rf vb_ce bias_gen
xdecap vcc gnd decap
.ends koulane
