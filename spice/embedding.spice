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
* (0.19 ohm at 33 pH), which the RFBA bias replica copies four times.
* L_p and L_s were sized with C_ce of rfba_cell for the most MAG at 130 GHz
* at slow_hot that keeps K at 1.05 or more from 100 to 150 GHz at every
* corner, with the cell held at 5.1 to 6.9 mA and 0.85 to 1.05 V. L_s and
* the drawn lead give 36 pH in all, as sized with the estimated 5 pH lead.
.param lp_rfba   = 36p
.param ls_rfba   = 33p

* ----------------------------------------------------------------------------
* CE stage
* ----------------------------------------------------------------------------

* Boosting inductor, p to b. 175 pH puts the drawn stage's MAG peak at 124
* to 128 GHz at every corner (extracted core, scratch two-port runs), where
* 148 pH had put it at 135 to 138 GHz.
.param lp_ce     = 175p

* ----------------------------------------------------------------------------
* Emitter leads
* ----------------------------------------------------------------------------

* The extraction keeps no inductance, so the leads from each HBT emitter to
* the core's e pin stay here, sized from the drawn core at about 0.45 pH per
* um of strip over ground: 6.9 um in each RFBA cell (the two HBTs' Metal2
* legs in parallel, then 4.6 um of Metal5) and 9.1 um in the CE stage.
.param lead_rfba = 3p
.param lead_ce   = 4p
