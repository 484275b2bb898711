# Koulane design notes

Each entry is a failure met while designing, with its cause and its fix.
"Model" means a Python cascade of simulated blocks (the model testbench of
section 7, or a scratch cascade used while sizing), "schematic" a
transistor-level ngspice run of the xschem netlists, and "extracted" a run
with the drawn core's extracted netlist in place of spice/core.spice. Each
figure names the testbench that gave it and its view. Entries before
section 4.3, and 5.1, were met before the core was drawn.

## 1 RFBA cell

### 1.1 Gain-plane solution of equation (2) lands at K below 1

Equation (1) of the reversed feedback amplifier analysis drops Y12 / delta Y,
so the (X_S, B_P) pair that solves equation (2) as printed leaves a real
npn13G2 cell at K of about 0.93 and 0.1 to 0.2 dB short of Gmax (the
equation code applied to a simulated bare npn13G2 three-port, nx 4 at
6 mA, C_ce 10 fF, 140 GHz, schematic). The equation
code gives both the printed solution and an exact one, which places Y12 / Y21
of equation (16) itself on the Gmax point (same quadratic in X_S with a
shifted target). The cell bench prints both.

### 1.2 Ideal bench tees spoil the nodal comparison

Tees of 1 F and 1 H in the cell testbench put admittances near 1e12 S into
the nodal matrix and cost about 0.06 dB of eq_error_db from conditioning
alone. The tees are 1 nF and 1 uH.

### 1.3 A ninth sp port slows ngspice's sp tenfold

With the emitter's series branch as a ninth port, the cell testbench took
55 s, of which 25 s went to each sp run; eight ports took 2 s. The series
branch is now driven by a current source in a separate ac run.

### 1.4 C_p and R_B form a Miller integrator at start-up

With C_p at 1.55 pF (a near short at 140 GHz, the first cascade optimum),
the bases charged through R_B while the collectors fell with the current, so
the supply current at 20 ns was 8 to 19 percent under the operating point
in the start-up testbench of the whole amplifier (schematic, tt, with a
provisional CE netlist). The time constant is R_B C_p (1 + gm R_C),
about 30 ns. C_p is limited to 300 fF, which keeps it near 6 ns, and L_p
was raised to hold the branch reactance at 140 GHz. Raising R_B to 5 kohm
made it worse (ratios of 0.63 to 0.76), which pointed to the cause.

### 1.5 Cell embedded inside its K = 1 point

The first cut (C_ce 22 fF, L_p 42.8 pH, L_s 43.4 pH) gave one cell K of 0.80
at 140 GHz and 0.18 at 150 GHz (cell testbench, tt, schematic), and the
amplifier oscillated near 170 GHz. The embedding had been sized for gain at
140 GHz at tt, which put the cell's K = 1 point near 135 GHz, inside the
band. C_ce is now 15 fF, L_p 36 pH and L_s 31 pH, with C_p still 300 fF.
They were chosen by a grid search on bare npn13G2 three-ports at four
corners and nine bias points (5.1 to 6.9 mA, 0.85 to 1.05 V, model), for
the most MAG at 130 GHz at slow_hot with K of at least 1.05 from 100 to
150 GHz at every corner and bias point. The cell testbench gives k_min of
1.18 to 1.31 from 100 to 150 GHz and a Gma peak at 152 to 160 GHz at every
corner (schematic).

### 1.6 sp too slow for a 1 to 300 GHz sweep

With eight sp ports, the cell testbench took 74 s for 300 points (0.25 s a
point), while an ac run of the same circuit took 4 ms a point (tt,
schematic). The testbench now drives one port per ac run with the other
sources at zero, and builds the S-matrices in its control block. It takes
0.9 to 2.6 s of ngspice CPU per corner. This replaces the ninth-port
workaround of 1.3.

### 1.7 ac plot numbering

In the cell testbench the first ac plot was named ac2, so references to ac1
failed. Each run's plot name is now taken from `$curplot`.

### 1.8 Bare-device deck with its emitter below ground

A scratch bare-pair deck held the base at 0 V and the emitter near -0.9 V.
That left the collector 0.19 V below the grounded substrate, and its
S-parameters differed by 0.06 from the cell testbench's bare pair (tt). With
the emitter held near 0 V the difference fell to 2e-4.

## 2 CE stage

### 2.1 Lossless boosting branch alone

With C_p and L_p lossless, the boosting branch is inductive between its
series resonance and the band, which pushes K of the stage below 1 (even
below 0) from 20 to 100 GHz. No seeded search over C_p, L_p and L_e gave
K above 1 at fast_cold. R_D (300 ohm) in series with C_D across C_p makes
the branch a resistive feedback below the band.

### 2.2 Open collector at low frequency

With the 1 uH bench feed the bare stage had K near 0.01 at 1 GHz. R_S in
parallel with C_S at the base, with R_D and C_D, brought the stage alone to
K of 1.10 at 1 GHz.

### 2.3 Large boosting capacitor

With C_p near 300 fF the branch resonance fell near 13 GHz and no damping
gave K above 1 from 1 to 300 GHz. C_p of 13 fF places it near 85 GHz.

### 2.4 Extra wire loads

The estimated 3 fF on p and on the inner base dropped fast_cold K of the
stage to 1.001 at 86 GHz. Shrinking C_p from 15 to 13 fF restored 1.10.

### 2.5 C_D as a Miller integrator

With C_D at 2.9 pF, the CE base charged through R_B and R_S while its
collector fell, so the CE stage had reached only half its current at 20 ns
on the 10 ns ramp (schematic start-up run at tt, icc_ratio 0.85). The time
constant is (R_B + R_S) C_D (1 + gm R_C), about 80 ns. C_D is now 75 fF.
The amplifier's S-parameters at tt, slow_hot and fast_cold moved by under
0.02 dB and its K not at all, because the shunt inductors of match_3o and
match_out short the stage's ports below 10 GHz, where the stage alone now
drops under K of 1.

### 2.6 R_S missing from the CE replica

The CE replica copied 8 R_B but not the 430 ohm of R_S in the base path,
so the CE ran at 9.04 mA at the tt operating point, 10 percent low. Each
replica base resistor is now 1.43 kohm, 8 (R_B + R_S) in all, and the
stage runs at 9.70 mA.

### 2.7 MAG peaked below the band

The first-cut stage (C_P 13 fF, L_p 270 pH, R_D 300 ohm with C_D 75 fF) had
its MAG falling from 100 GHz at every corner. At slow_hot it gave 6.8 dB at
100 GHz, 4.5 dB at 130 GHz and 3.2 dB at 150 GHz (schematic, CE two-port
testbench at 10 mA and 0.76 V). Its branch resonated near 85 GHz, so the
boosting was spent below the band. C_P is now 9.9 fF, L_p 148 pH and R_D
266 ohm with C_D 55 fF. MAG now dips near 105 GHz, peaks at 125 GHz
(4.56 dB) and falls to 3.29 dB at 150 GHz at slow_hot, on the same
testbench.

### 2.8 Gain of a CE stable from 100 to 300 GHz

A seeded Python search over C_P, L_p, R_D, C_D, R_S and C_S (simulated
npn13G2 pair, Q = 15 inductors, wire loads, R_B, 5 pH lead, model) held K to
at least 1.07 from 100 to 300 GHz at every corner and from 8.5 to 11.5 mA at
0.7 to 0.9 V. It gave at most 4.5 dB at 130 GHz at slow_hot with the peak
at 125 GHz or above, and 4.6 dB with the peak at 120 GHz. About 5.0 dB was
reached only with K below 0 from 60 to 80 GHz. fast_cold limits the gain,
because its pair has about 6.6 dB more Gmax at 130 GHz than at slow_hot, so
the 5.2 dB of the budget is out of reach by about 0.7 dB.

### 2.9 Model optimistic at fast_cold and high bias

The stage chosen on the Python model had K of 1.03 at 123 GHz on the
schematic at fast_cold, 11.5 mA and 0.9 V, where the model gave 1.08. The
error is largest near the branch resonance. A count-bounded search on the
schematic itself brought that point to 1.097.

### 2.10 R_S and C_S now also stabilize in band

Without R_S (281 ohm) and C_S (260 fF), the re-tuned stage falls to K of
0.95 at 121 GHz at fast_cold (schematic, CE two-port testbench at 10 mA and
0.76 V). R_B became 1.14 kohm, so that R_B + R_S still equals the 1.43 kohm
that the CE replica copies.

## 3 Bias generator

### 3.1 Start-up released too early

Sensing the core Vbe with an NMOS let the start-up switch off while the core
sat at 0.5 to 0.65 V with only nA flowing, so the core never started on a
2 ns ramp. The kick is now released by current sensing (MDET into MDETN and
MKILL).

### 3.2 Start-up NMOS nearly off

Returning the start-up NMOS to the core base left it almost off, because its
source sat near 0.7 V. It now returns to ground.

### 3.3 Start-up too late on the 10 ns ramp

The pull-up was weak and the large PMOS gates coupled the mirror node up
with the supply. CKICK and a 4 um MKICK fixed this.

### 3.4 Slow PTAT loop

Driving the large replica gates straight from the PTAT mirror made the loop
settle with a time constant near 3 ns. A separate 200 uA diode (MREF, with
L of 0.2 um) and L of 0.5 um in the core fixed this.

### 3.5 Short core transistors at slow_cold

L of 0.13 um in the core raised Vth and added DIBL mismatch, and the
slow_cold current fell by about 30 percent. The core uses L of 0.5 um.

### 3.6 NMOS mirror ratio off

One 8 um finger against a 2 um reference gave a ratio of 4.66 instead of 4,
a narrow-width effect of the kit's MOS model. Ratioed devices use equal
finger widths.

### 3.7 Undamped decap

The bare 20 pF bank against the 0.5 nH supply feed peaked at 114 ohm near
1.6 GHz. A damping branch of 7 ohm in series with 20.3 pF brings the peak
to 10.6 ohm.

### 3.8 Thermal tail of the replica

The kit's npn13G2 heats with a time constant of 5 to 11 ns, so vb_rf still
moves by about 1 mV between 15 and 20 ns. The ripple row is taken at the
ports and the on-chip supply, where the bias block testbench with stand-in
loads saw at most 0.08 mV.

### 3.9 Pure PTAT law

The first cut ran its stages 32 percent low at slow_cold (3.98 against
5.88 mA per cell, bias testbench, schematic), because VT ln(8) / R falls
with temperature and with rppd's +10 percent. The law is now a PTAT part
plus Vbe / RV, formed at ncopy: MCT feeds QV and RV, and QS takes QV's
current back out of MC3's copy, so ncopy gets 0.25 times the core current
plus Vbe / RV (12 plus 41 uA at tt). Both parts go as 1 / R of rppd, so the
collector drops track the process.

