# Koulane D-band gain block

## 1 Description

Koulane is a 130 to 150 GHz gain block on IHP SG13G2 for a point-to-point
radio transceiver, placed between the up-converter and the driver with 50
ohm on both sides. Three reversed feedback amplifier (RFBA) cells of npn13G2
HBTs, each driven collector in and base out, give most of the gain. A
common-emitter (CE) stage with gain boosting follows them and is tuned to
the lower band edge, so that the cascade is flat over the band. Lumped
L-sections match between the stages, a bias generator with stage replicas
sets the currents, and a cap_cmim bank decouples the supply. The circuit has
no control logic.

Each RFBA cell has a parallel branch from collector to base (C_p in the
cell, L_p outside it) and a series branch from emitter to ground (the
emitter lead and L_s), with C_ce as its capacitive pre-embedding. Each cell
with its embedding keeps K of at least 1.05 from 100 to 150 GHz at every
sign-off corner, so its gain peaks just above the band. The CE stage is stable on its
own from 100 to 300 GHz.

## 2 Block diagram

The signal path and the bias feeds are shown below. The core, which holds
the three RFBA cells and the CE stage with their capacitors, bias resistors
and decoupling, is drawn. The inductors, lines, networks, bias generator and
decap are schematics.

```
 rf_in - match_in - RFBA 1 - match_12 - RFBA 2 - match_23 - RFBA 3 - match_3o - CE - match_out - rf_out
                    c in,              c in,              c in,               b in,
                    b out              b out              b out               c out
 vcc - decap     bias_gen: vb_rf to RFBA 1, 2 and (through match_3o) 3, vb_ce to CE
```

## 3 Pins

The pins of the koulane subcircuit follow.

| pin | direction | function |
|---|---|---|
| rf_in | input | RF input, 50 ohm, DC blocked |
| rf_out | output | RF output, 50 ohm, DC blocked |
| vcc | supply | 1.2 V supply |
| gnd | supply | ground |
| trim0, trim1 | input | bias trim with no internal pull-down, tied to ground for code 00 or driven. High shorts part of the PTAT resistor and raises every stage current |

## 4 Operating conditions

Every figure in this datasheet is taken within the conditions below, with
both trim pins low.

| parameter | minimum | typical | maximum | unit |
|---|---|---|---|---|
| supply voltage | 1.14 | 1.20 | 1.26 | V |
| temperature | -20 | 27 | 85 | C |
| source and load impedance | | 50 | | ohm |
| available input power | | | 0 | dBm |

The five corners are tt (typical, 1.20 V, 27 C), tt_hot (typical, 1.14 V,
85 C), slow_hot (ss with worst-case resistors, capacitors and HBTs, 1.14 V,
85 C), slow_cold (the same at -20 C) and fast_cold (ff with best-case
resistors, capacitors and HBTs, 1.26 V, -20 C). tt_hot is where typical
transistors give their lowest band gain over the supply and temperature
ranges.

Ten crossed corners were also run once, outside sign-off: slow and fast
transistors at the other end of the supply and at both temperatures,
resistors and capacitors at the opposite end from the transistors, and the
MOS devices at the opposite end from the HBTs. Their figures are in the
crossed-corner record (`make record-crossed` at commit 3e8a0b2, extracted
core), and the rows they miss are listed in section 13.

## 5 Electrical characteristics

The table gives every row of the specification at every corner. The figures
come from `signoff run signoff/koulane.toml` in the `.ci/run` of 2026-12-24
in a fresh clone of commit ff4e475. Its failing items were s21_band at
slow_hot, out of reach with its three recorded attempts, cell_vce at tt_hot
(section 8) and the cell 1 and cell 2 currents in one of the 30 mismatch
samples (section 8), and all of them stand on the pending list. In the view column,
"extracted" means the whole amplifier in ngspice with the drawn core's
extracted netlist (Magic, capacitance only, every drawn HBT one device) and
the other blocks as schematics, and "model" the cascade of same-corner block
runs on that extracted core. signoff labels these mixed runs "on the
schematic", because the bias generator, decap and networks are not drawn.
Rows judged at one corner only are empty at the others.

