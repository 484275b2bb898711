v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
match_out.sch
Output L-section, CE collector to rf_out
----------------------------------------------------------------} -400 -400 0 0 0.3 0.3 {}
T {ports} -400 -230 0 0 0.25 0.25 {}
C {iopin.sym} -380 -200 0 0 {name=p1 lab=a}
C {iopin.sym} -380 -180 0 0 {name=p2 lab=b}
C {iopin.sym} -380 -160 0 0 {name=p3 lab=feed}
C {iopin.sym} -380 -140 0 0 {name=p4 lab=gnd}

T {shunt L at a, series C, sized with the other four sections and the cells'
L_p and L_s for the lowest S21 from 130 to 150 GHz
over the corners (design notes, section 4.14)} 0 -120 0 0 0.25 0.25 {}
C {ind_q15.sym} 0 0 0 0 {name=L1 l=62p spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=feed}
T {62 pH, also the collector feed from the CE vcf.
The search gave 58.4 pH. 62 pH lowers the CE
collector peak at 130 GHz and gains 0.02 dB at
tt_hot for 0.03 dB at slow_hot} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=C1 model=cap_cmim w=23.69e-6 l=23.69e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l3 lab=a}
C {lab_pin.sym} 240 30 0 0 {name=l4 lab=b}
T {0.85 pF DC block, 1.3 ohm at 140 GHz.
Kept small, so that the CE collector's
slow settling after a start couples
little into the load} 260 -10 0 0 0.2 0.2 {}