### 3.10 Replica mirror moved with supply and corner

With the new law, the cells still spanned 0.80 to 1.18 of 6 mA (scratch
operating points on the schematic netlists, with the first cut's mirror).
MRF / MREF ran at 6.7 at slow_cold against 8.4 drawn, because MRF had
0.18 V of Vsd where the diode had 0.6 V. MCAS, with its gate on a follower
of vb_rf, now holds MREF's drain at vb_rf, which keeps MRF / MREF within
0.5 percent. The NMOS mirror has 1.6 kohm of source degeneration.

### 3.11 Cell base currents at slow_hot

At slow_hot (beta about 215), 5.6 percent of MRF's current went to the three
cell bases, against 0.9 percent at fast_cold. QBETA1 and QBETA2 (Nx = 20 in
all) add I / beta at ncopy, which raised slow_hot by 2.2 percent.

### 3.12 Large replica PMOS stalled the 10 ns ramp

With MRF and MCE at L = 0.5 um, about 6 pF of gate-source capacitance
dragged pgate up with vcc faster than MN2 could pull it down, and cgate
floated up and cut MCAS off. The 10 ns ramp then reached only 0.06 of the
operating current at 20 ns (start-up testbench, slow_cold). MRF, MCE and
MREF now have L = 0.2 um, CCG (2 pF) holds cgate, and the NMOS mirror has
L = 1 um.

### 3.13 Follower bias too low

With MN3 at one eighth of its design current, MREF's drain rose above vb_rf
and MREF went into triode, and the replica ran the cells at 12 mA at
slow_hot (scratch operating point, schematic). MN3 now carries 21 uA, which
leaves MREF's drain 49 mV above vb_rf at tt and 24 mV at slow_cold (bias
testbench).

### 3.14 NMOS cascode on the core node

Cascoding MN1 and MN2 with their gates on the core node failed the operating
point at fast_cold and slow_cold and starved the chain at slow_hot. It was
dropped.

### 3.15 Replicas of one instance

A replica at a quarter of a cell or an eighth of the CE stage was one
Nx = 1 npn13G2, and the kit's single 10 percent area draw on it moved all
three cells together. Each replica is now two separate Nx = 1 instances.
The RFBA replica is half a cell with 2 R_B and 0.39 ohm in its emitter, the
CE replica a quarter of the stage with 4 (R_B + R_S), and MRF and MCE have
twice their width. The half-cell replica loses 6 / beta of its current to
the cell bases instead of 12 / beta, so with the old base-current
stand-in the cells rose to 5.43 mA at slow_hot and the lowest cell Vce fell
to 0.845 V (bias testbench, extracted core). QBETA1 and QBETA2 went from
Nx = 10 to Nx = 3 each, which gives 5.29 mA and 0.853 V. The doubled
replica gates also made pgate lag the 10 ns ramp, because MN2 pulled twice
the capacitance with the same current. The start-up ripple at slow_cold
rose from 0.30 to 0.91 mV and icc_ratio fell from 0.918 to 0.909 (startup
testbench). MN2, RS2, MREF and MCAS were doubled, which keeps MRF over MREF
at 6.1 and gives 0.32 mV and 0.926. The power at tt is 39.3 mW (startup
testbench, CI run of commit e2b50a4). MRF and MCE keep 0.176 and 0.173 V of Vsd at slow_cold against
a Vdsat of 0.166 V, as before, because their current density is unchanged.
With the no_startup fault the patched circuit's operating point no longer
solves at slow_cold, so startup_bias reads no value there. It reads 0.0038
to 0.015 at the other corners, and the row fails in either case.

### 3.16 A larger PTAT share put the fast_cold peak over its row

The cells ran at 5.26 mA at slow_hot (bias testbench, extracted core), and
the first attempt to raise that gave the law a larger PTAT share. RV went
from 70 to 90 um (18.3 to about 23.5 kohm), MRF to 143 fingers, MCE to 119
and R_C from 1.85 to 1.75 um. Slow_hot rose to 5.43 mA with Vce of 0.859 V,
but cell 3 at fast_cold peaked at 1.502 V with 0 dBm at 150 GHz, over the
1.5 V row, although its quiescent collector had risen by only 11 mV. These
figures come from scratch copies of the bias and swing_150 decks that
`signoff sim` wrote, with the sizes edited in their netlists (extracted
core).

The fast_cold peak follows R_C and hardly the fast_cold current. With the
law unchanged, R_C of 1.81 um raised the peak by 8.3 mV, while 2.2 percent
more current at fast_cold (MRF of 125 fingers) lowered it by only 2.3 mV,
because the collector swing grows with the current almost as fast as the
DC drop. The drive also rectifies about 2.3 mA more into cell 3, and that
drop shrinks with R_C too. R_C can therefore lose only about 2 percent
before the peak eats its 10 mV margin, and Vce at slow_hot then caps the
slow_hot current near 5.35 mA whatever the law. A larger PTAT share only
takes current from fast_cold and slow_cold at that slow_hot current.

The law is unchanged. MRF has 124 fingers in place of 122, which raises
every cell by 1.6 percent, and R_C is 1.81 um long (45 ohm) in place of
1.85 um (46 ohm). The cells then draw 6.01, 5.35, 5.28 and 6.81 mA at tt,
slow_hot, slow_cold and fast_cold, the lowest cell Vce at slow_hot is
0.855 V, and cell 3 at fast_cold peaks at 1.489 V at 150 GHz (`signoff sim
signoff/koulane.toml` of bias and swing_150, extracted core). Over the 30
samples at tt the cells span 4.49 to 7.18 mA, against 4.42 to 7.07 mA in
section 4.9. At the crossed corner fast_hot_high the cells draw 6.891 mA, just
under the 6.9 mA of their current rows (bias testbench of the crossed
configuration, extracted core), so the bias has no room left to rise there
either.

### 3.17 The bias law's QS and QV set the common spread

Over the 30 samples at tt the CE stage drew 12.82 mA in sample 17, over its
12.7 mA row, and every stage ran high in that sample (bias testbench,
extracted core, commit ab4881f). Scratch reruns of the bias testbench's
decks split each stage's spread. In them the kit's area and MOS draws of
one group were set to zero while every other draw stayed in place. The
table gives one sigma over the 30 samples.

| part of the spread (percent) | cell 1 | cell 2 | cell 3 | CE |
|---|---|---|---|---|
| whole spread | 12.4 | 7.9 | 9.8 | 12.4 |
| the stage's own HBTs | 7.4 | 5.7 | 5.3 | 5.3 |
| replica HBTs | 5.8 | 5.8 | 5.8 | 5.2 |
| reference | 7.5 | 7.5 | 7.5 | 7.7 |
| of the reference, QS against QV | 6.6 | 6.6 | 6.6 | 6.6 |

QS takes back QV's current, 32 of the 53 uA at ncopy, so the area draw
between the single QS and the single QV moved every stage together. The
PTAT core's own draw reaches the stages only through its 0.25 share of the
reference, 1.6 percent. In sample 17 QS drew 0.81 of its area against 1.09
for QV, which alone raised the CE stage by 11.8 percent. The stage's own
pair added 7.2 percent, QU 4.0 and the replica 3.6.

QV and QS are now four separate Nx = 1 instances a side. At a quarter of
the density they lose about 36 mV of Vbe, and with RV retuned alone that
would lower the cells by 1.2 percent at slow_hot and raise them by 1 percent
at fast_cold against tt (scratch operating points, extracted core). REV and
RES, 590 ohm under each group, make up that Vbe, because their drop follows
the QV current, which is larger hot and smaller cold. They also halve what
an area draw does to the QS current. QBETA1 to QBETA4 (Nx = 6 each, with a
100 ohm REB) keep the base-current stand-in at 6 I(QV) over beta, and RV is
67.8 um long. The new devices are netlisted after the old ones, so every
other device keeps its draw in the fixed-seed samples and the samples can
be compared one by one.

| corner | cells before (mA) | cells after (mA) | CE before (mA) | CE after (mA) | lowest cell Vce after (V) |
|---|---|---|---|---|---|
| tt | 6.007 | 6.003 | 10.031 | 10.023 | 0.905 |
| slow_hot | 5.351 | 5.339 | 8.895 | 8.876 | 0.856 |
| slow_cold | 5.284 | 5.271 | 8.863 | 8.842 | 0.860 |
| fast_cold | 6.808 | 6.808 | 11.372 | 11.372 | 0.952 |

The table comes from `signoff sim` of the bias testbench at the four
corners (extracted core). Power at tt is 41.46 mW on the bias testbench.
The start-up rows read 0.927 to 1.039 with at most 0.27 mV of ripple (the
three start-up testbenches at the four corners), and the supply current of
the slowest, startup at slow_cold, rises without overshoot to 0.927 of its
operating point at 20 ns. With no_startup.patch applied to a copy, startup
at tt reads 0.0036.

The aim was 5 percent of each window's width to spare over the 30 samples,
so cells within 4.56 to 7.44 mA and the CE stage within 7.57 to 12.43 mA.
Three attempts were made (bias testbench at tt, 30 samples, extracted core).
Attempts 2 and 3 were edits of the netlists that signoff wrote, not of the
design.

| attempt | cell 1 (mA) | cell 2 (mA) | cell 3 (mA) | CE (mA) | power at tt (mW) |
|---|---|---|---|---|---|
| before | 4.52 to 7.32, sigma 0.73 | 5.16 to 6.88, sigma 0.47 | 4.72 to 7.05, sigma 0.57 | 7.76 to 12.82, sigma 1.25 | 41.49 |
| 1, four instances a side (the design) | 4.95 to 7.59, sigma 0.66 | 5.61 to 6.71, sigma 0.30 | 5.40 to 6.76, sigma 0.39 | 8.46 to 11.93, sigma 1.00 | 41.46 |
| 2, eight a side, 36 mV of degeneration | 5.05 to 7.48, sigma 0.65 | 5.55 to 6.77, sigma 0.30 | 5.40 to 6.70, sigma 0.37 | 8.49 to 11.81, sigma 0.98 | 41.53 |
| 3, as 1 with an RFBA replica of three instances | 5.16 to 7.73, sigma 0.62 | 5.62 to 6.87, sigma 0.32 | 5.12 to 6.74, sigma 0.39 | 8.43 to 11.93, sigma 1.00 | 43.42 |

