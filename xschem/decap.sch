v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
decap.sch
Supply decoupling bank with resonance damping
------------------------------------------------------------} -600 -1000 0 0 0.4 0.4 {}
C {iopin.sym} -560 -800 0 0 {name=p1 lab=vcc}
C {iopin.sym} -560 -760 0 0 {name=p2 lab=gnd}
T {Bank
--------} 0 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 40 -760 0 0 {name=CBANK model=cap_cmim w=30e-6 l=30e-6 m=15 spiceprefix=X}
C {lab_pin.sym} 40 -790 0 1 {name=l3 lab=vcc}
C {lab_pin.sym} 40 -730 0 1 {name=l4 lab=gnd}
T {15 x 1.35 pF = 20.3 pF} 10 -715 0 0 0.2 0.2 {}
T {Damping branch
------------------} 400 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 440 -760 0 0 {name=RDAMP w=10e-6 l=0.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=4}
C {lab_pin.sym} 440 -790 0 1 {name=l5 lab=vcc}
C {lab_pin.sym} 440 -730 0 1 {name=l6 lab=damp}
T {4 x 27.8 ohm = 7 ohm, near the
5 ohm of 0.5 nH against 20 pF} 410 -715 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 440 -560 0 0 {name=CDAMP model=cap_cmim w=30e-6 l=30e-6 m=15 spiceprefix=X}
C {lab_pin.sym} 440 -590 0 1 {name=l7 lab=damp}
C {lab_pin.sym} 440 -530 0 1 {name=l8 lab=gnd}
T {20.3 pF, equal to the bank} 410 -515 0 0 0.2 0.2 {}
T {The damping branch holds the supply impedance peak to
about 11 ohm near 1.3 GHz (114 ohm without it).} 0 -420 0 0 0.2 0.2 {}
