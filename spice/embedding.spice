* ----------------------------------------------------------------------------
* embedding.spice
* Outside embedding values of the amplifier stages
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* CE stage
* ----------------------------------------------------------------------------

* boosting inductor, p to b
.param lp_ce   = 148p

* Emitter lead, estimated. It stays after the core is drawn and is then sized
* from the drawn length, because the extraction keeps no inductance.
.param lead_ce = 5p