Over 60 samples of another seed (`--seed 7 --samples 60`) the four sigmas
fell from 0.63, 0.67, 0.72 and 1.05 mA before to 0.47, 0.52, 0.50 and
0.63 mA with attempt 1, and attempts 2 and 3 lay within a few percent of
attempt 1. Attempt 2 adds 12 HBTs for no gain outside sampling noise, and
attempt 3 costs 2 mW, so attempt 1 is the design. The CE row now has its
margin, and so do cells 2 and 3. Cell 1 in sample 7 rose from 7.32 to
7.59 mA, 0.01 mA under its 7.6 mA row and over the 7.44 mA aim, because its
own pair drew 1.24 and 1.15 of its area, which alone raises it by
13.9 percent. The replica adds 2.9 percent, QS and QV 2.6, the PTAT core
1.8 and the MOS mirrors 1.2. No change to the reference reaches the
stage's own pair, and a replica of more instances costs power, so the
margin on cell 1 stays short of the aim. A QU of two instances against
sixteen would take the PTAT core's part from 1.6 to about 1.1 percent, but
each instance would then carry 25 uA, the floor of the start-up testbench's
reference check.

### 3.18 Power read on a start that had not settled

The power row read the average supply power from 15 to 20 ns of the start-up
testbench, where the supply current at tt was still 0.979 of its operating
point, so it gave 39.67 mW against 41.46 mW at the operating point
(`signoff sim` of the startup testbench at tt, extracted core, on the bias
law of section 3.17). The testbench now gives the power at its reference
operating point, which its PTAT check and icc_ratio tie to the running
state, and still prints the transient's average as power_end_mw.

## 4 Whole amplifier

### 4.1 Cascade sized at tt only

The embedding and the five L-sections were chosen by a seeded search on a
Python cascade of simulated bare-device Y-parameters, with the CE stage's
own S-parameters, for the lowest S21 from 130 to 150 GHz at tt and K above
1.15 at tt, fast_cold and slow_hot in that model. The schematic run then
gave 15.6 dB lowest and 21.8 dB at 140 GHz at tt, but K of -3.44 at
slow_hot and -2.10 at slow_cold, and 3.5 dB lowest at slow_hot. The model
used fixed bias points per corner, and the RFBA cells alone have K of 0.80
at 140 GHz (cell testbench, tt), so the cascade is stable only with margin
that the corners remove. These rows are open. Each RFBA cell needs K above
1 in band on its own before the matching is re-sized at slow_hot.

### 4.2 Collector ceiling and cell 3 swing

One 81 ohm R_C with a PTAT drop left every cell at Vce 0.62 V at slow_hot.
With R_C at 38 ohm, Vce was 0.91 V, but cell 3 then peaked at 1.574 V at
fast_cold with 0 dBm in (swing testbench, schematic, first-cut networks),
because its swing grew from 0.40 to 0.57 V as the chain's Vce rose. R_C is
now 46 ohm, which gives Vce 0.86 V at slow_hot and a cell 3 peak of
1.492 V. The CE R_C went from 50 to 39 ohm, which gives at most 0.86 V of
collector DC at 1.26 V and 0.74 V at slow_hot (bias testbench).

### 4.3 High-pass interstage sections regenerate above the band

With the re-embedded cells, the first cut's networks (series C, shunt L at
the next collector) gave K of -5.4 near 199 GHz at tt and let the
amplifier oscillate at 206 GHz at fast_cold (sparam and kick testbenches,
schematic). A cell above its Gma peak regenerates into an inductive load at
its base and an inductive source at its collector (input reflection of 1.3
to 1.6 at 175 to 210 GHz with the base open, and of 0.7 to 0.9 with it
shorted, extracted cell block at fast_cold), and a high-pass section
presents exactly that. match_in, match_12 and match_23 are now low-pass
sections (series L, shunt C at the collector) with a DC block and a
400 pH collector choke, so every cell sees capacitive terminations above the
band. match_3o and match_out keep their high-pass form, because the CE
stage is stable on its own from 100 to 300 GHz.

### 4.4 Matching to the drawn core, three attempts at s21_band

Each attempt sized the five sections by a seeded differential-evolution
search (count-bounded) on a cascade of simulated blocks: cell 1 and the CE
stage of the extracted core as two-ports with their outside embedding and
lines (scratch block runs at every corner), and the sections from the
ind_q15 and cap_cmim models. The cascade agreed with the whole amplifier's
sparam testbench within 0.3 dB. Its figures are below, in the order tt,
slow_hot, slow_cold, fast_cold, as the lowest S21 from 130 to 150 GHz.

| attempt | sections | lowest S21 (dB) | K |
|---|---|---|---|
| 1 | first-cut high-pass sections, re-sized | 10.8, 5.9, 10.0, 12.2 | under 0 at tt, slow_cold and fast_cold |
| 1, held stable | the same, with K of at least 1.05 (1.15 at fast_cold) and every interface loop under 0.85 | 0.4, -1.1, 0.4, 1.3 | above 1 |
| 2 | all four input-side sections low-pass | 10.5, 3.7, 9.9, 11.4 | above 6 |
| 3 | low-pass except match_3o, with the DC blocks sized too, then a local search | 11.48, 4.73, 10.85, 12.85 | above 41 |

Attempt 3 is the design. On the whole amplifier (sparam testbench,
extracted core) it gives 11.47, 4.65, 10.83 and 12.83 dB. Cells with L_s of
31 pH (more MAG at 130 GHz) and a CE L_p of 200 pH (its peak at 117 to
120 GHz) were also tried in the cascade and gave 0.3 to 1 dB less at the
band minimum, because the band's slope grew. slow_cold stays 0.17 dB short
of the row.

### 4.5 The gain at slow_hot is out of reach with three cells

At slow_hot the stages alone give at most 1.93 dB (each RFBA cell, cell
testbench, schematic) and 4.17 dB (CE stage, ce testbench, extracted core)
of MAG at 130 GHz, which is 9.96 dB for the four stages with lossless
conjugate matching and no lines, under the 11 dB row before any network
loss. The whole amplifier reaches 4.65 dB (sparam testbench, extracted
core). The stability rules set the stage gains: each cell must keep K of at
least 1.05 up to 150 GHz at every corner, and the fast_cold cell sets how
close to the band its Gma peak may come (K of 0.96 at 150 GHz with 2 pH
less of L_s, extracted core). s21_band stays unmet at slow_hot. A fourth
RFBA cell would add at most 2 dB there and departs from the three cells of
the specification, so it was not added.

### 4.6 A large interstage DC block slows the start

With a 1 pF DC block in match_12 and match_23, the 10 ns ramp at slow_cold
reached only 0.81 of the operating supply current at 20 ns, with 1.2 mV of
settling at rf_out (start-up testbench, extracted core). The block hangs
the next collector on the previous cell's base, which charges through R_B
with the cell's Miller gain, about 1 kohm times 1 pF times 12. The blocks
are now part of the matching (72 and 61 fF), and the ratio became 0.92.
The output DC block went from 3 pF to 1 pF, because the CE collector still
settles by a few mV per ns at 15 to 20 ns at slow_cold and its block
coupled that into the load (1.19 mV at rf_out with 3 pF, 0.26 mV with
1 pF).

### 4.7 Stage-current windows over mismatch

S21 at 140 GHz moves with the RFBA cells' current: with all three cells'
current raised by 15 percent and lowered by 13 percent (replica area
altered, sparam testbench at tt, extracted core) it moved by +0.62 and
-0.65 dB, about 0.045 dB per percent. The CE current moved it by only
0.03 dB for 15 percent. Half of the 2.4 dB between the typical 16.4 dB and
the 14 dB row, 1.2 dB, was given to the bias, which allows 27 percent on the
cells, so each stage's current over the 30 samples is held to 0.73 to 1.27
of its typical value. Over the samples the cells spread from 4.30 to
8.06 mA (sigma 0.68 to 0.79 mA, bias testbench), so cells 1 to 3 each have
one or two samples outside, and the rows are open. The spread comes from the
kit's 10 percent area mismatch on the replica QRF and on each cell, whose two
HBTs the extracted core merges into one device with one draw. Over the same
samples S21 at 140 GHz follows the cells' total current with a slope of
0.53 dB per mA (correlation 0.73), twice the bias-only sensitivity, because
the area draw also moves each cell's capacitances.

### 4.8 S21 at 140 GHz over mismatch, three attempts

| attempt | design | typical (dB) | worst of 30 (dB) |
|---|---|---|---|
| 1 | the sections of attempt 2 in 4.4, with 1 pF interstage DC blocks | 16.4 | 13.49 |
| 2 | DC blocks sized into the matching (the design) | 16.15 | 13.91 |
| 3 | sections re-sized for the most gain at 140 GHz | 16.36 | 13.86 |

All from `signoff run signoff/koulane.toml` (extracted core, tt). Attempt 3
raised the typical figure but not the worst sample, and cost 0.11 dB of the
band minimum at tt, so the design returned to attempt 2. The worst sample
(sample 16) has cells 2 and 3 at 4.3 and 5.0 mA. The remaining levers are a
replica built of several HBT instances and emitter degeneration of the
cells, which would take most of the 67 mV left under the vc_peak row at
fast_cold.

### 4.9 Mismatch rows on the drawn devices

The rows of 4.7 and 4.8 were judged on a netlist that merged each cell's
two HBTs into one device (6.6), with one-instance replicas. With the drawn
devices simulated and each replica built of two Nx = 1 instances (half a
cell and a quarter of the CE stage, with 2 R_B and 4 (R_B + R_S) copies and
replica PMOS of twice the width), the same 30 seeds give the figures below
(`signoff sim signoff/koulane.toml bias sparam --corner tt --samples 30`,
extracted core).

| figure | one-instance replicas | two-instance replicas |
|---|---|---|
| S21 at 140 GHz, worst of 30 (dB) | 14.11 | 14.12 |
| sigma of S21 at 140 GHz (dB) | 0.86 | 0.81 |
| RFBA cell currents (mA) | 4.43 to 7.06 | 4.42 to 7.07 |
| sigma of the cell 1, 2 and 3 currents (mA) | 0.70, 0.57, 0.64 | 0.61, 0.55, 0.60 |
| CE current (mA), sigma | 8.12 to 12.32, 0.97 | 7.59 to 12.43, 1.2 |
| reference current (uA), sigma | 44.4 to 54.7, 2.4 | 44.4 to 54.6, 2.4 |

