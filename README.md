# Koulane

Koulane is a 130 to 150 GHz gain block for an IHP SG13G2 point-to-point
radio. It sits between the up-converter and the driver at 50 ohm on both
sides. Three reversed feedback amplifier (RFBA) cells of npn13G2 HBTs, each
driven collector in and base out, give most of the gain, and a
common-emitter stage with gain boosting follows them. Lumped L-sections
match between the stages, a bias generator with stage replicas biases them,
and a cap_cmim bank decouples the 1.2 V supply. There is no control logic.

## 1 Block diagram

```
 rf_in - match_in - rfba_cell 1 - match_12 - rfba_cell 2 - match_23 - rfba_cell 3 - match_3o - ce_stage - match_out - rf_out
                    (c in, b out)            (c in, b out)            (c in, b out)            (b in, c out)
                    |<--------------------------- core, drawn in layout/core.tcl ------------------------>|
 vcc - decap        bias_gen: vb_rf to the RFBA bases, vb_ce to the CE base, trim0 and trim1 at default (low)
```

Each RFBA cell has a parallel branch from collector to base (C_p in the cell
and L_p outside it) and a series branch from emitter to ground (the drawn
emitter lead and L_s), with C_ce as the capacitive pre-embedding. Each cell
with its own L_p, L_s and lines keeps K of at least 1.05 from 100 to
150 GHz at every corner, so its gain peaks just above the band (152 to
162 GHz) and rises across it. The CE stage peaks at the lower band edge
(124 to 128 GHz) and is stable on its own from 100 to 300 GHz, so the
cascade is flat, as in the staggered cascade of the reference paper
(Wideband High-Gain Amplifiers in 45-nm CMOS SOI Operating at 0.56 fmax,
section IV-F). The three input-side sections are low-pass, so each cell sees
capacitive terminations above the band, where it would regenerate into
inductive ones. The embedding is checked against the cell's own
Y-parameters by the equations of the same paper (Appendix A) through nodal
reduction of the simulated bare HBT three-port.

The blocks and their files follow.

| block | file | contents |
|---|---|---|
| rfba_cell | xschem/rfba_cell.sch | two npn13G2 (Nx = 2), C_p, C_ce, R_B, R_C, decoupling |
| ce_stage | xschem/ce_stage.sch | two npn13G2 (Nx = 4), boosting branch C_p with R_D and C_D, input stabilizer R_S and C_S, R_B, R_C |
| bias_gen | xschem/bias_gen.sch | PTAT plus Vbe / R reference, start-up, trim, cascoded RFBA and CE replicas |
| decap | xschem/decap.sch | 20.3 pF cap_cmim bank with a 7 ohm damping branch |
| match_in, match_12, match_23 | xschem/match_*.sch | low-pass L-section with a DC block and a 400 pH collector choke |
| match_3o, match_out | xschem/match_*.sch | high-pass L-section |
| ind_q15, line | spice/ind_q15.spice, spice/line.spice | lumped inductor and 50 ohm line, Q of 15 at 140 GHz |
| embedding | spice/embedding.spice | L_p, L_s and the drawn emitter leads, shared by the amplifier and the stage testbenches |
| core, koulane | spice/core.spice, spice/koulane.spice | the four cells, and the whole amplifier |
| model | koulane/model.py, koulane/cascade.py, benches/model/ | cascade of same-corner block runs: S21, 3-dB bandwidth, noise figure and compression |
| core layout | layout/core.tcl | Magic drawing of the core, with layout/npn_cells.py (KLayout npn13G2 PCells) and layout/extblock.py |

The drawn core is shown below (`make layout-picture`, drawn by
layout/picture.py from build/layout/core.gds). It is 234.8 by 58.9 um, with
rfba_cell drawn once and placed three times in one orientation.

![Drawn core](doc/core_layout.png)

## 2 Testbenches

Every testbench includes benches/testbed.inc, which holds the supply feed
(0.2 ohm and 0.5 nH), the trim ties (10 kohm to ground) and the 50 ohm
port terminations. The CPU column was measured with `signoff sim` at tt on
this machine and includes about 1.5 s of set-up.

