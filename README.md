# Koulane

Koulane is a 130 to 150 GHz gain block for an IHP SG13G2 point-to-point
radio. It sits between the up-converter and the driver at 50 ohm on both
sides. Three reversed feedback amplifier (RFBA) cells of npn13G2 HBTs, each
driven collector in and base out, give most of the gain, and a
common-emitter stage with gain boosting follows them. Lumped L-sections
match between the stages, a PTAT generator with stage replicas biases them,
and a cap_cmim bank decouples the 1.2 V supply. There is no control logic.

## 1 Block diagram

```
 rf_in - match_in - rfba_cell 1 - match_12 - rfba_cell 2 - match_23 - rfba_cell 3 - match_3o - ce_stage - match_out - rf_out
                    (c in, b out)            (c in, b out)            (c in, b out)            (b in, c out)
                    |<--------------------------------- core ------------------------------------------>|
 vcc - decap        bias_gen: vb_rf to the RFBA bases, vb_ce to the CE base, trim0 and trim1 at default (low)
```

Each RFBA cell has a parallel branch from collector to base (C_p in the cell
and L_p outside it) and a series branch from emitter to ground (L_s with an
estimated 5 pH lead), with C_ce as the capacitive pre-embedding. The
embedding is checked against the cell's own Y-parameters by the equations
of the reversed feedback amplifier (Wideband High-Gain Amplifiers in 45-nm
CMOS SOI Operating at 0.56 fmax, Appendix A) through nodal reduction of the
simulated bare HBT three-port.

The blocks and their files follow.

| block | file | contents |
|---|---|---|
| rfba_cell | xschem/rfba_cell.sch | two npn13G2 (Nx = 2), C_p, C_ce, R_B, R_C, decoupling |
| ce_stage | xschem/ce_stage.sch | two npn13G2 (Nx = 4), boosting branch C_p with R_D and C_D, input stabilizer R_S and C_S, R_B, R_C |
| bias_gen | xschem/bias_gen.sch | delta-Vbe PTAT core, start-up, trim, RFBA and CE replicas |
| decap | xschem/decap.sch | 20.3 pF cap_cmim bank with a 7 ohm damping branch |
| match_in, match_12, match_23, match_3o, match_out | xschem/match_*.sch | one L-section each |
| ind_q15, line | spice/ind_q15.spice, spice/line.spice | lumped inductor and 50 ohm line, Q of 15 at 140 GHz |
| core, koulane | spice/core.spice, spice/koulane.spice | the four cells, and the whole amplifier |

## 2 Results

Every figure below comes from `signoff run signoff/koulane.toml` on the
schematic view (xschem netlists of every block as transistors, with estimated
wire loads). No layout is drawn yet, so there is no extracted figure, and the
model rows are not built yet.

| row | limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| lowest S21, 130 to 150 GHz (dB) | at least 11 | 15.6 | 3.5 (open) | 9.9 (open) | 9.3 (open) |
| S21 at 140 GHz, worst of 30 mismatch samples (dB) | at least 14 | 19.8 | | | |
| highest S11, 130 to 150 GHz (dB) | at most -6 | -13.1 | -6.0 (open) | -12.3 | -4.7 (open) |
| highest S22, 130 to 150 GHz (dB) | at most -6 | -10.0 | -9.7 | -9.3 | -8.7 |
| lowest K, 1 to 300 GHz | above 1 | 1.90 | -3.44 (open) | -2.10 (open) | 5.51 |
| highest determinant of S, 1 to 300 GHz | below 1 | 0.92 | 0.93 | 1.14 (open) | 0.92 |
| start-up ripple, worst of three starts (mV) | at most 1 | 0.93 | 3.1 (open) | 7.7 (open) | 0.32 |
| supply current at 20 ns over the operating point | 0.9 to 1.1 | 1.007 to 1.017 | 0.99 to 1.01 | 0.96 to 1.01 | 1.02 to 1.03 |
| DC power at 1.2 V (mW) | at most 50 | 37.2 | | | |
| peak collector voltage at 1.26 V, 0 dBm in (V) | at most 1.5 | 1.16 | 1.08 | 1.20 | 1.29 |
| noise figure at 140 GHz by .noise (dB, an estimate) | reported | 8.1 | 11.7 | 8.4 | 7.0 |
| RFBA cell against the nodal embedding (dB) | at most 0.25 | 0.001 | 0.001 | 0.001 | 0.001 |
| RFBA cell 1 current at the operating point (mA) | 5.7 to 6.3 | 5.88 | | | |
| CE current at the operating point (mA) | 9.5 to 10.5 | 9.70 | | | |
| cell 3 over cell 1 current | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 |
| Q of ind_q15 and of a matched line at 140 GHz | 14 to 16 | 15.0, 15.1 | | | |

