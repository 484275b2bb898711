* ----------------------------------------------------------------------------
* passives.sp
* Q of the lumped inductor and line at 140 GHz
* ----------------------------------------------------------------------------

* 30 pH inductor shorted at its far end and driven by a 1 A ac current, so
* the node voltage is its impedance
iinductor 0 ind dc 0 ac 1
xind ind 0 ind_q15 l=30p

* 100 um line between 50 ohm ports, its own characteristic impedance
vport1 near 0 dc 0 ac 1 portnum 1 z0 50
vport2 far  0 dc 0 ac 1 portnum 2 z0 50
xline near far 0 line len=100

.control
set num_threads=1
ac lin 1 140e9 140e9
let inductor_q = imag(v(ind)) / real(v(ind))
echo "inductor_q = $&inductor_q"

* Q of a matched line is beta over twice alpha.
sp lin 1 140e9 140e9
let phase_rad = -cph(S_2_1)
let loss_neper = -ln(mag(S_2_1))
let line_q = phase_rad / (2 * loss_neper)
echo "line_q = $&line_q"
.endc
.end
