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
corner, so its gain peaks just above the band. The CE stage is stable on its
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
| trim0, trim1 | input | bias trim, low by default; high shorts part of the PTAT resistor and raises every stage current |

## 4 Operating conditions

Every figure in this datasheet is taken within the conditions below, with
both trim pins low.

| parameter | minimum | typical | maximum | unit |
|---|---|---|---|---|
| supply voltage | 1.14 | 1.20 | 1.26 | V |
| temperature | -20 | 27 | 85 | C |
| source and load impedance | | 50 | | ohm |
| available input power | | | 0 | dBm |

The four corners are tt (typical, 1.20 V, 27 C), slow_hot (ss with
worst-case resistors, capacitors and HBTs, 1.14 V, 85 C), slow_cold (the
same at -20 C) and fast_cold (ff with best-case resistors, capacitors and
HBTs, 1.26 V, -20 C).

Ten crossed corners were also run once, outside sign-off: slow and fast
transistors at the other end of the supply and at both temperatures,
resistors and capacitors at the opposite end from the transistors, and the
MOS devices at the opposite end from the HBTs. Their figures are in the
crossed-corner record (`make record-crossed` at commit 227687b, extracted
core), and the rows they miss are listed in section 13.

## 5 Electrical characteristics

The table gives every row of the specification at every corner. The figures
come from one `signoff run signoff/koulane.toml` of 2026-12-20 (commit
f2db312, which ended in SIGNOFF OPEN with every failure on the pending
list). In the view column, "extracted" means the whole amplifier in ngspice
with the drawn core's extracted netlist (Magic, capacitance only) and the
other blocks as schematics, and "model" the cascade of same-corner block
runs on that extracted core. signoff labels these mixed runs "on the
schematic", because the bias generator, decap and networks are not drawn.
Rows judged at one corner only are empty at the others.

| parameter | limit | tt | slow_hot | slow_cold | fast_cold | view |
|---|---|---|---|---|---|---|
| lowest S21, 130 to 150 GHz (dB) | at least 11 | 11.47 | 4.65 (unmet) | 10.83 (unmet) | 12.83 | extracted |
| S21 at 140 GHz, 30 mismatch samples (dB) | at least 14 | 13.91 to 17.98 (unmet) | | | | extracted |
| highest S11, 130 to 150 GHz (dB) | at most -6 | -8.98 | -7.49 | -7.81 | -7.03 | extracted |
| highest S22, 130 to 150 GHz (dB) | at most -6 | -12.96 | -11.66 | -12.01 | -12.54 | extracted |
| lowest K, 1 to 300 GHz | above 1 | 84.2 | 81.8 | 83.2 | 42.0 | extracted |
| highest magnitude of det S, 1 to 300 GHz | below 1 | 0.955 | 0.941 | 0.945 | 0.968 | extracted |
| start-up ripple, 15 to 20 ns after a 10 ns ramp (mV) | at most 1 | 0.13 | 0.22 | 0.30 | 0.13 | extracted |
| supply current at 20 ns over its operating point | 0.9 to 1.1 | 0.977 | 0.943 | 0.918 | 1.008 | extracted |
| DC power at 1.2 V, 27 C (mW) | at most 50 | 36.3 | | | | extracted |
| peak collector voltage at 1.26 V, 0 dBm in (V) | below 1.5 | 1.378 | 1.342 | 1.349 | 1.433 | extracted |
| model S21 at 140 GHz against the transistors (dB) | at most 1 | 0.09 | 0.10 | 0.08 | 0.11 | model |
| 3-dB bandwidth of S21 (GHz), stretch | at least 30 | 18.15 (missed) |  |  |  | model |
| output 1-dB compression at 140 GHz (dBm), stretch | at least -2 | 0.90 | -1.86 | -0.07 | 2.46 | model |
| noise figure at 140 GHz by the cascade formula (dB) | reported | 8.43 | 11.06 | 8.97 | 6.70 | model |
| noise figure at 140 GHz by .noise (dB, an estimate) | reported | 8.46 | 11.13 | 9.00 | 6.72 | extracted |

## 6 Typical curves

S21, S11 and S22 at the four corners are shown below (sparam testbench,
extracted core), with the model's S21 dashed (model testbench). Both come
from `make datasheet-plots` (run of 2026-12-20).

![S-parameters at the four corners](datasheet/sparameters.png)

S21 at 140 GHz of the whole amplifier without mismatch, as the model
testbench printed it in the sign-off run, is 16.15, 8.86, 14.13 and 19.27 dB
at tt, slow_hot, slow_cold and fast_cold. The model's 3-dB band at tt runs
from 134.9 to 153.1 GHz, and its 3-dB bandwidth is 23.0, 18.7 and 14.5 GHz
at slow_hot, slow_cold and fast_cold, where the stretch row does not apply.

## 7 Stability

Each RFBA cell with its embedding is stable on its own from 100 to 150 GHz,
the CE stage from 100 to 300 GHz, and the whole amplifier from 1 to 300 GHz
at every corner. The stage rows and the kick response are given below, from
the same sign-off run, except the row on RFBA cell 1 of the core, which
comes from `signoff run signoff/core.toml` of the same day (SIGNOFF PASS).

| parameter | limit | tt | slow_hot | slow_cold | fast_cold | view |
|---|---|---|---|---|---|---|
| K of one RFBA cell with its embedding, 100 to 150 GHz | at least 1.05 | 1.258 | 1.290 | 1.276 | 1.227 | schematic |
| K of the CE stage alone, 100 to 300 GHz | at least 1.05 | 1.385 | 1.667 | 1.415 | 1.206 | extracted |
| K of RFBA cell 1 of the core alone, 100 to 150 GHz | at least 1.05 | 1.247 | 1.285 | 1.205 | 1.212 | extracted |
| growth of the kicked output envelope, 0.9 ns apart | at most 0.1 | 0 | 0 | 0 | 0 | extracted |
| lowest K and kick growth over 30 mismatch samples at tt | above 1, at most 0.1 | 52.1 to 86.1, 0 | | | | extracted |