s21_140 and the three cell current mismatch rows are met. The worst sample
(26) has cells 1 and 3 at 4.42 and 4.44 mA with cell 2 at 5.07 mA and a
typical reference, so the replica's and the cells' own area draws set it.
The reference current's own spread (4.8 percent, from its single-instance
diode QU against eight QA to QH) now stands beside them. The margin to the
4.4 mA limit is small, so a later change that moves the cells' typical
current down will show there first. The CE current's spread did not fall
with its two-instance replica (sigma 1.2 against 0.97 mA, still inside
7.3 to 12.7 mA). Its cause was not traced, and 30 samples estimate a sigma
only to about 13 percent.

### 4.10 Band minimum at 150 GHz at the slow corners

The analysis of 4.5 bounds slow_hot at 130 GHz, but on the drawn devices
the lowest S21 from 130 to 150 GHz lies at 150 GHz at slow_hot and
slow_cold and at 130 GHz at tt and fast_cold (sparam testbench, extracted
core). The gain budget record (`make record-budget`, model block runs on
the drawn devices) splits the model's S21 at each corner's band minimum as
below.

| item | tt, 130 GHz | slow_hot, 150 GHz | slow_cold, 150 GHz | fast_cold, 130 GHz |
|---|---|---|---|---|
| four stages, MAG summed (dB) | 17.26 | 13.00 | 20.48 | 22.27 |
| loss to mismatch (dB) | -3.58 | -7.24 | -8.62 | -6.99 |
| dissipation in the sections and lines (dB) | -1.78 | -1.48 | -1.51 | -2.00 |
| S21 of the model (dB) | 11.91 | 4.28 | 10.35 | 13.27 |

At the slow corners the stages have more MAG at 150 GHz than the row needs,
and most of it is lost to mismatch, chiefly at cells 1 and 2 (2.4 to
3.0 dB each), because the sections were sized for tt and fast_cold at
130 GHz and drift with cap_cmim at its high end. Section 4.11 sizes the
networks against the worst band point over every corner.

### 4.11 Networks sized over every corner, four attempts at slow_hot

The five sections and the cells' L_p and L_s were sized by a search over
the corners at once (koulane/networks.py, `make record-networks`). The
stages stay as the model's block runs simulate them on the drawn devices,
and the sections, feed chokes and cell embedding are rebuilt from the
cap_cmim equation and the ind_q15 card with cap_cmim moving with each
corner, so that one candidate is judged at every corner in a few
milliseconds. With the landed values the search's cascade reads 11.90,
4.25, 10.31 and 13.28 dB at tt, slow_hot, slow_cold and fast_cold, against
11.83, 4.14, 10.25 and 13.18 dB for the whole amplifier (sparam
testbench, extracted core). Every attempt holds tt, slow_cold and
fast_cold at 11.5, 11.0 and 12.5 dB plus 0.25 dB, S11 and S22 at -6.3 dB,
K of the amplifier at 1.05 from 1 to 300 GHz and S21 at 140 GHz at tt at
16.3 dB (the 30-sample row lost 2.2 dB to mismatch in section 4.9), and
then lifts slow_hot. Each attempt ran with two seeds, which agree within
0.05 dB at slow_hot. The record's block runs were made before the bias
replica's emitter resistor RERF was shortened from 3.95 to 3.60 um for the
final L_s, which moves the stages' bias by well under 1 percent. The table gives the lowest S21 from 130 to 150 GHz
of the better seed (network search record of 2026-12-20 on commit 8291268, model).

| attempt | freedom | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| landed | | 11.90 | 4.25 | 10.31 | 13.28 |
| 1 | the five sections, DC blocks no larger than the landed ones | 11.85 | 4.96 | 11.18 | 13.33 |
| 2 | as 1, with the feed chokes at 400 pH or less and DC blocks of up to 1.5 times the area | 11.92 | 5.06 | 11.23 | 13.28 |
| 3 | as 1, with one L_p and one L_s for all three cells, each cell's K held at 1.10 (model) at the sign-off corners, fast_cold_slow_rc and slow_mos_fast_hbt | 12.26 | 5.78 | 11.62 | 13.59 |
| 4 | as 3, with L_p and L_s held at 37.5 and 36.5 pH and the output shunt inductor at 57 pH | 11.89 | 5.63 | 11.25 | 13.29 |

The sections alone reach 5.0 dB at slow_hot. Larger DC blocks and smaller
feed chokes add 0.1 dB, and DC blocks larger than the landed ones would
need the start-up rows shown again, so attempt 2 was not taken. The
embedding adds the most, because a larger L_p with a larger L_s keeps
each cell's MAG at 150 GHz and its K at fast_cold_slow_rc. A candidate of
attempt 3 from an earlier run of the search on the same stages (L_p of
38.1 pH, L_s of 39.1 pH) gave 12.21, 5.53, 11.57 and 13.59 dB on the whole
amplifier (sparam testbench, extracted core), but took the cell collectors
over the 1.5 V peak row at fast_cold (section 4.12). Attempt 4
was the design until section 4.14. On the whole amplifier it gave 11.80, 5.48, 11.18 and
13.19 dB, with S11 of at most -6.40 dB at fast_cold and a lowest K of 27.80
(`signoff sim` of sparam at the four corners, extracted core), so the row
is met at tt, slow_cold and fast_cold. slow_hot stays 0.02 dB under its
5.5 dB target and 5.52 dB under the row. Its analysis is the budget of
section 4.13.

### 4.12 A larger L_s lifted the cell collectors over the peak row

With attempt 3's embedding (L_p of 38.1 pH, L_s of 39.1 pH) cell 2 peaked
at 1.527 V and cell 3 at 1.502 V with 0 dBm at 150 GHz at fast_cold and
1.26 V, and the CE collector at 1.496 V at 130 GHz (swing_150 and
swing_130 testbenches, extracted core). On commit 38eb1f2, before the
networks changed, cells 2 and 3 peaked at 1.418 and 1.489 V at 150 GHz,
and the highest peak at 130 GHz was 1.461 V (the same testbenches).
The peaks come from the drive, not from the small-signal gain. The
search's cascade put cell 2's small-signal swing 14 percent under the
landed one, but with the larger L_s the drive pulls cell 2's collector
down by 49 mV less (0.893 against 0.844 V under drive), and the clipped
swing rises on top. R_C cannot lower the collectors, because cell Vce at
slow_hot is at its 0.85 V row (section 3.16).

The fix was read on scratch copies of the three swing decks, with the
sections and embedding edited in their netlists. With L_p and L_s held and
the sections searched again, the cells peaked at 150 GHz at 1.475 V (36.5
and 34.5 pH), 1.495 V (37.5 and 37.5 pH) and 1.480 V (37.5 and 36.5 pH),
while the CE collector peaked at 1.483 to 1.499 V at 130 GHz in every
case. A larger output shunt inductor lowers the CE peak (1.457 V at
57 pH, 1.447 V at 60 pH, from 1.484 V at 51 pH), at 0.05 dB of slow_hot's
band minimum. Attempt 4 holds L_p, L_s and that inductor at 37.5, 36.5 and
57 pH. Its highest peaks at fast_cold are 1.482 V at 150 GHz (cell 2),
1.424 V at 140 GHz and 1.458 V at 130 GHz (CE) (`signoff sim` of the swing
testbenches, extracted core). The swing testbenches run about a minute
each, too slow for the search, so the peak is not among its constraints.

### 4.13 Gain budget at slow_hot's band minimum

On the design of section 4.11 the gain budget record (`make
record-budget`, model block runs on the drawn devices) splits the model's
S21 at each corner's band minimum as below. The band minimum now lies at
130 GHz at every corner but slow_hot.

| item | tt, 130 GHz | slow_hot, 150 GHz | slow_cold, 130 GHz | fast_cold, 130 GHz |
|---|---|---|---|---|
| four stages, MAG summed (dB) | 17.15 | 14.22 | 15.17 | 21.67 |
| loss to mismatch (dB) | -3.62 | -7.24 | -2.33 | -6.56 |
| dissipation in the sections and lines (dB) | -1.65 | -1.36 | -1.59 | -1.84 |
| S21 of the model (dB) | 11.88 | 5.62 | 11.25 | 13.28 |
| S21 of the whole amplifier (dB) | 11.80 | 5.48 | 11.18 | 13.19 |

At slow_hot and 150 GHz each cell has 3.62 dB of MAG and the CE stage
3.35 dB. With the present dissipation and every stage conjugately matched
the cascade could give 12.86 dB there, so the row is a matching limit. Of
the 7.24 dB lost to mismatch, 2.73 dB is at cell 1 and 2.04 dB at cell 2.
The same sections must give tt, slow_cold and fast_cold their gain at
130 GHz, where the cells' optimum terminations lie elsewhere, and in every
attempt of section 4.11 S11 at fast_cold sits at its -6.3 dB bound. The
four attempts move slow_hot from 4.25 dB to between 4.96 and 5.78 dB
(model) with those corners held. Scratch runs of the same search with the
landed embedding, weighing slow_hot's 5.5 dB target like the other
corners' targets, reached 5.28 and 5.38 dB at slow_hot only with slow_cold
at 10.81 and 10.88 dB and tt at 11.33 and 11.46 dB (model). s21_band at
slow_hot therefore stays on the pending list at 5.48 dB, 5.52 dB under the
row, as the analysis of the design review (finding 31) expected.

### 4.14 Band minimum of typical transistors at 85 C

The sign-off corners took typical transistors at 27 C only, and the
crossed corners paired 85 C with slow or fast HBTs only, so no testbench
ran typical transistors hot. There the attempt 4 design of section 4.11
gave a lowest S21 of 10.38, 10.50 and 10.61 dB at 1.14, 1.20 and 1.26 V
and 85 C, all at 130 GHz, under the 11 dB row (sparam testbench, extracted
core). At 130 GHz the cascade loses about 1.4 dB between tt and 85 C at
1.14 V, while the design held 0.80 dB over the row at tt. The model's
budget at tt_hot and 130 GHz was 14.96 dB of stage MAG (3.04 dB a cell and
5.83 dB for the CE stage, against 3.44 and 6.84 dB at tt), 2.91 dB lost to
mismatch and 1.58 dB dissipated (model block runs of the then landed
design). The loss is the HBTs' own. The cells draw 5.96 mA at tt_hot
against 6.00 mA at tt, and the CE stage gains only 0.30 dB at 130 GHz from
the 1.14 V to the 1.26 V supply at 85 C (ce testbench). More current hot is
not available, because trim code 11 buys 0.18 dB at tt with 4 percent more
current, so the row would need about 14 percent, while cell 1 already
draws 6.89 mA of its 6.9 mA row at fast_hot_high.