| bench | analysis | figures | CPU per corner |
|---|---|---|---|
| sparam | .sp from 1 to 300 GHz, then the scikit-rf reduction | s21_min_db, s21_140_db, s11_max_db, s22_max_db, k_min, delta_max | 4 s |
| kick | 0.1 mV, 1 ps kick into rf_in through 50 ohm, 2 ns, trapezoidal at 0.1 ps | growth, ring_ghz, early and late envelopes | 31 s |
| startup | 10 ns supply ramp, 20 ns, trapezoidal at 0.2 ps | icc_ratio, ripple_mv, power_mw | 134 s |
| startup_ramp2 | 2 ns supply ramp, as startup | as startup | about 135 s |
| startup_held | full supply with the bias core held at zero, as startup | as startup | about 135 s |
| bias | .op pinned by .nodeset, also over 30 samples | stage currents, Vce, CE collector DC, cell 3 ratio | 4 s |
| swing | 0 dBm at 140 GHz, 3 ns, trapezoidal (the thermal tail is left out) | vc_peak_v and each collector's peak | 57 s |
| noise | .noise at 140 GHz | nf_db (an estimate) | 3 s |
| cell | one RFBA cell from 1 to 300 GHz and its bare HBT pair | k_min, MAG at 130, 140 and 150 GHz, Gma peak, eq_error_db, area_s21_db | 6 s |
| ce | the CE stage of the core from 1 to 300 GHz | k_min, MAG at 130, 140 and 150 GHz, Gma peak | 4 s |
| passives | ind_q15 and line at 140 GHz | inductor_q, line_q | 2 s |
| core_cell (signoff/core.toml) | RFBA cell 1 of the extracted core, bench-biased | k_min, MAG, Gma peak | 4 s |
| model | the cascade model: stage four-ports (16 ac runs), networks, the whole amplifier, then .noise and 26 drive transients of 150 ps at 140 GHz (benches/model) | s21_error_db, bw3db_ghz, op1db_dbm, nf_db, and the model's and amplifier's S21 at 140 GHz | 42 s |

## 3 Results

Every figure below comes from one `signoff run signoff/koulane.toml` of
2026-12-20 (commit f2db312; later commits change documents and plots only),
with the drawn core's extracted netlist (Magic, capacitance only) in place
of spice/core.spice. The model rows come from the model testbench in the
same run, which cascades block runs on the same extracted core. bias_gen,
decap and the networks are not drawn, so they run as schematics, and
signoff labels such mixed runs "on the schematic". The cell testbench runs
the schematic cell, because it compares it with its bare HBT pair. Figures
of the 30-sample rows are given as their range.

| row | limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| lowest S21, 130 to 150 GHz (dB) | at least 11 | 11.47 | 4.65 (open) | 10.83 (open) | 12.83 |
| S21 at 140 GHz, 30 mismatch samples (dB) | at least 14 | 13.91 to 17.98 (open) | | | |
| highest S11, 130 to 150 GHz (dB) | at most -6 | -8.98 | -7.49 | -7.81 | -7.03 |
| highest S22, 130 to 150 GHz (dB) | at most -6 | -12.96 | -11.66 | -12.01 | -12.54 |
| lowest K, 1 to 300 GHz | above 1 | 84.2 | 81.8 | 83.2 | 42.0 |
| highest determinant of S, 1 to 300 GHz | below 1 | 0.955 | 0.941 | 0.945 | 0.968 |
| kick growth, 0.9 ns apart | at most 0.1 | 0 | 0 | 0 | 0 |
| start-up ripple, 10 ns ramp (mV) | at most 1 | 0.13 | 0.22 | 0.30 | 0.13 |
| supply current at 20 ns over the operating point, 10 ns ramp | 0.9 to 1.1 | 0.977 | 0.943 | 0.918 | 1.008 |
| DC power at 1.2 V (mW) | at most 50 | 36.3 | | | |
| peak collector voltage at 1.26 V, 0 dBm in (V) | at most 1.5 | 1.378 | 1.342 | 1.349 | 1.433 |
| noise figure at 140 GHz by .noise (dB, an estimate) | reported | 8.46 | 11.13 | 9.00 | 6.72 |
| model S21 at 140 GHz against the transistors (dB) | at most 1 | 0.09 | 0.10 | 0.08 | 0.11 |
| 3-dB bandwidth of S21, model (GHz), stretch | at least 30 | 18.15 (missed) | | | |
| output 1-dB compression at 140 GHz, model (dBm), stretch | at least -2 | 0.90 | -1.86 | -0.07 | 2.46 |
| noise figure at 140 GHz by the cascade formula, model (dB) | reported | 8.43 | 11.06 | 8.97 | 6.70 |