The S21 at 140 GHz is 21.8 dB at tt without mismatch. Its 30 samples spread
from 19.8 to 22.7 dB. Five of the same 30 samples have K under 1 near
175 GHz, which is listed as open. The planted fault that removes the
start-up branch of bias_gen fails startup_bias, as it must.

The cell testbench of the same run, at tt, gives the figures below for one
RFBA cell at 140 GHz. The cell is embedded away from the Gmax point of
equation (2), with a larger X_S. Alone it has K under 1, so its maximum
stable gain is given in place of MAG, and it is stable only inside the
cascade, which is the open k_min item.

| figure | value |
|---|---|
| U and Gmax of the bare HBT pair | 8.9 dB, 14.6 dB |
| MSG and K of the embedded cell | 8.1 dB, 0.80 |
| X_S and B_P from equation (2) | 26.6 ohm, -39.1 mS |
| X_S and B_P of the cell | 42.4 ohm, -29.5 mS |
| S21 change for 10 percent more HBT area | +0.13 dB |

The S-parameters at tt, from `make`, are shown below.

![S-parameters at tt, schematic](doc/sparam_tt.png)

## 3 Tools

The project needs ngspice 45, xschem, Python 3.11 with venv, GNU make, patch
and the IHP SG13G2 PDK under `$PDK_ROOT`. Sign-off uses the `signoff`
command, which is installed on the build machine and is not part of this
repository. Only a run that ends in SIGNOFF PASS is signed off. A run that
ends in SIGNOFF OPEN has every failing item on the pending list below and
is not a sign-off.

## 4 Commands

```
make          # Python venv, netlists, the whole amplifier at tt and its S-parameter plot
make check    # pytest, then signoff run on every configuration in signoff/
```

CI runs `.ci/run`, which installs what it uses and runs `make check` in a
clean tree with an empty HOME.

## 5 Pending

The open items are kept in `signoff/pending`, which `signoff run` reads and
CI prints. At present they are the following.

| key | reason |
|---|---|
| koulane:spec:s21_band | met at tt, 3.5 dB at slow_hot, 9.3 dB at fast_cold and 9.9 dB at slow_cold |
| koulane:spec:s11_band | met at tt, -4.7 dB at fast_cold and -6.0 dB at slow_hot |
| koulane:spec:k_min | met at tt and fast_cold, -3.44 at slow_hot and -2.10 at slow_cold |
| koulane:spec:delta_max | met at three corners, 1.14 at slow_cold |
| koulane:spec:startup_ripple | met at tt and fast_cold, 7.7 mV at slow_cold and 3.1 mV at slow_hot |
| koulane:spec:k_mismatch | 5 of 30 samples at tt under K of 1 near 175 GHz |
| koulane:spec:model_s21, goals on bw3db, op1db and nf_model | the model is not built yet |
| core_layout, core_analog, core_emitter_leads | the core is not drawn yet |
| model_bench, fault_no_l_s | the model and its planted fault are not built yet |
| fault_c_p_via | the layout fault comes with the drawn core |

## 6 Documents

The faults found in the plan and the test that covers each are in
doc/design_review.rst. Design failures met while sizing, with cause and fix,
are in doc/design_notes.md. The project's own rows are cell_equations (the
RFBA cell against its nodal embedding, at most 0.25 dB at every corner),
k_mismatch (K above 1 over the 30 mismatch samples at tt), the two stage
currents, cell3_bias, inductor_q and line_q.