The corner tt_hot (typical transistors and passives, 1.14 V, 85 C) was
added to signoff/koulane.toml, where s21_band and s21_band_met are judged,
and to the network search's targets at 11 dB. The search of section 4.11
was run again from attempt 4's candidate with tt_hot held. Each line below
is the better of two seeds (scratch runs of koulane/networks.py on the
model's block runs at every corner, model, except where the whole
amplifier is named).

| try | freedom | tt_hot | slow_cold | slow_hot | why it was left |
|---|---|---|---|---|---|
| A | the five sections, L_p, L_s and the output shunt inductor held | 11.19 | 11.19 | 5.03 | tt_hot and slow_cold short of the 11.25 dB target, and slow_hot 0.60 dB lower, more than a tenth of its listed 5.48 dB |
| B | as A, with L_p and L_s free from 20 to 60 pH | 11.27 | 11.45 | 5.54 | L_s of 40.0 pH, with which cell 2 peaked at 1.532 V at 150 GHz at fast_cold and 1.26 V (swing_150 testbench, extracted core) |
| C | as B, with the CE stage's boosting inductor free and its K held at 1.10 from 100 to 300 GHz | 11.08 | 11.12 | 5.21 | no gain over B or D; the CE stage's tuning is no lever |
| D | as B, with L_p from 30 to 45 pH, L_s from 30 to 37 pH and a model margin of 0.15 dB in place of 0.25 dB | 11.15 | 11.24 | 5.18 | the design |

With D's values in a scratch copy the whole amplifier gave 12.57, 11.05,
5.05, 11.16 and 14.26 dB at tt, tt_hot, slow_hot, slow_cold and fast_cold,
S11 of -6.36 dB at fast_cold, and collector peaks at fast_cold and 1.26 V
of 1.472 V at 150 GHz (cell 1), 1.425 V at 140 GHz and 1.456 V at 130 GHz
(CE collector) (`signoff sim` of sparam and the three swing testbenches,
extracted core). The same search with the 0.25 dB margin gave 11.13, 11.11
and 4.93 dB at tt_hot, slow_cold and slow_hot on the whole amplifier, which
took slow_hot more than a tenth under its listed figure, so it was left.
D is attempt 5 of koulane/networks.py, and the design takes its seed 1
candidate from the scratch run on the attempt 4 design's block runs. The
network search record (`make record-networks`), run afterwards on the
present design's block runs, differs from those in the last digits of the
stages' bias coupling, so its differential evolution took another path.
Its attempt 5 ends at 11.15, 11.26 and 5.14 dB at tt_hot, slow_cold and
slow_hot, and the design's own values read 11.15, 11.24 and 5.18 dB on the
same block runs (scratch evaluation, model). D moves the three interstage
sections by a few percent, the input series inductor from 51.7 to 48.6 pH, the output shunt inductor from 57.0 to
58.4 pH and L_s from 36.5 to 36.9 pH, and takes the cell 3 base feed
inductor of match_3o from 341 to 658 pH, where the band gain moved little
between 550 and 990 pH. The bias replica's RERF stays sized for 36.5 pH,
5 mohm under twice L_s's DC resistance, which moves a stage current by
well under 0.1 percent.

In the CI run of commit d155d6b the kick testbench could not judge the
low band of one of the 30 samples at tt (sample 26). A ring at 11.77 GHz,
which decayed to 0.075 every 0.9 ns at every node, left 17 pV unfitted at
the CE collector, over the 10 pV floor, so kick_low_band_mismatch had no
figure there. The ring is match_3o's shunt inductor, now 658 pH, with the
0.34 pF cell 3 base decoupling C2, damped only by the inductor's own
resistance. At 341 pH it sat at 14 to 15 GHz and the stages damped it
(finding 41 of the design review), but 341 pH costs 0.27 dB at tt_hot
(scratch evaluation, model). A 10 ohm rppd in series with C2 damps it, and
the slowest low-band component is the supply's 1.10 GHz ring again, at
0.067 to 0.082 every 0.9 ns over the 30 samples (kick testbench on a
scratch copy, extracted core). A 20 ohm one cost 0.03 dB at tt_hot, the
10 ohm one costs 0.02 dB. The network search's base3 section in
koulane/networks.py leaves the resistor out, so its figures read about
0.02 dB high there.

With the resistor the band minimum at 85 C is 11.03, 11.16 and 11.29 dB at
1.14, 1.20 and 1.26 V, and 12.47 and 12.64 dB at tt at 1.14 and 1.26 V
(`signoff sim` of sparam with `--at`, extracted core). slow_hot's band
minimum fell from 5.48 to 5.04 dB, and the listed crossed figures moved
from 6.58, 5.54 and 6.84 dB to 6.14, 5.30 and 6.49 dB at slow_hot_high,
slow_hot_fast_rc and fast_mos_slow_hbt, each by less than a tenth, and from
8.73 to 9.49 dB at slow_cold_fast_rc (Touchstone files of `make
touchstone` on commit 87389f0). The gain budget record (`make
record-budget` on commit 87389f0, model) gives 14.82 dB of stage MAG,
2.24 dB lost to mismatch and 1.46 dB dissipated at tt_hot and 130 GHz, and
14.01, 7.55 and 1.28 dB at slow_hot and 150 GHz.

The kit draws each device's mismatch in netlist order, and the resistor
lies ahead of bias_gen, so the CI run of commit 87389f0 drew every later
sample anew. In its sample 8 cells 1, 2 and 3 drew 7.68, 7.69 and 7.39 mA
against a replica current of 3.06 mA, over the 7.6 mA row of cells 1 and
2, where the draws before gave at most 7.59 mA (bias testbench over 30
samples, extracted core). The spread, a sigma of 0.61 mA for cell 1, is
the bias generator's own, and section 3.17 records the attempts at it. The
two rows stand on the pending list. No device was moved to put the old
draws back, because that would choose the sample set instead of narrowing
the spread.

The new corner also shows the lowest cell Vce at 0.846 V at tt_hot, under
the 0.85 V row, because the cells draw their typical current through R_C
at 1.14 V (bias testbench, extracted core). Section 8.2 gives the window
of R_C, which this corner narrows further, and the row stands on the
pending list.

### 4.15 CE collector peak read at a coarse step

With 0 dBm available at 130 GHz at fast_cold and 1.26 V, the CE stage
clips, and its collector peaks about 0.64 V over its DC under drive. That
DC sits over the 0.842 V operating point, because the clipped stage draws
less collector current on average and its base takes rectified current
through R_B and R_S. The swing testbenches (0.2 ps, reltol 1e-4) read the
peak at 1.456 V on DC 0.818 V. Scratch copies of the swing_130 deck on the
extracted core of commit d53da69, with the peak over the last 0.5 ns of
2 or 2.5 ns, read it as follows.

| step (ps) | trapezoidal, reltol 1e-5 (V) | trapezoidal, reltol 1e-6 (V) | gear, reltol 1e-6 (V) |
|---|---|---|---|
| 0.1 |  | 1.502 |  |
| 0.05 | 1.486 | 1.502 | 1.498 |
| 0.025 | 1.497 | 1.502 | 1.498 |
| 0.02 |  | 1.502 |  |
| 0.015 |  | 1.506 |  |
| 0.0125 | 1.507 | 1.508 | 1.504 |
| 0.00625 |  | 1.517 |  |

The rows at reltol 1e-5 and 1e-6 use an abstol of 1e-14 and 1e-15 A and a
vntol of 1e-8 and 1e-9 V. Down to 0.02 ps at reltol 1e-6 the figure stays put
and the run time barely changes, which points to steps set by the
truncation error rather than by the maximum step. Below that the figure
rises by 6 to 8 mV at each halving with either method.
The rise is not thermal, because it is the same with self-heating off
(1.492, 1.500 and 1.508 V at 0.05, 0.025 and 0.0125 ps, reltol 1e-5), and
a 4 ns run moves the peak by under 2 mV after 2 ns. Whether the
quasi-saturation charge causes it is not known. With npn13G2's qco 1000
times larger, the run at 0.025 ps stopped at 29 ps with a time step too
small in cell 3's HBT, and the run at 0.0125 ps read 1.496 V against
1.508 V, so that charge moves the figure. Its cause is not found, and no step-converged figure has been shown. The swing_resolved testbench therefore reads the
peak at 0.025 and 0.0125 ps at reltol 1e-6 and adds the spread between the
two, and row vc_peak_resolved_130 holds that sum under 1.5 V. On the
design before the change below, those two steps read 1.502 and 1.508 V,
1.515 V with the spread, so the row fails there.

Three attempts lowered the peak. Each was read on scratch copies, with
the peak at reltol 1e-6 and a step of 0.025 to 0.1 ps, where it does not
depend on the step, and the band minimum from the sparam testbench
(extracted core).

| attempt | change | CE peak (V) | band minimum at tt_hot (dB) | at slow_hot (dB) |
|---|---|---|---|---|
| before | | 1.502 | 11.03 | 5.04 |
| 1 | R_C from 39.0 to 42.0 ohm (3.61 um) | 1.469 | 10.94 | 4.93 |
| 2 | R_B from 1.14 to 0.58 kohm, with the CE replica's base resistors scaled to match | 1.489 | 10.95 | 4.93 |
| 3 | R_C of 40.3 ohm (3.45 um) and the output shunt inductor from 58.4 to 62 pH | 1.471 | 11.02 | 4.96 |

Attempts 1 and 2 take tt_hot under its 11 dB row, which holds there
now, so they were left out. In attempt 3 each 0.04 um of R_C
lowers the peak by about 5 mV and the band minimum at tt_hot by 0.012 dB,
and each pH of the shunt inductor gains 0.006 dB at tt_hot and costs
0.008 dB at slow_hot, while it also lowers the peak. R_C alone at 3.45 um
gave 1.488 V and 10.997 dB at tt_hot. Attempt 3 is the design. At 0.025
and 0.0125 ps the CE collector peaks at 1.471 and 1.478 V, a spread of
7.7 mV, and at 0.00625 ps at 1.487 V. With 0 dBm at 150 GHz the cells
peak at 1.479, 1.485 and 1.483 V (cells 1 to 3, 0.025 ps, 3 ns, reltol 1e-6) and at
1.473, 1.492 and 1.486 V at 0.0125 ps, and at 140 GHz the highest peak is 1.431 V
(CE, 0.0125 ps). Cell 2's 1.492 V at 150 GHz lies 7.7 mV under 1.5 V,
no more than the 130 GHz spread, and its own spread between the two steps
is 7.6 mV, so at 150 GHz the peak is not shown under 1.5 V by more than
the spread. Over the 3 ns run that peak still falls by about 3 mV every
0.5 ns. At the crossed corners fast_hot_low and fast_hot_high (fast
transistors and passives at 85 C, swing at 1.26 V) the swing_150 testbench
reads 1.490 V (crossed-corner record of commit 3e8a0b2), and at 0.025 and
0.0125 ps cell 3 peaks at 1.492 and 1.495 V and cell 2 at 1.489 and
1.483 V (scratch copy of that run, 3 ns, reltol 1e-6), so there too the
peak is not shown under 1.5 V by more than the spread. The 150 GHz drive
at the two steps takes about 25 minutes, more than CI's time allows beside
the 130 GHz row, so it is not a row yet and stands on the pending list. The swing testbenches read 1.426, 1.425 and 1.472 V at
130, 140 and 150 GHz (`signoff sim` at fast_cold and 1.26 V, extracted
core). The CE collector DC at 1.26 V falls to 0.830 V at fast_cold and is
at most 0.850 V (slow_cold), and the CE stage's Vce at slow_hot falls from
0.74 to 0.73 V (bias testbench, extracted core).

