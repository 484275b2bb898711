* ----------------------------------------------------------------------------
* ind_q15.spice
* Lumped inductor with a Q of 15 at 140 GHz
* ----------------------------------------------------------------------------

* Both losses are fixed at 140 GHz: the shunt resistor sets the Q there and the
* series resistor gives the DC drop that the bias replicas copy. The design
* takes q = 15, and the inductor-Q record sweeps it.
.subckt ind_q15 p n l=30p q=15
.param w0 = {2 * 3.14159265358979 * 140e9}
rseries p m   {w0 * l / (10 * q)}
lcore   m n   {l}
rshunt  m n   {16.7 / 15 * q * w0 * l}
.ends ind_q15
