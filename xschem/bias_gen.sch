v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias_gen.sch
PTAT bias with start-up, trim and stage replicas
------------------------------------------------------------} -600 -1000 0 0 0.4 0.4 {}
C {iopin.sym} -560 -800 0 0 {name=p1 lab=vcc}
C {iopin.sym} -560 -760 0 0 {name=p2 lab=gnd}
C {iopin.sym} -560 -720 0 0 {name=p3 lab=trim0}
C {iopin.sym} -560 -680 0 0 {name=p4 lab=trim1}
C {iopin.sym} -560 -640 0 0 {name=p5 lab=vb_rf}
C {iopin.sym} -560 -600 0 0 {name=p6 lab=vb_ce}
T {PTAT core
-------------} 0 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -760 0 0 {name=MC1 l=0.5u w=5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.5p ad=1.5p ps=10.6u pd=10.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 60 -730 0 1 {name=l7 lab=core}
C {lab_pin.sym} 20 -760 0 0 {name=l8 lab=gate}
C {lab_pin.sym} 60 -790 0 1 {name=l9 lab=vcc}
C {lab_pin.sym} 60 -760 0 1 {name=l10 lab=vcc}
T {core mirror, four 1.25u fingers like
every copy, L = 0.5u for a fast loop} 10 -715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -760 0 0 {name=MC2 l=0.5u w=5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.5p ad=1.5p ps=10.6u pd=10.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 -730 0 1 {name=l11 lab=gate}
C {lab_pin.sym} 300 -760 0 0 {name=l12 lab=gate}
C {lab_pin.sym} 340 -790 0 1 {name=l13 lab=vcc}
C {lab_pin.sym} 340 -760 0 1 {name=l14 lab=vcc}
T {diode side of the core mirror} 290 -715 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 40 -580 0 0 {name=QU model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 60 -610 0 1 {name=l15 lab=core}
C {lab_pin.sym} 20 -580 0 0 {name=l16 lab=core}
C {lab_pin.sym} 60 -550 0 1 {name=l17 lab=gnd}
C {lab_pin.sym} 60 -580 0 1 {name=l18 lab=gnd}
T {unit device, 50 uA} 10 -535 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 -580 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 -610 0 1 {name=l19 lab=gate}
C {lab_pin.sym} 300 -580 0 0 {name=l20 lab=core}
C {lab_pin.sym} 340 -550 0 1 {name=l21 lab=ptat_e}
C {lab_pin.sym} 340 -580 0 1 {name=l22 lab=gnd}
T {eighth of the 8x device} 290 -535 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 480 -580 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 -610 0 1 {name=l23 lab=gate}
C {lab_pin.sym} 460 -580 0 0 {name=l24 lab=core}
C {lab_pin.sym} 500 -550 0 1 {name=l25 lab=ptat_e}
C {lab_pin.sym} 500 -580 0 1 {name=l26 lab=gnd}
T {separate instance} 450 -535 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 -580 0 0 {name=QC model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 -610 0 1 {name=l27 lab=gate}
C {lab_pin.sym} 620 -580 0 0 {name=l28 lab=core}
C {lab_pin.sym} 660 -550 0 1 {name=l29 lab=ptat_e}
C {lab_pin.sym} 660 -580 0 1 {name=l30 lab=gnd}
T {separate instance} 610 -535 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 -580 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -610 0 1 {name=l31 lab=gate}
C {lab_pin.sym} 780 -580 0 0 {name=l32 lab=core}
C {lab_pin.sym} 820 -550 0 1 {name=l33 lab=ptat_e}
C {lab_pin.sym} 820 -580 0 1 {name=l34 lab=gnd}
T {separate instance} 770 -535 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 -580 0 0 {name=QE model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 -610 0 1 {name=l35 lab=gate}
C {lab_pin.sym} 940 -580 0 0 {name=l36 lab=core}
C {lab_pin.sym} 980 -550 0 1 {name=l37 lab=ptat_e}
C {lab_pin.sym} 980 -580 0 1 {name=l38 lab=gnd}
T {separate instance} 930 -535 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1120 -580 0 0 {name=QF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1140 -610 0 1 {name=l39 lab=gate}
C {lab_pin.sym} 1100 -580 0 0 {name=l40 lab=core}
C {lab_pin.sym} 1140 -550 0 1 {name=l41 lab=ptat_e}
C {lab_pin.sym} 1140 -580 0 1 {name=l42 lab=gnd}
T {separate instance} 1090 -535 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1280 -580 0 0 {name=QG model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 -610 0 1 {name=l43 lab=gate}
C {lab_pin.sym} 1260 -580 0 0 {name=l44 lab=core}
C {lab_pin.sym} 1300 -550 0 1 {name=l45 lab=ptat_e}
C {lab_pin.sym} 1300 -580 0 1 {name=l46 lab=gnd}
T {separate instance} 1250 -535 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1440 -580 0 0 {name=QH model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 -610 0 1 {name=l47 lab=gate}
C {lab_pin.sym} 1420 -580 0 0 {name=l48 lab=core}
C {lab_pin.sym} 1460 -550 0 1 {name=l49 lab=ptat_e}
C {lab_pin.sym} 1460 -580 0 1 {name=l50 lab=gnd}
T {separate instance} 1410 -535 0 0 0.2 0.2 {}
T {The 8x device is eight instances so that each
draws its own area mismatch.} 320 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 -380 0 0 {name=RP w=1e-6 l=3.15e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -410 0 1 {name=l51 lab=ptat_e}
C {lab_pin.sym} 320 -350 0 1 {name=l52 lab=trim_a}
T {fixed part of R, I = VT ln(8) / R
= 50 uA with R = 1075 ohm} 290 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 -220 0 0 {name=RT0 w=4e-6 l=0.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -250 0 1 {name=l53 lab=trim_a}
C {lab_pin.sym} 320 -190 0 1 {name=l54 lab=trim_b}
T {trim step of 69 ohm} 290 -175 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 -60 0 0 {name=RT1 w=4e-6 l=1.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -90 0 1 {name=l55 lab=trim_b}
C {lab_pin.sym} 320 -30 0 1 {name=l56 lab=gnd}
T {trim step of 121 ohm} 290 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -220 0 0 {name=MT0 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=3p ad=3p ps=20.6u pd=20.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -250 0 1 {name=l57 lab=trim_a}
C {lab_pin.sym} 580 -220 0 0 {name=l58 lab=trim0}
C {lab_pin.sym} 620 -190 0 1 {name=l59 lab=trim_b}
C {lab_pin.sym} 620 -220 0 1 {name=l60 lab=gnd}
T {shorts RT0 when trim0 is high
(63 ohm on)} 570 -175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -60 0 0 {name=MT1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=3p ad=3p ps=20.6u pd=20.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -90 0 1 {name=l61 lab=trim_b}
C {lab_pin.sym} 580 -60 0 0 {name=l62 lab=trim1}
C {lab_pin.sym} 620 -30 0 1 {name=l63 lab=gnd}
C {lab_pin.sym} 620 -60 0 1 {name=l64 lab=gnd}
T {shorts RT1 when trim1 is high} 570 -15 0 0 0.2 0.2 {}
T {Bias law and replica gate reference
-------------------------------------} 1700 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -760 0 0 {name=MC3 l=0.5u w=8.75u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.625p ad=2.625p ps=18.1u pd=18.1u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1760 -730 0 1 {name=l201 lab=ncopy}
C {lab_pin.sym} 1720 -760 0 0 {name=l202 lab=gate}
C {lab_pin.sym} 1760 -790 0 1 {name=l203 lab=vcc}
C {lab_pin.sym} 1760 -760 0 1 {name=l204 lab=vcc}
T {1.75 x the core current, of which
0.25 x (12 uA) reaches ncopy as the
PTAT part of the law} 1710 -715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -1160 0 0 {name=MCT l=0.5u w=7.5u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
as=2.25p ad=2.25p ps=15.6u pd=15.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1760 -1130 0 1 {name=l205 lab=ctat}
C {lab_pin.sym} 1720 -1160 0 0 {name=l206 lab=gate}
C {lab_pin.sym} 1760 -1190 0 1 {name=l207 lab=vcc}
C {lab_pin.sym} 1760 -1160 0 1 {name=l208 lab=vcc}
T {1.5 x the core current feeds QV1 to QV4
and RV, which keeps the four at 15 uA in
all at slow_cold (bias bench, schematic)} 1710 -1115 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1740 -1360 0 0 {name=QV1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1760 -1390 0 1 {name=l209 lab=ctat}
C {lab_pin.sym} 1720 -1360 0 0 {name=l210 lab=ctat}
C {lab_pin.sym} 1760 -1330 0 1 {name=l211 lab=ev}
C {lab_pin.sym} 1760 -1360 0 1 {name=l212 lab=gnd}
T {with QV2 to QV4 and REV, sets the
voltage across RV} 1710 -1315 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 -1360 0 0 {name=RV w=1e-06 l=6.78e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 -1390 0 1 {name=l213 lab=ctat}
C {lab_pin.sym} 2020 -1330 0 1 {name=l214 lab=gnd}
T {17.6 kohm, 42 uA at tt with 0.74 V
across it, is the CTAT part of the law} 1990 -1315 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2300 -1360 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2320 -1390 0 1 {name=l215 lab=ncopy}
C {lab_pin.sym} 2280 -1360 0 0 {name=l216 lab=ctat}
C {lab_pin.sym} 2320 -1330 0 1 {name=l217 lab=es}
C {lab_pin.sym} 2320 -1360 0 1 {name=l218 lab=gnd}
T {QS1 to QS4 take back the current
of QV1 to QV4, so ncopy gets 0.25 x
the core current plus that of RV} 2270 -1315 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2300 -1160 0 0 {name=QBETA1 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 2320 -1190 0 1 {name=l219 lab=vcc}
C {lab_pin.sym} 2280 -1160 0 0 {name=l220 lab=ctat}
C {lab_pin.sym} 2320 -1130 0 1 {name=l221 lab=eb}
C {lab_pin.sym} 2320 -1160 0 1 {name=l222 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2460 -1160 0 0 {name=QBETA2 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 2480 -1190 0 1 {name=l223 lab=vcc}
C {lab_pin.sym} 2440 -1160 0 0 {name=l224 lab=ctat}
C {lab_pin.sym} 2480 -1130 0 1 {name=l225 lab=eb}
C {lab_pin.sym} 2480 -1160 0 1 {name=l226 lab=gnd}
T {QBETA1 to QBETA4, Nx = 6 each, have
24 units against the 4 of QV1 to QV4, so
they carry 6 I(QV), 0.19 mA at tt (bias
bench). Their base current, 6 I(QV) / beta,
adds to ncopy and stands in for the cell
base currents drawn from vb_rf, which
cost the half-cell replica 6 / beta.} 2270 -1115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -560 0 0 {name=MN1 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=3p ad=3p ps=20.6u pd=20.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1760 -590 0 1 {name=l227 lab=ncopy}
C {lab_pin.sym} 1720 -560 0 0 {name=l228 lab=ncopy}
C {lab_pin.sym} 1760 -530 0 1 {name=l229 lab=ns1}
C {lab_pin.sym} 1760 -560 0 1 {name=l230 lab=gnd}
C {sg13g2_pr/rppd.sym} 1760 -470 0 0 {name=RS1 w=1e-06 l=6e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 -500 0 1 {name=l231 lab=ns1}
C {lab_pin.sym} 1760 -440 0 1 {name=l232 lab=gnd}
T {NMOS mirror input, 1.6 kohm of
degeneration against the Vds
step to MN2} 1710 -415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 -560 0 0 {name=MN2 l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
as=24p ad=24p ps=160.6u pd=160.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 -590 0 1 {name=l233 lab=pgate}
C {lab_pin.sym} 2000 -560 0 0 {name=l234 lab=ncopy}
C {lab_pin.sym} 2040 -530 0 1 {name=l235 lab=ns2}
C {lab_pin.sym} 2040 -560 0 1 {name=l236 lab=gnd}
C {sg13g2_pr/rppd.sym} 2040 -470 0 0 {name=RS2 w=8e-06 l=6e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 -500 0 1 {name=l237 lab=ns2}
C {lab_pin.sym} 2040 -440 0 1 {name=l238 lab=gnd}
T {eight fingers of the same width
give 8 x 59 uA at tt. With four,
pgate lagged the 10 ns ramp under
the doubled replica gates, and the
ripple at slow_cold tripled.} 1990 -415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -760 0 0 {name=MREF l=0.2u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X
as=30p ad=30p ps=200.6u pd=200.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2040 -730 0 1 {name=l239 lab=pdrain}
C {lab_pin.sym} 2000 -760 0 0 {name=l240 lab=pgate}
C {lab_pin.sym} 2040 -790 0 1 {name=l241 lab=vcc}
C {lab_pin.sym} 2040 -760 0 1 {name=l242 lab=vcc}
T {replica gate diode, 20 fingers
against 124 of MRF and 104 of MCE} 1990 -715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -760 0 0 {name=MCAS l=0.5u w=250u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X
as=75p ad=75p ps=500.6u pd=500.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2320 -730 0 1 {name=l243 lab=pgate}
C {lab_pin.sym} 2280 -760 0 0 {name=l244 lab=cgate}
C {lab_pin.sym} 2320 -790 0 1 {name=l245 lab=pdrain}
C {lab_pin.sym} 2320 -760 0 1 {name=l246 lab=vcc}
T {holds the drain of MREF near vb_rf,
so MREF and MRF see the same Vsd
at every supply and corner, 2.5 x
the width of MREF} 2270 -715 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2580 -560 0 0 {name=CCG model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2580 -590 0 1 {name=l300 lab=cgate}
C {lab_pin.sym} 2580 -530 0 1 {name=l301 lab=gnd}
T {2 pF holds cgate
low while vcc ramps,
so MCAS conducts and
MREF clamps pgate} 2550 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -560 0 0 {name=MNF l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.6p ad=0.6p ps=4.6u pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2320 -590 0 1 {name=l247 lab=vcc}
C {lab_pin.sym} 2280 -560 0 0 {name=l248 lab=vb_rf}
C {lab_pin.sym} 2320 -530 0 1 {name=l249 lab=cgate}
C {lab_pin.sym} 2320 -560 0 1 {name=l250 lab=gnd}
T {follower, cgate = vb_rf - Vgs} 2270 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -360 0 0 {name=MN3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.6p ad=0.6p ps=4.6u pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2320 -390 0 1 {name=l251 lab=cgate}
C {lab_pin.sym} 2280 -360 0 0 {name=l252 lab=ncopy}
C {lab_pin.sym} 2320 -330 0 1 {name=l253 lab=gnd}
C {lab_pin.sym} 2320 -360 0 1 {name=l254 lab=gnd}
T {21 uA for the follower puts the MREF drain
49 mV above vb_rf at tt and 24 mV at slow_cold
(bias bench). Half of it raises the cells by
17 percent at slow_cold, and much less lets
the replica current run away.} 2270 -315 0 0 0.2 0.2 {}
T {Start-up
------------} 0 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 240 0 0 {name=MDET l=0.5u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.375p ad=0.375p ps=3.1u pd=3.1u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 60 270 0 1 {name=l81 lab=det}
C {lab_pin.sym} 20 240 0 0 {name=l82 lab=gate}
C {lab_pin.sym} 60 210 0 1 {name=l83 lab=vcc}
C {lab_pin.sym} 60 240 0 1 {name=l84 lab=vcc}
T {senses about a quarter of
the core current} 10 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 440 0 0 {name=MDETN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.3p ad=0.3p ps=2.6u pd=2.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 60 410 0 1 {name=l85 lab=det}
C {lab_pin.sym} 20 440 0 0 {name=l86 lab=det}
C {lab_pin.sym} 60 470 0 1 {name=l87 lab=gnd}
C {lab_pin.sym} 60 440 0 1 {name=l88 lab=gnd}
T {diode for the sensed current} 10 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 440 0 0 {name=MKILL l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.6p ad=0.6p ps=4.6u pd=4.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 410 0 1 {name=l89 lab=kick}
C {lab_pin.sym} 300 440 0 0 {name=l90 lab=det}
C {lab_pin.sym} 340 470 0 1 {name=l91 lab=gnd}
C {lab_pin.sym} 340 440 0 1 {name=l92 lab=gnd}
T {twice the width of MDETN, holds
kick low once the core runs} 290 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 240 0 0 {name=MPULL l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.15p ad=0.15p ps=1.6u pd=1.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 340 270 0 1 {name=l93 lab=kick}
C {lab_pin.sym} 300 240 0 0 {name=l94 lab=gnd}
C {lab_pin.sym} 340 210 0 1 {name=l95 lab=vcc}
C {lab_pin.sym} 340 240 0 1 {name=l96 lab=vcc}
T {weak pull-up, about 8 uA} 290 285 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 240 0 0 {name=CKICK model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 210 0 1 {name=l97 lab=vcc}
C {lab_pin.sym} 600 270 0 1 {name=l98 lab=kick}
T {lifts kick with the supply ramp} 570 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 240 0 0 {name=MKICK l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=1.2p ad=1.2p ps=8.6u pd=8.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 210 0 1 {name=l99 lab=gate}
C {lab_pin.sym} 860 240 0 0 {name=l100 lab=kick}
C {lab_pin.sym} 900 270 0 1 {name=l101 lab=gnd}
C {lab_pin.sym} 900 240 0 1 {name=l102 lab=gnd}
T {pulls the core mirror on
while the core is off} 850 285 0 0 0.2 0.2 {}
T {kick sits below 60 mV once the core runs, so MKICK is off
in normal operation.} 0 560 0 0 0.2 0.2 {}
T {RFBA replica (half of one cell)
-----------------------------------} 2700 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 -760 0 0 {name=MRF l=0.2u w=620u ng=124 m=1 model=sg13_lv_pmos spiceprefix=X
as=186p ad=186p ps=1240.6u pd=1240.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2760 -730 0 1 {name=l103 lab=vb_rf}
C {lab_pin.sym} 2720 -760 0 0 {name=l104 lab=pgate}
C {lab_pin.sym} 2760 -790 0 1 {name=l105 lab=vcc}
C {lab_pin.sym} 2760 -760 0 1 {name=l106 lab=vcc}
T {124 fingers give 2 x 1.50 mA plus the
base currents of three cells at tt, so the
cells draw 5.35 mA at slow_hot, the most
that R_C leaves Vce 0.855 V for. Vsd is
0.175 V against Vdsat of 0.166 V at
slow_cold (bias bench, extracted core)} 2710 -715 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2740 -560 0 0 {name=QRF1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2760 -590 0 1 {name=l107 lab=vb_rf}
C {lab_pin.sym} 2720 -560 0 0 {name=l108 lab=rf_b}
C {lab_pin.sym} 2760 -530 0 1 {name=l109 lab=rf_e}
C {lab_pin.sym} 2760 -560 0 1 {name=l110 lab=gnd}
T {Nx = 1 at 1.5 mA, the density
of a cell (nx 4 at 6 mA)} 2710 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3040 -560 0 0 {name=QRF2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3060 -590 0 1 {name=l115 lab=vb_rf}
C {lab_pin.sym} 3020 -560 0 0 {name=l116 lab=rf_b}
C {lab_pin.sym} 3060 -530 0 1 {name=l117 lab=rf_e}
C {lab_pin.sym} 3060 -560 0 1 {name=l118 lab=gnd}
T {separate instance, so the
replica averages two area draws} 3010 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3040 -760 0 0 {name=RBRF1 w=1e-6 l=3.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3040 -790 0 1 {name=l111 lab=vb_rf}
C {lab_pin.sym} 3040 -730 0 1 {name=l112 lab=rf_b1}
T {1 kohm, 2 R_B in all} 3010 -715 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 -760 0 0 {name=RBRF2 w=1e-6 l=3.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 -790 0 1 {name=l113 lab=rf_b1}
C {lab_pin.sym} 3200 -730 0 1 {name=l114 lab=rf_b}
T {1 kohm} 3170 -715 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2760 -380 0 0 {name=RERF w=80e-6 l=3.60e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2760 -410 0 1 {name=l119 lab=rf_e}
C {lab_pin.sym} 2760 -350 0 1 {name=l120 lab=gnd}
T {2 x the DC resistance of L_s,
2 x 2 pi 140 GHz L_s / 150,
0.43 ohm for L_s of 36.5 pH} 2730 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3360 -560 0 0 {name=CRF model=cap_cmim w=25e-6 l=25e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 3360 -590 0 1 {name=l121 lab=vb_rf}
C {lab_pin.sym} 3360 -530 0 1 {name=l122 lab=gnd}
T {1.9 pF bypass} 3330 -515 0 0 0.2 0.2 {}
T {CE replica (quarter of the stage)
-------------------------------------} 2700 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 40 0 0 {name=MCE l=0.2u w=520u ng=104 m=1 model=sg13_lv_pmos spiceprefix=X
as=156p ad=156p ps=1040.6u pd=1040.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2760 70 0 1 {name=l123 lab=vb_ce}
C {lab_pin.sym} 2720 40 0 0 {name=l124 lab=pgate}
C {lab_pin.sym} 2760 10 0 1 {name=l125 lab=vcc}
C {lab_pin.sym} 2760 40 0 1 {name=l126 lab=vcc}
T {104 fingers give 2 x 1.25 mA plus
the CE base current at tt} 2710 85 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2740 240 0 0 {name=QCE1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2760 210 0 1 {name=l127 lab=vb_ce}
C {lab_pin.sym} 2720 240 0 0 {name=l128 lab=ce_b}
C {lab_pin.sym} 2760 270 0 1 {name=l129 lab=gnd}
C {lab_pin.sym} 2760 240 0 1 {name=l130 lab=gnd}
T {Nx = 1 at 1.25 mA, the density
of the CE stage (nx 8 at 10 mA)} 2710 285 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3040 240 0 0 {name=QCE2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3060 210 0 1 {name=l139 lab=vb_ce}
C {lab_pin.sym} 3020 240 0 0 {name=l140 lab=ce_b}
C {lab_pin.sym} 3060 270 0 1 {name=l141 lab=gnd}
C {lab_pin.sym} 3060 240 0 1 {name=l142 lab=gnd}
T {separate instance, so the
replica averages two area draws} 3010 285 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3040 40 0 0 {name=RBCE1 w=1e-6 l=5.27e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3040 10 0 1 {name=l131 lab=vb_ce}
C {lab_pin.sym} 3040 70 0 1 {name=l132 lab=ce_b1}
T {1.43 kohm, R_B + R_S,
four in series, R_S
being the CE input
stabilizer} 3010 85 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 40 0 0 {name=RBCE2 w=1e-6 l=5.27e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 10 0 1 {name=l133 lab=ce_b1}
C {lab_pin.sym} 3200 70 0 1 {name=l134 lab=ce_b2}
T {1.43 kohm} 3170 85 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3360 40 0 0 {name=RBCE3 w=1e-6 l=5.27e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 10 0 1 {name=l135 lab=ce_b2}
C {lab_pin.sym} 3360 70 0 1 {name=l136 lab=ce_b3}
T {1.43 kohm} 3330 85 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3520 40 0 0 {name=RBCE4 w=1e-6 l=5.27e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3520 10 0 1 {name=l137 lab=ce_b3}
C {lab_pin.sym} 3520 70 0 1 {name=l138 lab=ce_b}
T {1.43 kohm} 3490 85 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3360 240 0 0 {name=CCE model=cap_cmim w=25e-6 l=25e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 3360 210 0 1 {name=l149 lab=vb_ce}
C {lab_pin.sym} 3360 270 0 1 {name=l150 lab=gnd}
T {1.9 pF bypass} 3330 285 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1740 -1760 0 0 {name=QV2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1760 -1790 0 1 {name=l400 lab=ctat}
C {lab_pin.sym} 1720 -1760 0 0 {name=l401 lab=ctat}
C {lab_pin.sym} 1760 -1730 0 1 {name=l402 lab=ev}
C {lab_pin.sym} 1760 -1760 0 1 {name=l403 lab=gnd}
T {separate instance} 1710 -1715 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1900 -1760 0 0 {name=QV3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1920 -1790 0 1 {name=l404 lab=ctat}
C {lab_pin.sym} 1880 -1760 0 0 {name=l405 lab=ctat}
C {lab_pin.sym} 1920 -1730 0 1 {name=l406 lab=ev}
C {lab_pin.sym} 1920 -1760 0 1 {name=l407 lab=gnd}
T {separate instance} 1870 -1715 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2060 -1760 0 0 {name=QV4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2080 -1790 0 1 {name=l408 lab=ctat}
C {lab_pin.sym} 2040 -1760 0 0 {name=l409 lab=ctat}
C {lab_pin.sym} 2080 -1730 0 1 {name=l410 lab=ev}
C {lab_pin.sym} 2080 -1760 0 1 {name=l411 lab=gnd}
T {separate instance} 2030 -1715 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2300 -1760 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2320 -1790 0 1 {name=l412 lab=ncopy}
C {lab_pin.sym} 2280 -1760 0 0 {name=l413 lab=ctat}
C {lab_pin.sym} 2320 -1730 0 1 {name=l414 lab=es}
C {lab_pin.sym} 2320 -1760 0 1 {name=l415 lab=gnd}
T {separate instance} 2270 -1715 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2460 -1760 0 0 {name=QS3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2480 -1790 0 1 {name=l416 lab=ncopy}
C {lab_pin.sym} 2440 -1760 0 0 {name=l417 lab=ctat}
C {lab_pin.sym} 2480 -1730 0 1 {name=l418 lab=es}
C {lab_pin.sym} 2480 -1760 0 1 {name=l419 lab=gnd}
T {separate instance} 2430 -1715 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2620 -1760 0 0 {name=QS4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2640 -1790 0 1 {name=l420 lab=ncopy}
C {lab_pin.sym} 2600 -1760 0 0 {name=l421 lab=ctat}
C {lab_pin.sym} 2640 -1730 0 1 {name=l422 lab=es}
C {lab_pin.sym} 2640 -1760 0 1 {name=l423 lab=gnd}
T {separate instance} 2590 -1715 0 0 0.2 0.2 {}
T {The area draw between a single QS and QV moves every stage by
about 7 percent (one sigma, bias bench over 30 samples), so each
side is four separate instances.} 1710 -1900 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2620 -1160 0 0 {name=QBETA3 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 2640 -1190 0 1 {name=l424 lab=vcc}
C {lab_pin.sym} 2600 -1160 0 0 {name=l425 lab=ctat}
C {lab_pin.sym} 2640 -1130 0 1 {name=l426 lab=eb}
C {lab_pin.sym} 2640 -1160 0 1 {name=l427 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2780 -1160 0 0 {name=QBETA4 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 2800 -1190 0 1 {name=l428 lab=vcc}
C {lab_pin.sym} 2760 -1160 0 0 {name=l429 lab=ctat}
C {lab_pin.sym} 2800 -1130 0 1 {name=l430 lab=eb}
C {lab_pin.sym} 2800 -1160 0 1 {name=l431 lab=gnd}
C {sg13g2_pr/rppd.sym} 1760 -1560 0 0 {name=REV w=2e-6 l=4.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 -1590 0 1 {name=l432 lab=ev}
C {lab_pin.sym} 1760 -1530 0 1 {name=l433 lab=gnd}
T {590 ohm, 19 mV at tt. It halves what an
area draw does to the QS current, and makes
up the Vbe that a quarter of the density
costs, so the law keeps its temperature
slope (stage currents at slow_hot, slow_cold
and fast_cold within 0.2 percent of the
single-pair law against tt, bias bench).} 1730 -1515 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2320 -1560 0 0 {name=RES w=2e-6 l=4.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2320 -1590 0 1 {name=l434 lab=es}
C {lab_pin.sym} 2320 -1530 0 1 {name=l435 lab=gnd}
T {590 ohm, equal to REV} 2290 -1515 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2660 -1560 0 0 {name=REB w=4e-6 l=1.27e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2660 -1590 0 1 {name=l436 lab=eb}
C {lab_pin.sym} 2660 -1530 0 1 {name=l437 lab=gnd}
T {100 ohm, a sixth of REV,
so QBETA keeps 6 I(QV)} 2630 -1515 0 0 0.2 0.2 {}
