* ----------------------------------------------------------------------------
* testbed.inc
* Supply feed, trim ties and port terminations
* ----------------------------------------------------------------------------

* supply feed through the bond wire
.subckt supply_feed source vcc
rsupply source feed 0.2
lsupply feed   vcc  0.5n
.ends supply_feed

* trim pins at default, low
.subckt trim_default trim0 trim1
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
.ends trim_default

* 50 ohm port termination
.subckt term50 node
rterm node 0 50
.ends term50