In the CI run of commit c0d088b the swing_resolved testbench read the
CE collector at 1.471 and 1.478 V, 1.486 V with the spread, and the band
minimum was 12.56, 11.02, 4.96, 11.10 and 14.29 dB at tt, tt_hot,
slow_hot, slow_cold and fast_cold (extracted core). The listed crossed
figures moved from 6.14, 5.30 and 6.49 dB to 6.08, 5.21 and 6.42 dB at
slow_hot_high, slow_hot_fast_rc and fast_mos_slow_hbt, and stayed at
9.49 dB at slow_cold_fast_rc (Touchstone files of `make touchstone` on
commit 3e8a0b2).

The network search record was not rerun. Its attempt 5 holds the output
shunt inductor at 58.4 pH and the CE stage at R_C of 39 ohm.

## 5 Stability

### 5.1 The first cut oscillates at 172 GHz

The kick bench (`signoff sim signoff/koulane.toml kick --corner tt`, on the
schematic of the first cut) reads a growth of 0.99 between its two late
windows, with rf_out in a limit cycle of 0.26 V peak-to-peak at 171.7 GHz.
Its record shows the kick growing tenfold every 100 ps, from 0.53 mV
peak-to-peak between 0.1 and 0.2 ns to 0.27 V by 0.4 ns. The S-parameter
sweep of the same circuit gives K of 1.90. The three start-up benches, now
trapezoidal with a 0.2 ps step, read the same oscillation at tt as 278 mV
(10 ns ramp), 257 mV (2 ns ramp) and 254 mV (held core) of ripple at
rf_out, where the earlier gear bench with a 10 ps step read 0.93 mV. The
cause is the cell embedding: each RFBA cell alone passes K of 1 near
135 GHz (K of 0.80 at 140 GHz, cell bench at tt), so the cascade's gain was
regeneration.

### 5.2 The kick testbench missed weak modes

The earlier kick testbench read any late envelope under 1 uV as a growth of
0. With the planted fault cell2_ls_decade at slow_cold (growth 1.42 every
0.9 ns) and its kick cut from 0.1 mV to 1 uV, it read early 0.40 uV, late
0.57 uV and a growth of 0, so it passed an oscillating amplifier. The
floor was there because a straight-line detrend left 1 to 2 nV of
operating-point drift. The testbench now subtracts an unkicked run of the
same deck (one ngspice run, alterparam and reset between the two
transients, so both share the operating point and the mismatch sample),
judges rf_out, rf_in, every RFBA base and collector and the CE collector,
and splits the difference at 20 GHz. Above it the envelope growth from
0.8 to 1.1 ns to 1.7 to 2.0 ns is judged against the kick rows. From 1 to
20 GHz a matrix-pencil fit of the low-passed difference gives each
component's growth, and an own row requires every one to decay, because the
bench supply's ring (1.1 GHz here, 0.07 per 0.9 ns) decays slowly and would
fail the 0.1 limit at a pV floor. The twin runs in the kick testbench's
own deck rather than as a testbench of its own, because signoff's
testbenches share no results. That doubles the kick's CPU time to about
63 s a corner, and the whole CI run took 21 min on 8 cores.

Once the response has died, the residue above 20 GHz is under 0.24 pV at
tt, slow_hot and slow_cold and up to 1.6 pV at fast_cold (kick testbench,
extracted core), and the low-band fit leaves at most 0.7 pV, so the floor
is 10 pV. The runs are written with 16 digits, because wrdata's default 11
leave a 10 pV step on a 0.9 V node. The kick is 5 mV: from 5 to 10 mV every
node's peak doubles within 0.03 percent and every early envelope over the
floor within 0.44 percent at tt and fast_cold, while at 10 mV cell 3's
collector crosses the floor at tt with a second-order response. Every node
peaks 154 to 158 dB over the floor. A node whose envelopes lie under the
floor in both windows is read as settled only when its peak is at least
60 dB over the floor, and otherwise its figure is withheld, so the row
reads as not measured.

With cell2_ls_decade.patch applied to a copy, the kick testbench at
slow_cold reads a growth of 1.419 with its 5 mV kick and 1.416 with the
kick cut 1000-fold to 5 uV (deck edited in the copy only, extracted core).
The mode rings at 148.3 GHz at every node, and at 5 uV its early envelope
at rf_out is still 2.0 uV, five orders over the floor. The fault stays
listed and must fail kick_growth. On the networks of section 4.11 and the
measure of section 8.5 the fault reads 1.466 at tt and 1.743 at fast_cold
with the 5 mV kick, and 2.039 at tt and 138.9 at slow_cold with the kick
cut to 5 uV, where the mode is still rising out of the kick rather than
sagging in its limit cycle (the same copies, `signoff sim` of the kick
testbench, extracted core).

### 5.3 A drift that draws a low-band pole

Over the 30 samples at tt one sample (8) read 52.6 on kick_low_band, from
a 1.05 GHz component of 24 pV at the CE collector, where a 278 nV drift
follows the kick (`signoff sim signoff/koulane.toml kick --corner tt
--samples 30`, extracted core). Every other node of the same sample showed
only the supply ring at 1.10 GHz, decaying to 0.07. The fit's residue was
0.17 pV, and without that pair the refit missed by about 10 pV at the end
of the window, 0.1 percent of the drift, which a fit of twelve
exponentials leaves from a drift made of many slow poles. Sample 29 read
0.83 from a similar 1.04 GHz component. A component now counts only if the
refit without it misses by the floor and by 60 dB under the node's
low-band swing. The same 31 runs, reduced again, read 0.066 to 0.081, and
a test keeps a growing 1.3 GHz mode that starts 54 dB under such a drift.
No synthetic drift tried (power laws, stretched exponentials, sums of
twenty exponentials, a bend at the window's end) drew the false component,
so the guard's own case rests on sample 8 above, and the test of slow
settling with the supply ring passes with or without it.

### 5.4 Stage K at fast_cold_slow_rc, a trade for each stage

At fast_cold_slow_rc an embedded RFBA cell has K of 0.909 at 150 GHz (cell
testbench, schematic cell), cell 1 of the core 0.925 (core_cell
testbench, extracted) and the CE stage 0.911 at 114 GHz (ce testbench,
extracted), as section 8.1 found. Each stage's knobs were swept at the
four sign-off and ten crossed corners in scratch copies of those three
decks, with the sizes edited in the copies' netlists (the cell's
schematic, the core's extracted netlist). The cost is read as MAG at
150 GHz at slow_hot and slow_cold, where the amplifier's gain binds, and
at 130 GHz at tt and fast_cold.

In the CE stage a shorter R_D is the cheapest knob. Drawn at 1.2 um in
place of 1.79 um (190 in place of 266 ohm at tt), it gives the stage K of
1.059 at fast_cold_slow_rc and at least 1.289 at the sign-off corners
(`signoff sim benches/crossed.toml ce`, extracted core). Its MAG falls by
0.05 dB at slow_hot and 0.06 dB at slow_cold at 150 GHz, and by 0.18 dB
at tt and 0.20 dB at fast_cold at 130 GHz. The lowest S21 of the whole
amplifier from 130 to 150 GHz moves from 11.83 to 11.74 dB at tt and from
4.14 to 4.09 dB at slow_hot (sparam testbench, extracted core). A smaller
C_P costs more gain at 130 GHz (0.43 dB at tt for 2.35 um), a larger C_D
alone does not reach 1.05, and L_p of the stage hardly moves K. R_D is now
1.2 um long. The kick testbench reads a growth of 0.008 at fast_cold and
0.0002 at fast_cold_slow_rc (extracted core).

The RFBA cell is not changed. The core's cell, the stricter of the two
views, needs one of the changes below, each with its lowest K over the
fourteen corners and its MAG change against the landed cell, whose own
MAG is the first row (core_cell testbench, extracted).

| change                     | lowest K | slow_hot 150 | slow_cold 150 | tt 130   | fast_cold 130 |
|----------------------------|----------|--------------|---------------|----------|---------------|
| none                       | 0.925    | 3.30 dB      | 5.44 dB       | 3.30 dB  | 4.03 dB       |
| C_ce 2.95 um               | 1.056    | -0.37 dB     | -0.66 dB      | -0.11 dB | -0.09 dB      |
| L_s 33.8 pH                | 1.069    | -0.12 dB     | -0.36 dB      | -0.12 dB | -0.18 dB      |
| L_p 37 pH and L_s 36 pH    | 1.059    | +0.14 dB     | -0.03 dB      | -0.08 dB | -0.22 dB      |

The single changes cost each cell far more than 0.1 dB at slow_cold. The
larger L_p with a larger L_s keeps the cell's MAG at 150 GHz, but it moves
the cell's port impedances, and with the present networks the whole
amplifier's lowest S21 falls by 0.94 dB at slow_hot and 1.21 dB at
slow_cold (sparam testbench, extracted core). That embedding can only come
with networks resized to it, so cell_stability and core_cell_stability
stay on the pending list at the crossed corners.

The networks were then resized with the embedding (section 4.11), which
is now L_p of 37.5 pH and L_s of 36.5 pH. At fast_cold_slow_rc the cell
has K of 0.938 at 150 GHz (cell testbench, schematic cell) and cell 1 of
the core 0.991 (core_cell testbench, extracted), against 0.909 and 0.925
before (`signoff sim` of benches/crossed.toml and
benches/crossed_core.toml). The embedding that holds 1.05 there (38.1 and
39.1 pH, 1.088 on the cell testbench) takes the collectors over the peak
row (section 4.12), so the two crossed rows stay listed. At the sign-off
corners the core's cell keeps K of 1.067 or more, least at slow_cold.

## 6 Drawn core

### 6.1 Stability lost to the drawn parasitics

The first drawn core gave K of 1.001 at 150 GHz at slow_cold and 1.088 at tt
(core_cell testbench, extracted, cell at 5.78 mA), where the schematic gave
1.162 at the same bias (same testbench, schematic). The cause was three
parasitics. Added one at a time to the schematic (core_cell testbench,
slow_cold), each moved K at 150 GHz as the table below gives.

| added capacitor | change in K at 150 GHz |
|---|---|
| 3.6 fF on p | -0.10 |
| 1.8 fF from c to e | -0.13 |
| 1 fF from b to e | -0.05 |
| 8 fF on c | -0.008 |
| 1.7 fF on e | +0.10 |

The collector metal now keeps 2.7 um and the base strip 1.1 um from the
emitter between the HBTs, C_ce's top plate is reached in TopMetal2, and a
Metal1 shield on the collector net lies under C_p. K became 1.0955 at
slow_cold and 1.174 at tt (extracted).

### 6.2 Layer of the C_p shield

A shield under C_p moves the bottom-plate capacitance from p to c. On Metal1
it gave K of 1.0955 at slow_cold (extracted). On Metal3 it gave 1.077, and
on Metal4 1.052, because the c to p capacitance grows to 7.2 and 18.6 fF
and acts as extra C_p. Metal1 was kept, at the cost of 20.5 fF from c to
ground.

### 6.3 rppd without EXTBlock

Magic's rppd has no EXTBlock (111/0), so LVS saw no resistor.
layout/extblock.py adds one box over every cell that holds PolyRes.

### 6.4 Drawing-script failures

Tcl integer division (7/2 = 3) placed C_D's MIM 0.2 um from C_P's (MIM.b)
and drew Metal2 slivers (M2.a), so halves are divided by 2.0. A TopVia2 of
1.5 um on the 2.9 um C_P got no cut, so C_P's top plate floated in LVS, and
the via now covers the whole plate inside the bus. TopMetal1 gaps under
1.64 um between same-net shapes were filled. The substrate-contact strip
broke Cnt.c and Cnt.g2 at its ends and now has pSD drawn 0.1 um around it.

### 6.5 Stages moved by the drawn core

With the drawn leads (3 pH in each RFBA cell, 4 pH in the CE stage, in
place of the estimated 5 pH) and the extracted wiring, the RFBA cell's K at
fast_cold fell to 0.96 at 150 GHz, and the CE stage's MAG peak rose from
125 to 135 to 138 GHz (scratch two-port runs of the extracted core at every
corner). L_s went from 31 to 33 pH, so that L_s and its lead stay at 36 pH,
which gives K of 1.19 to 1.28 from 100 to 150 GHz. The CE's L_p went from
148 to 175 pH, which puts its peak at 124 to 128 GHz, with K of 1.21 or more
from 100 to 300 GHz (ce testbench, extracted core).

### 6.6 Parallel HBTs merged in the simulated netlist

The netlist that signoff extracts for the drawn core merged each RFBA
cell's two drawn Nx = 2 HBTs into one Nx = 4 device, while the CE stage's
two Nx = 4 HBTs stayed two (`signoff extract signoff/core.toml core`,
read device by device). Its LVS classes the RFBA pair and the CE pair
alike (4 and 8 emitters), so the difference lies in signoff's own netlist
writer and is not under the project's control. The merge mattered, because
the kit scales each HBT's substrate network with Nx and draws one 10
percent area mismatch per instance. The testbenches now simulate the
project's own extraction (`make layout`, layout/extract.tcl,
layout/hbt_sites.py and layout/extracted.py), which is Magic's flat
capacitance extraction with each drawn npn13G2 kept as one device of its
drawn Nx and its emitter on its stage's emitter port. signoff takes it
through the `extracted` key of both configurations and matches it to the
schematic before each run. It holds the same 288.6 fF of wiring as
signoff's own. The netlist read in build/signoff/koulane.sim.sparam holds
eight npn13G2 (six of Nx = 2, two of Nx = 4).

