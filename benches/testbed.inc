* ----------------------------------------------------------------------------
* testbed.inc
* Supply feed, trim ties and port terminations
* ----------------------------------------------------------------------------

* supply feed through the bond wire
.subckt supply_feed source vcc
rsupply source feed 0.2
lsupply feed   vcc  0.5n
.ends supply_feed

* trim code, default 00
* trim_code is trim1 trim0 read as a number. signoff writes a run's own value
* after the deck, where it overrides this default, so only a run that sets it
* leaves code 0 and its plain ties to ground.
.param trim_code = 0

* trim pins
* A set bit ties its pin through the same 10 kohm to a source at the supply
* voltage, because this subcircuit has no vcc pin. The feed's few millivolts
* of drop do not matter at a MOS gate.
.subckt trim_default trim0 trim1
.if (trim_code == 0)
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
.else
rtrim0 trim0 tie0 10k
rtrim1 trim1 tie1 10k
vtie0  tie0  0    {vdd * (trim_code - 2 * floor(trim_code / 2))}
vtie1  tie1  0    {vdd * floor(trim_code / 2)}
.endif
.ends trim_default

* 50 ohm port termination
.subckt term50 node
rterm node 0 50
.ends term50