The kick testbench drives a 0.1 mV, 1 ps pulse into rf_in through 50 ohm
from the operating point and integrates 2 ns by the trapezoidal rule at 0.1
ps. A growth of 0 means that the late envelope is under its 1 uV floor. K
from 1 to 300 GHz and the kick response at every corner are shown below
(`make datasheet-plots`, extracted core).

![K and kick response](datasheet/stability.png)

## 8 Start-up and bias

The bias generator starts on a 10 ns and a 2 ns supply ramp and with its
core held at zero at full supply. The start-up testbenches run 20 ns,
trapezoidal at 0.2 ps, and judge the window from 15 to 20 ns.

| parameter | limit | tt | slow_hot | slow_cold | fast_cold | view |
|---|---|---|---|---|---|---|
| start-up ripple, 2 ns ramp and held core (mV) | at most 1 | 0.05, 0.05 | 0.06, 0.07 | 0.10, 0.07 | 0.04, 0.04 | extracted |
| supply current ratio, 2 ns ramp and held core | 0.9 to 1.1 | 0.997, 1.019 | 0.969, 1.032 | 0.969, 1.033 | 1.019, 1.014 | extracted |
| RFBA cell 1 to 3 currents (mA) | 5.1 to 6.9 | 5.95 | 5.30 | 5.20 | 6.79 | extracted |
| CE current (mA) | 8.5 to 11.5 | 10.04 | 8.98 | 8.83 | 11.37 | extracted |
| lowest RFBA cell Vce (V) | at least 0.85 | 0.903 | 0.853 | 0.860 | 0.948 | extracted |
| CE collector DC at 1.26 V (V) | at most 0.88 | 0.850 | 0.855 | 0.864 | 0.843 | extracted |
| stage currents over 30 mismatch samples at tt (mA) | 4.4 to 7.6 (cells), 7.3 to 12.7 (CE) | cells 4.30 to 8.06 (unmet), CE 8.22 to 12.29 | | | | extracted |

## 9 Noise

The noise figure at 140 GHz is given two ways below: by the cascade formula
in the model, each block taken at the source impedance that the blocks ahead
of it present, and by ngspice's .noise on the whole amplifier, which is an
estimate (`make datasheet-plots`, extracted core).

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
dB of the whole amplifier at the four corners.

Two records too long for CI run the model and the whole amplifier over wider
ranges. With every inductor's Q at 140 GHz swept from 10 to 20 (`make
record-inductor-q`), S21 at 140 GHz at tt moves from 12.84 to 17.85 dB, and
the model stays within 0.15 dB of it at every corner. Over 100 samples of
the kit's statistical process libraries at tt (`make record-process`), the
amplifier's S21 at 140 GHz spans 14.17 to 18.16 dB with a sigma of 0.89 dB,
no sample is under 14 dB, and the model stays within 0.07 to 0.11 dB of it.
Both tables are under doc/records with their runs named.

## 12 Layout

The core is drawn by layout/core.tcl and is 234.8 by 58.9 um, with the RFBA
cell drawn once and placed three times in one orientation. It has no DRC
error in the kit's KLayout deck, and Magic and Netgen match it to its
schematic (`signoff run signoff/core.toml`, SIGNOFF PASS).

![Drawn core](core_layout.png)

## 13 Unmet items

The items below are not met, and each stands on the pending list with its
best figure, or is a stretch row that signoff prints as missed.

| item | best figure | reason |
|---|---|---|
| lowest S21, 130 to 150 GHz | 4.65 dB at slow_hot, 10.83 dB at slow_cold | At slow_hot the four stages give at most 9.96 dB of MAG at 130 GHz before any network loss, under the 11 dB row, after three recorded attempts. |
| S21 at 140 GHz over 30 mismatch samples | 13.91 dB in the worst of 30 samples | The kit's 10 percent area mismatch moves each cell's current through its replica by about 12 percent (sigma), after three recorded attempts. |
| RFBA cell currents over 30 mismatch samples | 4.30 to 8.06 mA, one or two of 30 samples per cell outside 4.4 to 7.6 mA | The same area mismatch, on the replica and on each cell. |
| lowest S21, 130 to 150 GHz, crossed corners | 8.26 dB at slow_cold_fast_rc, 5.54 dB at slow_hot_fast_rc | cap_cmim at its low end lifts every stage's gain peak away from 130 GHz. The crossed corners with slow HBTs at 85 C are bound as slow_hot is. |
| K of an RFBA cell and of the CE stage alone, crossed corners | 0.907 (cell), 0.951 (cell 1 of the core) and 0.911 (CE) at fast_cold_slow_rc | Fast HBTs with cap_cmim and rppd at their high end. The whole amplifier stays stable there (K of at least 54, kick growth 0). Restoring both stages takes about 0.55 dB of MAG at 130 GHz at tt, more than the 0.47 dB that the band minimum has to spare. |
| lowest RFBA cell Vce, crossed corners | 0.833 V at fast_hot_low | A shorter R_C lifts it but takes the cell currents over 6.9 mA at fast_hot_high. |
| 3-dB bandwidth (stretch) | 18.15 GHz at tt | The cascade is sized for the band gain at slow_hot; a flat 30 GHz span would take gain from the band edges there. |