The project's own rows follow, from the same run.

| row | limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| K of one RFBA cell, 100 to 150 GHz (schematic cell) | at least 1.05 | 1.258 | 1.290 | 1.276 | 1.227 |
| K of the CE stage of the core, 100 to 300 GHz | at least 1.05 | 1.385 | 1.667 | 1.415 | 1.206 |
| RFBA cell against the nodal embedding (dB) | at most 0.25 | 0.0008 | 0.0008 | 0.0008 | 0.0009 |
| start-up ripple, 2 ns ramp and held core (mV) | at most 1 | 0.05, 0.05 | 0.06, 0.07 | 0.10, 0.07 | 0.04, 0.04 |
| supply current ratio, 2 ns ramp and held core | 0.9 to 1.1 | 0.997, 1.019 | 0.969, 1.032 | 0.969, 1.033 | 1.019, 1.014 |
| RFBA cell currents (mA), within 5 percent of 6 mA at tt | 5.1 to 6.9 | 5.95 | 5.30 | 5.20 | 6.79 |
| CE current (mA), within 5 percent of 10 mA at tt | 8.5 to 11.5 | 10.04 | 8.98 | 8.83 | 11.37 |
| lowest RFBA cell Vce (V) | at least 0.85 | 0.903 | 0.853 | 0.860 | 0.948 |
| CE collector DC at 1.26 V (V) | at most 0.88 | 0.850 | 0.855 | 0.864 | 0.843 |
| cell 3 over cell 1 current | 0.95 to 1.05 | 1.000 | 0.999 | 1.000 | 1.000 |
| K over 30 mismatch samples, kick growth over 30 samples | above 1, at most 0.1 | 52.1 to 86.1, 0 | | | |
| RFBA cell and CE currents over 30 samples (mA) | 4.4 to 7.6, 7.3 to 12.7 | 4.30 to 8.06 (open), 8.22 to 12.29 | | | |
| Q of ind_q15 and of a matched line at 140 GHz | 14 to 16 | 15.02, 15.07 | | | |

A kick growth of 0 means that the late envelope is under the 1 uV floor
(the kick response falls from about 85 uV at 50 ps to nV by 1 ns). S21 at
140 GHz without mismatch is 16.15, 8.86, 14.13 and 19.27 dB at the four
corners. At fast_cold and 1.26 V the collector peaks are 1.352, 1.355 and
1.365 V at cells 1 to 3 and 1.433 V at the CE stage. The model's S21 at
140 GHz is 16.24, 8.97, 14.20 and 19.38 dB. The three planted faults,
no_startup, cell2_ls_decade and cell3_no_ls, are all caught in the same run.

The drawn core has its own configuration, signoff/core.toml, of kind
analog. `signoff run signoff/core.toml` ends in SIGNOFF PASS: the kit's
KLayout DRC deck finds no error, Magic and Netgen match the layout to its
schematic, the layout fault c_p_via fails LVS, and RFBA cell 1 of the
extracted core, with its outside embedding, keeps K of 1.247, 1.285, 1.205
and 1.212 from 100 to 150 GHz at tt, slow_hot, slow_cold and fast_cold
(row core_cell_stability, at least 1.05).

The S-parameters at tt, from `make`, are shown below. The datasheet,
doc/datasheet.md, gives the curves at every corner, the noise figure,
compression and the model's agreement.

![S-parameters at tt](doc/sparam_tt.png)

## 4 Tools

