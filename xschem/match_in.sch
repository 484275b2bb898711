v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
match_in.sch
Input L-section, rf_in to cell 1 collector
----------------------------------------------------------------} -400 -400 0 0 0.3 0.3 {}
T {ports} -400 -230 0 0 0.25 0.25 {}
C {iopin.sym} -380 -200 0 0 {name=p1 lab=a}
C {iopin.sym} -380 -180 0 0 {name=p2 lab=b}
C {iopin.sym} -380 -160 0 0 {name=p3 lab=feed}
C {iopin.sym} -380 -140 0 0 {name=p4 lab=gnd}

T {series C, shunt L at b} 0 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=3.30e-6 l=3.30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=b}
T {17 fF, also the DC block
of the input} 20 -10 0 0 0.2 0.2 {}
C {ind_q15.sym} 240 0 0 0 {name=L1 l=184p spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l3 lab=b}
C {lab_pin.sym} 240 30 0 0 {name=l4 lab=feed}
T {184 pH, also the collector
feed from vcf1} 300 -10 0 0 0.2 0.2 {}
