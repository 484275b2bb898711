v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
match_3o.sch
Interstage L-section, cell 3 base to CE base
----------------------------------------------------------------} -400 -400 0 0 0.3 0.3 {}
T {ports} -400 -230 0 0 0.25 0.25 {}
C {iopin.sym} -380 -200 0 0 {name=p1 lab=a}
C {iopin.sym} -380 -180 0 0 {name=p2 lab=b}
C {iopin.sym} -380 -160 0 0 {name=p3 lab=feed}
C {iopin.sym} -380 -140 0 0 {name=p4 lab=gnd}

T {shunt L at a, series C, sized with the other four sections and the cells'
L_p and L_s for the lowest S21 from 130 to 150 GHz
over the corners (design notes, section 4.14)} 0 -120 0 0 0.25 0.25 {}
C {ind_q15.sym} 0 0 0 0 {name=L1 l=658.2p spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=base3}
T {658 pH, tilts the gain toward
130 GHz with C1} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=C1 model=cap_cmim w=4.27e-6 l=4.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l3 lab=a}
C {lab_pin.sym} 240 30 0 0 {name=l4 lab=b}
T {28.0 fF, also the DC block between
the cell 3 and CE bases} 260 -10 0 0 0.2 0.2 {}

T {cell 3 base feed} 0 160 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R1 model=rppd w=1e-6 l=3.6e-6 m=1 b=0 body=gnd spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l5 lab=feed}
C {lab_pin.sym} 0 290 0 0 {name=l6 lab=base3}
T {1 kohm, equal to R_B, so that cell 3 sees the
drop that the shared replica copies} 20 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 260 0 0 {name=R2 model=rppd w=20e-6 l=0.5e-6 m=1 b=0 body=gnd spiceprefix=X}
C {lab_pin.sym} 240 230 0 0 {name=l7 lab=base3}
C {lab_pin.sym} 240 290 0 0 {name=l9 lab=damp}
T {10 ohm, damps the shunt inductor's
ring with C2 near 11 GHz} 260 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 260 0 0 {name=C2 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 230 0 0 {name=l10 lab=damp}
C {lab_pin.sym} 480 290 0 0 {name=l8 lab=gnd}
T {0.34 pF, RF ground of the shunt inductor} 500 250 0 0 0.2 0.2 {}
