v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
rfba_cell.sch
Reversed feedback amplifier cell, collector in, base out
----------------------------------------------------------------} -400 -400 0 0 0.3 0.3 {}
T {ports} -400 -230 0 0 0.25 0.25 {}
C {iopin.sym} -380 -200 0 0 {name=p1 lab=c}
C {iopin.sym} -380 -180 0 0 {name=p2 lab=b}
C {iopin.sym} -380 -160 0 0 {name=p3 lab=p}
C {iopin.sym} -380 -140 0 0 {name=p4 lab=e}
C {iopin.sym} -380 -120 0 0 {name=p5 lab=vb}
C {iopin.sym} -380 -100 0 0 {name=p6 lab=vcc}
C {iopin.sym} -380 -80 0 0 {name=p7 lab=vcf}
C {iopin.sym} -380 -60 0 0 {name=p8 lab=gnd}

T {reversed HBT pair} 0 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=c}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=b}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=e}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 160 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 180 -30 0 1 {name=l5 lab=c}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=b}
C {lab_pin.sym} 180 30 0 1 {name=l7 lab=e}
C {lab_pin.sym} 180 0 0 1 {name=l8 lab=gnd}
T {two Nx=2 halves, 6 mA in all, so that
each half draws its own area mismatch} 0 60 0 0 0.2 0.2 {}

T {embedding} 320 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=C1 model=cap_cmim w=14.09e-6 l=14.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=c}
C {lab_pin.sym} 320 30 0 0 {name=l10 lab=p}
T {C_p 300 fF, DC block of the
parallel branch, resonates with L_p
near 48 GHz, no larger so that
R_B C_p stays short at start-up} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=C2 model=cap_cmim w=3.125e-6 l=3.125e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l11 lab=c}
C {lab_pin.sym} 520 30 0 0 {name=l12 lab=e}
T {C_ce 15 fF, pre-embedding, sized with
L_p and L_s for K of 1.05 or more from
100 to 150 GHz and a Gma peak just
above the band at every corner} 540 -10 0 0 0.2 0.2 {}

T {bias and feed} 0 160 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R1 model=rppd w=1e-6 l=3.6e-6 m=1 b=0 body=gnd spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l13 lab=vb}
C {lab_pin.sym} 0 290 0 0 {name=l14 lab=b}
T {R_B 1 kohm, same w and l as the
replica resistors so that they track} 20 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 260 0 0 {name=R2 model=rppd w=12e-6 l=1.81e-6 m=1 b=0 body=gnd spiceprefix=X}
C {lab_pin.sym} 260 230 0 0 {name=l15 lab=vcc}
C {lab_pin.sym} 260 290 0 0 {name=l16 lab=vcf}
T {R_C 45 ohm drops 0.27 V at 6 mA. It is as short
as keeps the cell 3 collector 10 mV under the peak
row at fast_cold with 0 dBm in at 150 GHz (1.489 V,
swing_150 bench), and the replica then runs the
cells at slow_hot down to Vce 0.855 V (bias bench).
The bias current goes as 1 / R of rppd, so the
drop tracks the process. 12 um carries 7 mA.} 280 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 260 0 0 {name=C3 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 230 0 0 {name=l17 lab=vb}
C {lab_pin.sym} 520 290 0 0 {name=l18 lab=gnd}
T {vb decoupling, 0.34 pF} 540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 260 0 0 {name=C4 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 230 0 0 {name=l19 lab=vcf}
C {lab_pin.sym} 720 290 0 0 {name=l20 lab=gnd}
T {vcf decoupling, 0.94 pF,
RF ground of the input shunt inductor} 740 250 0 0 0.2 0.2 {}