| parameter | limit | tt | tt_hot | slow_hot | slow_cold | fast_cold | view |
|---|---|---|---|---|---|---|---|
| lowest S21, 130 to 150 GHz (dB) | at least 11 | 12.56 | 11.02 | 4.96 (out of reach) | 11.10 | 14.29 | extracted |
| S21 at 140 GHz, 30 mismatch samples (dB) | at least 14 | 14.65 to 18.47 |  |  |  |  | extracted |
| highest S11, 130 to 150 GHz (dB) | at most -6 | -10.20 | -10.06 | -8.61 | -9.16 | -6.36 | extracted |
| highest S22, 130 to 150 GHz (dB) | at most -6 | -12.67 | -12.03 | -11.25 | -11.94 | -14.65 | extracted |
| lowest K, 1 to 300 GHz | above 1 | 50.6 | 58.3 | 62.6 | 59.9 | 33.3 | extracted |
| highest magnitude of det S, 1 to 300 GHz | below 1 | 0.966 | 0.964 | 0.955 | 0.959 | 0.976 | extracted |
| start-up ripple, 15 to 20 ns after a 10 ns ramp (mV) | at most 1 | 0.09 | 0.12 | 0.21 | 0.26 | 0.10 | extracted |
| supply current at 20 ns over its operating point | 0.9 to 1.1 | 0.979 | 0.969 | 0.947 | 0.927 | 1.007 | extracted |
| DC power at 1.2 V, 27 C (mW) | at most 50 | 41.4 |  |  |  |  | extracted |
| peak collector voltage at 1.26 V, 0 dBm in at 140 GHz (V) | below 1.5 | 1.401 | 1.398 | 1.365 | 1.371 | 1.425 | extracted |
| peak collector voltage at 1.26 V, 0 dBm in at 130, 140 and 150 GHz (V) | below 1.5 | 1.439 | 1.430 | 1.365 | 1.393 | 1.472 | extracted |
| CE collector peak at 1.26 V, 0 dBm in at 130 GHz, higher of 0.025 and 0.0125 ps plus their spread (V) | below 1.5 |  |  |  |  | 1.486 | extracted |
| model S21 at 140 GHz against the transistors (dB) | at most 1 | 0.09 | 0.10 | 0.11 | 0.08 | 0.11 | model |
| 3-dB bandwidth of S21 (GHz), stretch | at least 30 | 20.98 (missed) |  |  |  |  | model |
| output 1-dB compression at 140 GHz (dBm), stretch | at least -2 | 0.78 | -0.80 | -1.58 | 0.41 | 2.79 | model |
| noise figure at 140 GHz by the cascade formula (dB) | reported | 8.00 | 8.96 | 10.64 | 8.51 | 6.24 | model |
| noise figure at 140 GHz by .noise (dB, an estimate) | reported | 8.02 | 9.00 | 10.71 | 8.54 | 6.25 | extracted |

