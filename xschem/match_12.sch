v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
match_12.sch
Interstage L-section, cell 1 base to cell 2 collector
----------------------------------------------------------------} -400 -400 0 0 0.3 0.3 {}
T {ports} -400 -230 0 0 0.25 0.25 {}
C {iopin.sym} -380 -200 0 0 {name=p1 lab=a}
C {iopin.sym} -380 -180 0 0 {name=p2 lab=b}
C {iopin.sym} -380 -160 0 0 {name=p3 lab=feed}
C {iopin.sym} -380 -140 0 0 {name=p4 lab=gnd}

T {series L, shunt C at b, sized with the other four sections and the cells'
L_p and L_s for the lowest S21 from 130 to 150 GHz
over the corners (design notes, section 4.14)} 0 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=6.84e-6 l=6.84e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=m}
T {71 fF DC block, part of the series
branch. Kept small, because through
the cell's R_B and its Miller gain it
sets a start-up time constant} 20 -10 0 0 0.2 0.2 {}
C {ind_q15.sym} 240 0 0 0 {name=L1 l=3.9p spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l3 lab=m}
C {lab_pin.sym} 240 30 0 0 {name=l4 lab=b}
T {3.9 pH, a short strap: cell 1's
base already sits close to the
source that cell 2 wants} 300 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C2 model=cap_cmim w=2.66e-6 l=2.66e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l5 lab=b}
C {lab_pin.sym} 480 30 0 0 {name=l6 lab=gnd}
T {11.0 fF, capacitive at 170 to
250 GHz, where a cell regenerates
into an inductive load} 500 -10 0 0 0.2 0.2 {}

T {collector feed} 0 160 0 0 0.25 0.25 {}
C {ind_q15.sym} 0 260 0 0 {name=L2 l=400p spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l7 lab=b}
C {lab_pin.sym} 0 290 0 0 {name=l8 lab=feed}
T {400 pH choke from vcf2, 350 ohm
at 140 GHz and a near short below 20 GHz,
where a reversed cell has K under 1} 60 250 0 0 0.2 0.2 {}
