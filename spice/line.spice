* ----------------------------------------------------------------------------
* line.spice
* Lumped 50 ohm interconnect with a Q of 15 at 140 GHz
* ----------------------------------------------------------------------------

* Four pi-sections per line keep each section under a tenth of a wavelength
* at 300 GHz for lines up to 120 um.
.subckt line p n gnd len=50
.param lseg = {0.4e-12 * len / 4}
.param cseg = {0.16e-15 * len / 4}
.param rseg = {2 * 3.14159265358979 * 140e9 * lseg / 15}

* section 1
c0  p  gnd {cseg / 2}
r1  p  m1  {rseg}
l1  m1 n1  {lseg}
c1  n1 gnd {cseg}

* section 2
r2  n1 m2  {rseg}
l2  m2 n2  {lseg}
c2  n2 gnd {cseg}

* section 3
r3  n2 m3  {rseg}
l3  m3 n3  {lseg}
c3  n3 gnd {cseg}

* section 4
r4  n3 m4  {rseg}
l4  m4 n   {lseg}
c4  n  gnd {cseg / 2}
.ends line
