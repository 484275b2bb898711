* ----------------------------------------------------------------------------
* core.spice
* Three RFBA cells and the CE stage in a row
* ----------------------------------------------------------------------------

* The three RFBA cells are identical instances with identical pin wiring, so
* their drawn parasitics will match.
.subckt core
+ c1 b1 p1 e1 vb1 vcf1
+ c2 b2 p2 e2 vb2 vcf2
+ c3 b3 p3 e3 vb3 vcf3
+ bce cce pce ece vbce vcfce
+ vcc gnd

xcell1 c1  b1  p1  e1  vb1  vcc vcf1  gnd rfba_cell
xcell2 c2  b2  p2  e2  vb2  vcc vcf2  gnd rfba_cell
xcell3 c3  b3  p3  e3  vb3  vcc vcf3  gnd rfba_cell
xce    bce cce pce ece vbce vcc vcfce gnd ce_stage
.ends core