On the drawn devices (sparam testbench, extracted core, `signoff sim`)
the lowest S21 from 130 to 150 GHz went from 11.47, 4.65, 10.83 and
12.83 dB to 11.82, 4.14, 10.25 and 13.17 dB at tt, slow_hot, slow_cold and
fast_cold, and the worst of the 30 samples of S21 at 140 GHz from 13.91 to
14.11 dB (sigma 0.86 dB), with the one-instance replicas. The RFBA cell
currents over the same samples went from 4.30 to 8.06 mA to 4.43 to
7.06 mA (bias testbench). RFBA cell 1 of the extracted core keeps K of
1.175 at slow_cold (core_cell testbench, `signoff run signoff/core.toml`).

### 6.7 Floating metal in the extraction

The first own netlist left ten pieces of drawn metal that touch no device
(shield and stub pieces) on nets with capacitors only. The model's stage
deck then met a singular matrix at one of them, its operating point fell
back to a transient one, and the stages ran 13 percent low in current,
which put the model 0.70 dB under the amplifier at tt and stopped the
slow_cold run (model testbench, extracted core). Each such net now gets
1e15 ohm to ground, as signoff's own netlist does, and the model agrees
within 0.11 dB at every corner.

## 7 Cascade model

### 7.1 Noise analysis on a node that does not exist

The first stage_140 deck named its sources and loads by stage number (vsrc1,
load1) while its noise loop used the stage names (vsrc_cell1). ngspice
accepted `noise v(loadcell1) vsrccell1`, stepped gmin and then stopped with
an internal CKTunsetup error, with no word about the missing node. The deck
now names every element by stage name, and the model reads every inoise
value it needs from the deck's output or fails.

### 7.2 Transients that could not start at slow_hot

With every inductor at Q = 12.5 (inductor-Q record), the drive transients of
stage_140 at slow_hot and slow_cold stopped at 3 to 18 fs with "timestep too
small" in the bias generator's HBT QA, for 13 of the 26 drive levels, and
for all of them once the drive was delayed by 1 ps. The direct Newton
operating point of each transient was a poor start for the first
trapezoidal step. With `noopiter`, which takes the operating point by gmin
stepping alone, all 26 runs complete, and at tt the waveforms agree with the
earlier ones to nine digits. ngspice writes what it has after an aborted
transient, so the model now also fails on "timestep too small" and
"simulation(s) aborted" in the log, where it had failed only later, on a
waveform shorter than its Fourier window.

On the bias law of section 3.17 the same stop came back at slow_hot, at
0.5 to 4 fs with the trouble again in QA, for one or two of the 26 drive
levels in some builds of the extracted core and not in others (`signoff
sim` and `signoff run` of the model testbench at slow_hot, extracted
core). The netlists of the builds hold the same elements in another order,
because Magic's extraction does not keep its order from one build to the
next. Which level stopped also moved with the levels run before it, so the
first step sat at the edge of convergence. Raising ngspice's iteration
limit per time point (itl4) to 200 mended one build and not the next. To
test a mend on many orderings, the slow_hot deck was rerun with the core's
capacitors shuffled by 24 fixed seeds (scratch copies of the run folder of
one build). With itl4 at 200 alone 3 of 9 orderings stopped (the build's
own and 2 of 8 shuffles), with itl4 at 1000 2 of 9, and with a tighter
reltol of 1e-5 4 of 9. With gmin at 1e-15 in place of ngspice's 1e-12 the
build's own ordering and all 24 shuffles complete, and so do tt,
slow_cold and fast_cold in three orderings each. The model's figures at the
four corners (`signoff sim` of the model testbench) agree with those of
the CI run on commit 1c702dd to four digits (op1db 0.913, -1.665,
-0.039 and 2.629 dBm, nf_db and model S21 unchanged), so the drive
transients now run with gmin at 1e-15.

### 7.3 Drive curve above the chain's lowest drive

The drive levels are fixed source amplitudes, so a stage fed from a low
source resistance gets more available power. At tt the CE stage sees
19.9 ohm, and its lowest level was -26.0 dBm while the chain's lowest drive
reached it at -27.3 dBm, so the first chain sweep refused to extrapolate.
The sweep now covers only the inputs at which every stage is inside its
driven range, and checks that each stage is still within 0.05 dB of its
small-signal gain at the start. The chain's small-signal gain from the
drive curves (16.24 dB at tt) equals the cascaded S21 at 140 GHz to
0.01 dB, which checks the terminations and power definitions used.

### 7.4 Fundamental read by resampling

The first Fourier step interpolated each transient onto an even grid of 40
points a period, which read the fundamental of a cubic 0.26 percent low (a
test with a closed-form answer). A least-squares fit of DC and the first
five harmonics to the samples themselves gives it to 0.01 percent.

### 7.5 Sizing of the L_s fault

Leaving cell 3's L_s out of koulane.spice takes the cell's emitter off
ground, so the cell carries no current. The model bench with that patch
applied (`signoff sim signoff/koulane.toml model` in a patched copy,
extracted core) gives the whole amplifier 8.75, 2.99, 6.80 and 12.11 dB at
140 GHz at tt, slow_hot, slow_cold and fast_cold, against the model's
unchanged 16.24, 8.97, 14.20 and 19.38 dB, an error of 5.97 to 7.49 dB
against the 1 dB row. The design review's concern (finding 8) was a slip
that moves S21 by under 1 dB, which this one does not, so it is listed as
the model's planted fault.

### 7.6 Drive transients at a fixed bias

The drive transients last 150 ps, so the stage bias nodes, which settle in
about 2 ns under drive (swing testbench), stay near their operating point.
At tt, running cell 3 and the CE stage for 1 ns at the two levels around
their compression (`stage_140.sp` with a 1 ns transient, extracted core)
moved the fundamental at the load by +0.17 and +0.04 dB (cell 3) and by
-0.03 and -0.02 dB (CE stage) from its 150 ps value. The OP1dB figure is
taken at the operating-point bias and is good to about 0.2 dB on that
account.

### 7.7 3-dB bandwidth under the stretch row

The model gives a 3-dB bandwidth of 18.2 GHz at tt (134.9 to 153.1 GHz,
model testbench, extracted core), under the 30 GHz stretch row, and 14.5 to
23.0 GHz at the other corners. The cascade was sized for the band gain at
slow_hot (section 4.4), with each RFBA cell peaking just above the band and
the CE stage at its lower edge, so the model's S21 at tt falls from its
peak of 17.1 dB at 145 GHz to 11.6 dB at 130 GHz. A flat 30 GHz span would
take gain from the band edges at slow_hot, where s21_band is already unmet
(section 4.5), so no attempt at the bandwidth was made. The row is a
stretch row and gates nothing, and it is printed as missed.