The swing testbenches step at 0.2 ps with reltol 1e-4, which reads the
clipping CE collector low at 130 GHz (design notes 4.15). The
swing_resolved testbench reads it at fast_cold at 0.025 and 0.0125 ps with
reltol 1e-6, at 1.471 and 1.478 V, and adds their 7.7 mV spread. At
150 GHz and fast_cold cell 2 peaks at 1.485 and 1.492 V at those two steps
(scratch run on the extracted core of commit d53da69 with the new R_C
and output inductor edited into its netlist), so there the
peak is not shown under 1.5 V by more than that spread, nor at the
crossed corners fast_hot_low and fast_hot_high, where cell 3 peaks at
1.492 and 1.495 V (scratch copy of the crossed-corner record's run).

## 6 Typical curves

S21, S11 and S22 at the five corners are shown below (sparam testbench,
extracted core), with the model's S21 dashed (model testbench). Both come
from `make datasheet-plots` (run of 2026-12-21 on commit 3e8a0b2).

![S-parameters at the five corners](datasheet/sparameters.png)

S21 at 140 GHz of the whole amplifier without mismatch, as the model
testbench printed it in the same run, is 16.24, 13.73, 9.11, 14.28 and
19.69 dB at tt, tt_hot, slow_hot, slow_cold and fast_cold, and the model's
is 16.33, 13.83, 9.22, 14.36 and 19.80 dB. The model's 3-dB band at tt
runs from 132.6 to 153.5 GHz, and its 3-dB bandwidth is 22.8, 24.8, 20.9
and 18.8 GHz at tt_hot, slow_hot, slow_cold and fast_cold, where the
stretch row does not apply. The lowest S21 of the band lies at 130 GHz at
tt, tt_hot and fast_cold, and at 150 GHz at slow_hot and slow_cold.

## 7 Stability

Each RFBA cell with its embedding is stable on its own from 100 to 150 GHz,
the CE stage from 100 to 300 GHz, and the whole amplifier from 1 to 300 GHz
at every corner. The stage rows and the kick response are given below, from
the same CI run, except the row on RFBA cell 1 of the core, which comes
from `signoff run signoff/core.toml` in the same CI run (SIGNOFF PASS).

| parameter | limit | tt | tt_hot | slow_hot | slow_cold | fast_cold | view |
|---|---|---|---|---|---|---|---|
| K of one RFBA cell with its embedding, 100 to 150 GHz | at least 1.05 | 1.192 | 1.220 | 1.277 | 1.225 | 1.208 | schematic |
| K of the CE stage alone, 100 to 300 GHz | at least 1.05 | 1.498 | 1.642 | 1.799 | 1.551 | 1.292 | extracted |
| K of RFBA cell 1 of the core alone, 100 to 150 GHz | at least 1.05 | 1.147 |  | 1.201 | 1.086 | 1.193 | extracted |
| kick growth above 20 GHz, 0.9 ns apart, worst node | at most 0.1 | 0 | 0 | 0 | 0 | 0 | extracted |
| kick, slowest component from 1 to 20 GHz, growth per 0.9 ns | at most 1 | 0.069 | 0.075 | 0.084 | 0.074 | 0.055 | extracted |
| lowest K over 30 mismatch samples at tt | above 1 | 28.3 to 59.3 |  |  |  |  | extracted |
| kick growth and low-band growth over 30 mismatch samples at tt | at most 0.1, at most 1 | 0.000 to 0.000, 0.069 to 0.251 |  |  |  |  | extracted |

The kick testbench runs the amplifier twice from its operating point in one
ngspice run, first unkicked and then with a 5 mV, 1 ps pulse into rf_in
through 50 ohm, and integrates 2.2 ns by the trapezoidal rule at 0.1 ps.
It judges the difference at rf_out, rf_in, every RFBA base and collector
and the CE collector. Above 20 GHz it reads the envelope growth from 0.8 to
1.1 ns to 1.7 to 2.0 ns, and from 1 to 20 GHz the growth of each component
of a matrix-pencil fit, whose components are taken out before the 20 GHz
filter wherever the fit holds. A growth of 0 means that every node's
envelope lies under the 10 pV floor in both windows while its peak lies
more than 150 dB over it (at least 154.3 dB in this run), so a growing mode
60 dB under the kick's response would rise over the floor. The slowest
low-band component lies at 1.07 to 1.38 GHz, the bench supply's ring at
the corners. The row on RFBA cell 1 of the core is taken at the four locked corners only,
because signoff/core.toml has no tt_hot corner. K from 1 to 300 GHz and
the kick response at every corner are shown below (`make datasheet-plots`,
run of 2026-12-21 on commit 3e8a0b2, extracted core).

![K and kick response](datasheet/stability.png)

## 8 Start-up and bias

The bias generator starts on a 10 ns and a 2 ns supply ramp and with its
core held at zero at full supply. The start-up testbenches run 20 ns,
trapezoidal at 0.2 ps, and judge the window from 15 to 20 ns.

| parameter | limit | tt | tt_hot | slow_hot | slow_cold | fast_cold | view |
|---|---|---|---|---|---|---|---|
| start-up ripple, 2 ns ramp and held core (mV) | at most 1 | 0.04, 0.06 | 0.05, 0.10 | 0.06, 0.09 | 0.10, 0.10 | 0.03, 0.04 | extracted |
| supply current ratio, 2 ns ramp and held core | 0.9 to 1.1 | 0.996, 1.021 | 0.985, 1.034 | 0.970, 1.038 | 0.969, 1.039 | 1.015, 1.014 | extracted |
| RFBA cell 1 to 3 currents (mA) | 5.1 to 6.9 | 6.00 | 5.96 | 5.34 | 5.27 | 6.81 | extracted |
| CE current (mA) | 8.5 to 11.5 | 10.01 | 9.93 | 8.87 | 8.83 | 11.34 | extracted |
| lowest RFBA cell Vce (V) | at least 0.85 | 0.905 | 0.846 (missed) | 0.856 | 0.860 | 0.952 | extracted |
| CE collector DC at 1.26 V (V) | at most 0.88 | 0.837 | 0.835 | 0.845 | 0.850 | 0.830 | extracted |
| RFBA cell 1, 2 and 3 currents over 30 mismatch samples at tt (mA) | 4.4 to 7.6 | 5.05 to 7.68, 5.01 to 7.69, 4.54 to 7.39 |  |  |  |  | extracted |
| CE current over 30 mismatch samples at tt (mA) | 7.3 to 12.7 | 8.63 to 11.69 |  |  |  |  | extracted |

Each stage's replica in the bias generator is built of two separate
npn13G2 instances, half a cell for the RFBA cells and a quarter of the
stage for the CE stage, so that the kit's area mismatch of one device does
not move every cell together. The pair that shapes the reference's
temperature law, QV and QS, is four separate instances a side with emitter
degeneration for the same reason. Over the 30 samples the stage currents
spread with a sigma of 0.61, 0.62, 0.57 and 0.75 mA in the CI run of
section 5 (cells 1 to 3 and the CE stage). In sample 8 all three cells run
high, at 7.68, 7.69 and 7.39 mA, against a replica current of 3.06 mA, so
cells 1 and 2 miss the 7.6 mA row there. The sample set is the one of the
present netlist, because the damping resistor of match_3o lies ahead of
bias_gen in it and moved every later mismatch draw. On the draws before
it the highest cell current was 7.59 mA.

### 8.1 Trim

The trim pins short rppd segments of the PTAT resistor. Only part of the
reference follows the PTAT current, so the four codes move the stage
currents by a few percent and cannot recentre a slow corner. The table
below gives the codes at tt and the spread over the sign-off corners and
tt_hot (trim record of 2026-12-21 on commit 3e8a0b2, `make record-trim`,
extracted core). Every other figure of this
datasheet is taken at code 00.

| code (trim1 trim0) | reference (uA) | RFBA cells (mA) | CE (mA) | power (mW) | lowest S21, 130 to 150 GHz (dB) | S21 at 140 GHz (dB) | highest collector peak at 1.26 V (V) |
|---|---|---|---|---|---|---|---|
| 00 | 49.6 | 6.00 | 10.01 | 41.4 | 12.56 | 16.24 | 1.439 |
| 01 | 51.3 | 6.07 | 10.12 | 41.9 | 12.61 | 16.29 | 1.438 |
| 10 | 53.5 | 6.16 | 10.27 | 42.6 | 12.68 | 16.35 | 1.435 |
| 11 | 55.5 | 6.24 | 10.41 | 43.2 | 12.74 | 16.41 | 1.435 |

Over the sign-off corners and tt_hot code 11 raises the reference by 10.5
to 12.5 percent and the stage currents by 3.4 to 4.5 percent. At slow_hot
it lowers the band minimum from 4.96 to 4.86 dB, and at tt_hot it raises
it from 11.02 to 11.21 dB. At fast_cold codes 10 and 11
take the cells to 6.96 and 7.04 mA and the CE stage to 11.60 and 11.73 mA,
over the windows of their corner rows, so the trim is meant for the slow
and typical corners. In the swing testbenches, at 0.2 ps with reltol
1e-4, every collector peak stays under 1.5 V at every code and corner.
Those testbenches read the clipping CE collector low, and the resolved
figures of section 5 are taken at code 00 only, where the stage currents
are lowest and the collectors highest. At 150 GHz and fast_cold the peak
is not shown under 1.5 V by more than the spread between the two fine
steps.

## 9 Noise

The noise figure at 140 GHz is given two ways below: by the cascade formula
in the model, each block taken at the source impedance that the blocks ahead
of it present, and by ngspice's .noise on the whole amplifier, which is an
estimate (`make datasheet-plots`, run of 2026-12-21 on commit 3e8a0b2,
extracted core).

![Noise figure at 140 GHz](datasheet/noise.png)

## 10 Compression

The output power against the input power at 140 GHz is shown below (model,
`make datasheet-plots`). The model takes cell 3 and the CE stage from 150 ps
transients at the source and load impedances of the chain, and treats cells
1 and 2 and the networks as linear. The stage bias stays at its operating
point over such a short run; a 1 ns run (design notes 7.6) moved the stages'
output by at most 0.17 dB near compression at tt. Each stage's drive curve
is interpolated between 3 dB steps of source amplitude, which gives the
curves their corners.

![Output against input power at 140 GHz](datasheet/compression.png)

## 11 Model

The model cascades the scikit-rf two-ports of the four stages, each reduced
from its four-port block run with its own L_p and series branch, with the
five networks and eight lines. Its S21 at 140 GHz lies within 0.08 to 0.11
dB of the whole amplifier at the five corners. The gain budget record
(`make record-budget`, run of 2026-12-21 on commit 3e8a0b2) splits the model's S21 at each corner's band
minimum into the stages' MAG, the loss to mismatch between them and the
dissipation in the sections and lines.

Two records too long for CI run the model and the whole amplifier over wider
ranges, both on commit 8291268, before the present networks, and neither
has been run on this design. With every inductor's Q at 140 GHz swept
from 10 to 20 (`make record-inductor-q`), S21 at 140 GHz at tt moves from
13.01 to 17.85 dB, and the model stays within 0.15 dB of it at every
corner. Over 100 samples of the kit's statistical process libraries at tt
(`make record-process`), the amplifier's S21 at 140 GHz spans 14.33 to
18.08 dB with a sigma of 0.84 dB, no sample is under 14 dB, and the model
stays within 0.07 to 0.10 dB of it. Both tables are under doc/records with
their runs named.

## 12 Layout

The core is drawn by layout/core.tcl and is 236.0 by 58.8 um (bounding box of the GDS that `make layout` draws), with the RFBA
cell drawn once and placed three times in one orientation. It has no DRC
error in the kit's KLayout deck, and Magic and Netgen match it to its
schematic (`signoff run signoff/core.toml`, SIGNOFF PASS).

![Drawn core](core_layout.png)

## 13 Unmet items

The items below are not met. Each stands on the pending list with its best
figure, except the stretch row, which signoff prints as missed. In the CI
run of section 5 the amplifier's configuration fails s21_band at slow_hot,
out of reach with its three records, and cell_vce at tt_hot, which is not
out of reach and so holds a release. `make release` was last run on commit
5b461ad, before the present networks and the tt_hot corner, and has not
been run on this design.

| item | best figure | reason |
|---|---|---|
| lowest S21, 130 to 150 GHz | 4.96 dB at slow_hot | Out of reach. It binds at 150 GHz, where the four stages' MAG sums to 13.97 dB, 7.60 dB is lost to mismatch between the stages and 1.26 dB in the sections and lines (gain budget record). The three out-of-reach records of the network search moved slow_hot from 5.63 to at most 5.50 dB (model) with tt, tt_hot, slow_cold and fast_cold at their rows. |
| lowest S21, 130 to 150 GHz, crossed corners | 9.49 dB at slow_cold_fast_rc, 5.21 dB at slow_hot_fast_rc | cap_cmim at its low end lifts every stage's gain peak away from 130 GHz. The crossed corners with slow HBTs at 85 C are bound as slow_hot is. |
| RFBA cell 1 and 2 currents over 30 mismatch samples | 7.68 and 7.69 mA in sample 8 | All three cells run high against a replica current of 3.06 mA. The cell currents spread with a sigma of about 0.6 mA, which puts the 7.6 mA row only about 2.4 sigma over 6 mA. |
| lowest RFBA cell Vce | 0.846 V at tt_hot | The cells draw their typical current through R_C at 1.14 V. The R_C that lifts it takes cell 1 over its 6.9 mA row at fast_hot_high. |
| K of an RFBA cell alone, crossed corners | 1.005 (cell) and 1.035 (cell 1 of the core) at fast_cold_slow_rc | Fast HBTs with cap_cmim and rppd at their high end. The whole amplifier stays stable there (lowest K 38.0, kick growth 0, crossed-corner record of commit 3e8a0b2). The embedding that restores the cell takes its collectors at fast_cold over the 1.5 V peak row. |
| lowest RFBA cell Vce, crossed corners | 0.837 V at fast_hot_low | A shorter R_C lifts it but takes the cell currents over 6.9 mA at fast_hot_high. |
| collector peak at 150 GHz and 1.26 V, at 0.0125 ps | 1.492 V (cell 2) at fast_cold, 1.495 V (cell 3) at the crossed corners fast_hot_low and fast_hot_high | Not shown under 1.5 V by more than the 7.7 mV spread of the 130 GHz row. The 150 GHz drive at the two steps takes about 25 minutes a run and is not in CI. |
| 3-dB bandwidth (stretch) | 20.98 GHz at tt | The cascade is sized for the band gain at every corner; a flat 30 GHz span would take gain from the band edges at slow_hot. |
