* ----------------------------------------------------------------------------
* ind_q15.spice
* Lumped inductor with a Q of 15 at 140 GHz
* ----------------------------------------------------------------------------

* Both losses are fixed at 140 GHz: the shunt resistor sets the Q there and the
* series resistor gives the DC drop that the bias replicas copy.
.subckt ind_q15 p n l=30p
.param w0 = {2 * 3.14159265358979 * 140e9}
rseries p m   {w0 * l / 150}
lcore   m n   {l}
rshunt  m n   {16.7 * w0 * l}
.ends ind_q15