## 8 Crossed corners

The sign-off corners move passives with transistors and pair slow with low
supply. Ten crossed corners, within the specification's supply and
temperature ranges, were run outside CI (`make record-crossed`, each
block's shortest testbench and the whole amplifier's, extracted core), first
at commit 227687b and last at commit 5b461ad, on the networks of section
4.11, the bias law of section 3.17 and the kick measure of section 8.5. They
are defined in benches/crossed_corners.toml. Slow and fast are crossed with
the other end of the supply (slow_hot_high, slow_cold_high, fast_hot_low,
fast_hot_high, fast_cold_low), the resistors and capacitors are crossed
against the transistors (slow_hot_fast_rc, slow_cold_fast_rc,
fast_cold_slow_rc), and the MOS devices against the HBTs with typical
passives (slow_mos_fast_hbt at 1.14 V and -20 C, fast_mos_slow_hbt at
1.26 V and 85 C). The figures are in the crossed-corner record under
doc/records. Every row not met there stands on the pending list under the
crossed configurations' names. On the present design S11, S22, K and the S
determinant, start-up, the collector peaks, the bias currents, the model's
agreement, the CE stage's K and both kick rows hold at every crossed
corner. s21_band, the cell's K at fast_cold_slow_rc and the cell Vce at low
supply with fast HBTs or fast rppd do not (sections 8.1 to 8.3). The kick
growth at fast_hot_low and fast_hot_high, which failed before, was the
measure's own (section 8.5).

### 8.1 Stages under K of 1.05 with fast HBTs and slow passives

At fast_cold_slow_rc (ff, 1.26 V, -20 C, cap_cmim and rppd at their
worst-case, high ends, HBTs at best case) an RFBA cell with its embedding
has K of 0.907 at 150 GHz (cell testbench, schematic cell), RFBA cell 1 of
the core 0.951 (core_cell testbench, extracted) and the CE stage 0.911 at
114 GHz (ce testbench, extracted). The fast HBTs move the cell's Gma peak
down, and 10 percent more C_ce moves it further, to 149 GHz. In the CE
stage the boosting branch has 10 percent more C_P and R_D. The whole
amplifier stays stable there. Its K from 1 to 300 GHz is at least 54, and
the kick testbench reads a growth of 0 with the response ringing at
147.5 GHz and dying out (sparam and kick testbenches, extracted core).

Each stage can be brought back over 1.05 alone, at a price in gain. Scratch
runs of the cell and ce testbench decks with edited netlists gave the
figures below (the cell as a schematic, the CE stage in the extracted core).
C_ce drawn at 2.95 um in place of 3.125 um gives the cell K of 1.097 at the
crossed corner, and lowers each cell's MAG at 130 GHz from 3.15 to 3.04 dB
at tt and from 2.75 to 2.63 dB at slow_cold. R_D drawn 1.1 um long in place
of 1.79 um gives the CE stage K of 1.092, and lowers its MAG at 130 GHz from
6.88 to 6.66 dB at tt and from 5.88 to 5.65 dB at slow_cold. Together they
take about 0.55 dB of MAG at 130 GHz at tt, where the lowest S21 of the
whole amplifier is 11.47 dB against the 11 dB row, and they deepen the
slow_cold miss. Neither was applied, and the three rows stand on the
pending list. Section 5.4 later mapped the trade at every corner, and R_D
was shortened to 1.2 um, which holds the CE stage at 1.059. With the
embedding of section 4.11 the cell reads 0.938 and cell 1 of the core
0.991 there (crossed-corner record of commit 81dd4b9). A way out is an embedding capacitance that tracks the HBT
rather than the MIM, or more gain margin at the band edge from a fourth
stage, and both change the architecture.

### 8.2 Cell Vce at low supply with fast HBTs or fast rppd

The lowest RFBA cell Vce falls to 0.833 V at fast_hot_low, 0.839 V at
fast_cold_low, 0.845 V at slow_hot_fast_rc and 0.84999 V at
slow_cold_fast_rc (bias testbench, extracted core), under the 0.85 V row.
Fast HBTs or low rppd raise each cell's current to 6.3 to 6.7 mA, and the
drop on R_C with it. R_C was shortened from 1.85 to 1.55 um (46 to 39.5
ohm), which lifted the lowest Vce to 0.870 V at every crossed corner. The
cell currents rose with Vce too, through the Early effect and self-heating,
because the replica's collector sits at vb whatever the cell's Vce, and
cell 1 then drew 6.914 mA at fast_hot_high, over the 6.9 mA of its current
row (bias testbench, extracted core). The value of R_C that keeps both rows
lies between about 41.3 and 43.0 ohm, with under 10 mV and 0.01 mA to
spare, so R_C went back to 46 ohm and the row stands on the pending list. A
replica whose collector follows the cell's Vce, or a bias law with less
process spread, would open that window.

On the bias law of section 3.17 the lowest cell Vce is 0.837 V at
fast_hot_low, 0.843 V at fast_cold_low, 0.847 V at slow_hot_fast_rc and
0.850 V at slow_cold_fast_rc, where the row is now met, and cell 1 draws
6.890 mA at fast_hot_high (crossed-corner record of commit 5b461ad).

### 8.3 Band gain with passives at their low end

At slow_cold_fast_rc the lowest S21 from 130 to 150 GHz is 8.26 dB, against
10.83 dB at slow_cold (sparam testbench, extracted core). With cap_cmim at
its low end each RFBA cell peaks at 160 GHz in place of 155 GHz and has
2.40 dB of MAG at 130 GHz in place of 2.75 dB (cell testbench), and the CE
stage peaks at 131 GHz in place of 124 GHz with 5.32 dB in place of 5.88 dB
(ce testbench). The networks' capacitors move with them. slow_hot_high
(5.71 dB), slow_hot_fast_rc (5.54 dB) and fast_mos_slow_hbt (6.42 dB) have
slow HBTs at 85 C and are the slow_hot case of section 4.5. fast_hot_low (11.20 dB) and slow_cold_high (11.01 dB) meet the row with
little to spare.

On the networks of section 4.11 the crossed-corner record of commit 81dd4b9
gives 8.74 dB at slow_cold_fast_rc, 11.35 dB at slow_cold_high and
11.55 dB at fast_hot_low, and 6.58, 5.52 and 6.84 dB at slow_hot_high,
slow_hot_fast_rc and fast_mos_slow_hbt. The networks were sized on the
sign-off corners, and slow_cold_fast_rc binds at 130 GHz, where its stages
have the least gain.

### 8.4 Late kick envelope rising at slow_hot_fast_rc

The kick testbench's late envelope at slow_hot_fast_rc (10.6 nV) is three
times its early one (3.4 nV), both far under the 1 uV floor (kick
testbench, extracted core, crossed-corner record run). Its waveform, read
again in 0.3 ns windows with a straight-line and a quadratic fit, shows no
ringing late in the run. rf_out drifts by about 1 uV over the
2 ns as the operating point settles, and the straight-line fit that the
envelope removes leaves its curvature, which peaks at the lowest frequency
of the window. With a quadratic fit the residue is about 0.1 nV in each
window from 1.1 to 2.0 ns, and it does not grow.

### 8.5 Kick growth at 20.6 GHz with fast HBTs at 85 C

The kick testbench read a growth of 0.135 at fast_hot_high and 0.120 at
fast_hot_low, over the 0.1 row, and 0.0675 at fast_cold (`signoff sim` of
the kick testbench at those corners, extracted core, with the measure of
section 5.2). Each came from cell 3's collector, 11.4 to 12.1 pV in the
early window and 1.4 to 1.6 pV of numerical noise in the late one. Its
20.617928 GHz was the ring-frequency estimator's own figure, the first
spectral bin above its 20 GHz clip plus half a bin, so it was the same at
every corner. The content was a ring of the circuit under the split, at
13.8 GHz at the slow corners, 14.5 GHz at tt and 15.3 GHz at the fast
ones. At fast_hot_high it is 45 nV at 0.3 ns and decays 800-fold every
0.9 ns. The 20 GHz band-pass still passes 1.1 percent of it at 15.3 GHz.
With that component doubled in the fitted waveform the early envelope rose
to 22.8 pV, and with it removed it fell to 0.93 pV, while the 1.1 GHz supply
ring left the envelope unchanged. A 10 mV kick made the ring 2.4 times
larger at the same rate.

The testbench now rebuilds the fitted components under 20 GHz on the
0.1 ps grid from 0.3 ns on, each divided by the low-pass kernel's gain at
its own pole, and subtracts them before the 20 GHz filter. The limits and
the 10 pV floor are unchanged. The growth then reads 0 at fast_hot_high,
fast_hot_low, tt, slow_hot, slow_cold and fast_cold, with cell 3's
collector at 0.93 and 1.55 pV at fast_hot_high in the early and late
windows (the same testbench and corners). A known-answer test holds the
skirt of a 15.3 GHz ring, which the earlier measure read as 0.108 at
20.6 GHz, and others hold a growing 21 GHz mode 60 dB under the in-band
response and decaying 21 GHz modes.

The first version subtracted the fit at every node. With
cell2_ls_decade.patch applied to a copy, the fit of the limit cycle left
0.4 to 60 mV unfitted and its rebuilt components reached about 10 kV, so
the testbench read 0.003 at tt and 0.008 at fast_cold and passed the fault.
The low band is now taken out only at a node whose fit leaves no more than
the floor unfitted, the same test that decides whether its low band can be
judged, and the fault reads 1.466 and 1.743 (section 5.2).

### 8.6 Kick low band not judged at fast_cold_low

On the networks of section 4.14 the crossed-corner record (`make
record-crossed` on commit c755c6e, extracted core) has no kick_low_band
figure. At fast_cold_low the low-band fit leaves 16 nV unfitted at cell
1's base and 174 pV at cell 2's, over the 10 pV floor, so the kick
testbench withholds its 1 to 20 GHz figure, and signoff prints none for
the bench at the other nine corners. There the slowest component is the
supply's ring at 1.07 to 1.13 GHz, decaying to 0.060 to 0.084 every
0.9 ns, and at fast_cold_low the other nodes show the same ring at 0.054.
The growth above 20 GHz is 0 at all ten corners. The content at cell 1's
base was not read.

In the crossed-corner record of commit 3e8a0b2, with the CE R_C and output
shunt inductor of section 4.15, the fit holds at all ten corners, and the
slowest low-band component decays to 0.055 to 0.106 every 0.9 ns (0.055
at fast_cold_low). The earlier residue was not explained, so the row is
met there without its cause being known.
