* ----------------------------------------------------------------------------
* embedding.spice
* Outside embedding values of the amplifier stages
* ----------------------------------------------------------------------------

* The amplifier and the stage testbenches both take these, so that a stage's
* stability figures always hold for the stages of the amplifier.

* ----------------------------------------------------------------------------
* RFBA cells
* ----------------------------------------------------------------------------

* Both inductors are ind_q15, so L_s carries w0 L / 150 of DC resistance
* (0.182 ohm at 31 pH), which the RFBA bias replica copies four times.
* L_p and L_s were sized with C_ce of rfba_cell for the most MAG at 130 GHz
* at slow_hot that keeps K at 1.05 or more from 100 to 150 GHz at every
* corner, with the cell held at 5.1 to 6.9 mA and 0.85 to 1.05 V.
.param lp_rfba   = 36p
.param ls_rfba   = 31p

* ----------------------------------------------------------------------------
* CE stage
* ----------------------------------------------------------------------------

* boosting inductor, p to b
.param lp_ce     = 148p

* ----------------------------------------------------------------------------
* Emitter leads
* ----------------------------------------------------------------------------

* Estimated. They stay after the core is drawn and are then sized from the
* drawn lengths, because the extraction keeps no inductance.
.param lead_rfba = 5p
.param lead_ce   = 5p
