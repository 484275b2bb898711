v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
ce_stage.sch
Common-emitter output stage with gain boosting
------------------------------------------------------------------------} -500 -1100 0 0 0.4 0.4 {}
C {devices/iopin.sym} -500 -900 0 0 {name=p1 lab=b}
C {devices/iopin.sym} -500 -870 0 0 {name=p2 lab=c}
C {devices/iopin.sym} -500 -840 0 0 {name=p3 lab=p}
C {devices/iopin.sym} -500 -810 0 0 {name=p4 lab=e}
C {devices/iopin.sym} -500 -780 0 0 {name=p5 lab=vb}
C {devices/iopin.sym} -500 -750 0 0 {name=p6 lab=vcc}
C {devices/iopin.sym} -500 -720 0 0 {name=p7 lab=vcf}
C {devices/iopin.sym} -500 -690 0 0 {name=p8 lab=gnd}
T {Ports in netlist order. L_p (p to b), L_e (e to ground)
and the collector feed inductor are placed outside the cell.} -500 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -800 0 0 {name=RB
w=1e-6
l=4.18e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 200 -830 0 0 {name=l1 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 200 -770 0 0 {name=l2 sig_type=std_logic lab=b}
T {R_B (1.14 kohm) feeds the base from vb. With R_S it
makes the 1.43 kohm that the CE replica copies 8 times,
so R_B and R_S share one 5 um length at 1 um width.} 160 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 650 -800 0 0 {name=RS
w=1e-6
l=0.82e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 650 -830 0 0 {name=l3 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 650 -770 0 0 {name=l4 sig_type=std_logic lab=bi}
C {sg13g2_pr/cap_cmim.sym} 1100 -800 0 0 {name=CS
model=cap_cmim
w=13.1e-6
l=13.1e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1100 -830 0 0 {name=l5 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1100 -770 0 0 {name=l6 sig_type=std_logic lab=bi}
T {R_S (281 ohm) across C_S (260 fF) puts a small loss and
-j4.7 ohm in series with the base at 130 GHz. Without them K
falls to 0.95 at 121 GHz at fast_cold (schematic, stage at
10 mA and 0.76 V).} 610 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -500 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=4}
C {devices/lab_pin.sym} 220 -530 0 0 {name=l7 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l8 sig_type=std_logic lab=bi}
C {devices/lab_pin.sym} 220 -470 0 0 {name=l9 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 220 -500 0 0 {name=l10 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 650 -500 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=4}
C {devices/lab_pin.sym} 670 -530 0 0 {name=l11 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 630 -500 0 0 {name=l12 sig_type=std_logic lab=bi}
C {devices/lab_pin.sym} 670 -470 0 0 {name=l13 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 670 -500 0 0 {name=l14 sig_type=std_logic lab=gnd}
T {Q1 and Q2 give nx = 8 as two Nx = 4 instances, so that each
draws its own mismatch. Sized for 10 mA at Vce 0.76 V at slow_hot.} 160 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -500 0 0 {name=CP
model=cap_cmim
w=2.51e-6
l=2.51e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1100 -530 0 0 {name=l15 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1100 -470 0 0 {name=l16 sig_type=std_logic lab=p}
T {C_P (9.9 fF) is the DC block of the boosting branch. With
the outside L_p of 148 pH and the R_D, C_D pair across it, the
branch from c to b is about 66 - j15 ohm at 105 GHz and
52 + j21 ohm at 130 GHz (nominal values). It pulls MAG down
near 105 GHz and turns inductive in band, so MAG peaks at
125 GHz and falls to 150 GHz (schematic, stage at 10 mA and
0.76 V, slow_hot).} 1060 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1550 -500 0 0 {name=RD
w=2e-6
l=1.2e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1550 -530 0 0 {name=l17 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 1550 -470 0 0 {name=l18 sig_type=std_logic lab=dmp}
C {sg13g2_pr/cap_cmim.sym} 2000 -500 0 0 {name=CD
model=cap_cmim
w=6.03e-6
l=6.03e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2000 -530 0 0 {name=l19 sig_type=std_logic lab=dmp}
C {devices/lab_pin.sym} 2000 -470 0 0 {name=l20 sig_type=std_logic lab=p}
T {R_D (190 ohm) in series with C_D (55 fF), across C_P, is the
resistive part of the feedback. At 266 ohm (l = 1.79 um) K fell to
0.91 at 114 GHz at fast_cold_slow_rc (ce bench, extracted core), so
R_D was shortened to 1.2 um. Without C_D, K falls to 0.11 at
137 GHz at fast_cold (schematic, stage at 10 mA and 0.76 V).
C_D is kept small because through R_B and R_S it forms a Miller
integrator that slows start-up (1.43 kohm C_D (1 + gm R_C),
about 1.6 ns at 10 mA). The stage alone drops under K = 1 below
25 GHz (ce bench, schematic, every corner), where the amplifier's
shunt inductors short its ports.} 1510 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=RC
w=24e-6
l=3.45e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l21 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l22 sig_type=std_logic lab=vcf}
T {R_C of 40.3 ohm drops about 0.4 V at 10 mA. The bias current goes as
1 / R of rppd, so the drop tracks the process. Under full drive the stage
clips, and its collector peaks about 0.64 V over its DC, so R_C holds the
DC at 0.83 V at fast_cold and 1.26 V. Each 0.04 um of length lowers the
130 GHz peak there by about 5 mV and the band gain at tt_hot by 0.012 dB.
That leaves 0.73 V at slow_hot. The 24 um width carries 11.5 mA at 0.5 mA per um.} 160 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 650 -200 0 0 {name=CVF
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 650 -230 0 0 {name=l23 sig_type=std_logic lab=vcf}
C {devices/lab_pin.sym} 650 -170 0 0 {name=l24 sig_type=std_logic lab=gnd}
T {C_VF (2 pF) is the AC ground of the output
network's shunt inductor, 0.6 ohm at 130 GHz.} 610 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -200 0 0 {name=CVB
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1100 -230 0 0 {name=l25 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1100 -170 0 0 {name=l26 sig_type=std_logic lab=gnd}
T {C_VB (0.6 pF) holds vb at AC
ground behind R_B.} 1060 -140 0 0 0.2 0.2 {}