The project needs ngspice 45, xschem, Magic, KLayout, Python 3.11 with venv,
GNU make, patch and the IHP SG13G2 PDK under `$PDK_ROOT`. The Python
packages are pinned in requirements.txt. Sign-off uses the `signoff`
command, which is installed on the build machine and is not part of this
repository. Only a run that ends in SIGNOFF PASS is signed off. A run that
ends in SIGNOFF OPEN has every failing item on the pending list below and
is not a sign-off.

## 5 Commands

```
make                 # Python venv, netlists, the whole amplifier at tt and its S-parameter plot
make layout          # GDS of the drawn core and the netlist its LVS compares with
make layout-picture  # doc/core_layout.png from the GDS
make check           # pytest, then signoff run on every configuration in signoff/
make datasheet-plots # the PNG files of doc/datasheet from sparam, kick, noise and model at every corner
make records         # the inductor-Q, process and crossed-corner records under doc/records (not run in CI)
```

CI runs `.ci/run`, which installs what it uses and runs `make check` in a
clean tree with an empty HOME.

## 6 Pending

The open items are kept in `signoff/pending`, which `signoff run` reads and
CI prints. They are listed in the table below.

| key | reason |
|---|---|
| koulane:spec:s21_band | met at tt and fast_cold; 4.65 dB at slow_hot, out of reach with three cells (the four stages give at most 9.96 dB of MAG at 130 GHz there), and 10.83 dB at slow_cold, after three recorded attempts |
| koulane:spec:s21_140 | 13.91 dB in the worst of 30 samples (16.15 dB without mismatch), after three recorded attempts |
| koulane:spec:cell1_current_mismatch to cell3_current_mismatch | one or two of 30 samples per cell outside 4.4 to 7.6 mA, from the kit's area mismatch on the replica and the cells |
| crossed:spec:s21_band | 8.26 dB at slow_cold_fast_rc, because cap_cmim at its low end lifts every stage's gain peak away from 130 GHz, and 5.54 to 6.42 dB at the three crossed corners with slow HBTs at 85 C |
| crossed:spec:cell_stability, crossed:spec:ce_stability, crossed_core:spec:core_cell_stability | 0.907, 0.911 and 0.951 at fast_cold_slow_rc; restoring them takes more gain at 130 GHz than the band minimum at tt has to spare |
| crossed:spec:cell_vce | 0.833 V at fast_hot_low; a shorter R_C lifts it but takes the cell currents over 6.9 mA at fast_hot_high |

The crossed rows come from the crossed-corner record (`make record-crossed`
at commit 227687b, extracted core), which runs each block's shortest
testbench outside CI at ten corners that cross process, supply,
temperature, passives, and the MOS against the HBTs
(benches/crossed_corners.toml). Their keys name the configurations
benches/crossed.toml and benches/crossed_core.toml, which add those corners
to signoff/koulane.toml and signoff/core.toml. Design notes section 8 gives
each one's cause and the mends that were tried.

The stretch row bw3db is missed (18.15 GHz at tt against 30 GHz). A stretch
row gates nothing, so it is not on the pending list, and signoff prints it
as missed. Design notes 7.7 give the reason.

## 7 Documents

The faults found in the plan and the test that covers each are in
doc/design_review.rst. Design failures met while sizing, with cause and fix,
are in doc/design_notes.md, which also records the three attempts at the
band gain and the analysis that puts slow_hot out of reach with three cells.
The planted faults are tests/faults/no_startup.patch (start-up branch
removed, startup_bias must fail), tests/faults/cell2_ls_decade.patch
(cell 2's L_s typed a decade low, kick_growth must fail),
tests/faults/cell3_no_ls.patch (cell 3's L_s left out of koulane.spice,
which moves S21 at 140 GHz by 6.0 to 7.5 dB while the model's block runs
do not see it, so model_s21 must fail, design notes 7.5) and tests/faults/c_p_via.patch (a
C_p plate left without its via, the core's LVS must fail).

The datasheet is doc/datasheet.md, with its plots under doc/datasheet made
by `make datasheet-plots`. The records too long for CI are under
doc/records: the model over inductor Q from 10 to 20 at every corner
(`make record-inductor-q`), over 100 draws of the kit's statistical
process libraries at tt (`make record-process`), and every block's shortest
testbench at ten crossed corners (`make record-crossed`).
