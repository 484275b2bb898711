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
* (0.22 ohm at 36.9 pH), which the half-cell bias replica copies at twice
* the value. L_p and L_s are sized together with the five networks for the
* lowest S21 from 130 to 150 GHz over the corners (design notes, section
* 4.14). L_s is held under 37 pH, because a larger one gives more band
* gain but lifts the cell collectors at fast_cold and 150 GHz over the
* 1.5 V peak row.
.param lp_rfba   = 37.5p
.param ls_rfba   = 36.9p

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
