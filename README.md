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
 vcc - decap        bias_gen: vb_rf to the RFBA bases, vb_ce to the CE base, trim0 and trim1 tied low (code 00)
```

Each RFBA cell has a parallel branch from collector to base (C_p in the cell
and L_p outside it) and a series branch from emitter to ground (the drawn
emitter lead and L_s), with C_ce as the capacitive pre-embedding. Each cell
with its own L_p, L_s and lines keeps K of at least 1.05 from 100 to
150 GHz at every sign-off corner, so its gain peaks just above the band
(152 to 158 GHz) and rises across it. The CE stage peaks at the lower band edge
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
| bias_gen | xschem/bias_gen.sch | PTAT plus Vbe / R reference, start-up, trim, cascoded RFBA and CE replicas of two HBT instances each |
| decap | xschem/decap.sch | 20.3 pF cap_cmim bank with a 7 ohm damping branch |
| match_in, match_12, match_23 | xschem/match_*.sch | low-pass L-section with a DC block and a 400 pH collector choke |
| match_3o, match_out | xschem/match_*.sch | high-pass L-section |
| ind_q15, line | spice/ind_q15.spice, spice/line.spice | lumped inductor and 50 ohm line, Q of 15 at 140 GHz |
| embedding | spice/embedding.spice | L_p, L_s and the drawn emitter leads, shared by the amplifier and the stage testbenches |
| core, koulane | spice/core.spice, spice/koulane.spice | the four cells, and the whole amplifier |
| model | koulane/model.py, koulane/cascade.py, benches/model/ | cascade of same-corner block runs: S21, 3-dB bandwidth, noise figure and compression |
| network search | koulane/networks.py | the five sections and the cells' L_p and L_s sized over every corner on the model's block runs |
| out-of-reach records | koulane/attempts.py | the three attempt records of s21_band, split from the network search record |
| user views | koulane/views.py | Touchstone files at every corner and the trim table |
| core layout | layout/core.tcl | Magic drawing of the core, with layout/npn_cells.py (KLayout npn13G2 PCells) and layout/extblock.py |
| extracted core | layout/extract.tcl, layout/hbt_sites.py, layout/extracted.py | Magic's flat capacitance extraction of the core with every drawn HBT kept as one device, the netlist that the testbenches simulate |

The drawn core is shown below (`make layout-picture`, drawn by
layout/picture.py from build/layout/core.gds). It is 236.0 by 58.8 um (bounding box of the GDS that `make layout` draws), with
rfba_cell drawn once and placed three times in one orientation.

![Drawn core](doc/core_layout.png)

## 2 Testbenches

Every testbench includes benches/testbed.inc, which holds the supply feed
(0.2 ohm and 0.5 nH), the trim ties (10 kohm to ground) and the 50 ohm
port terminations. The ties read the parameter trim_code, 0 by default, so
only a run that sets it through `signoff sim --at` ties a pin high, through
the same 10 kohm to the supply. The CPU column was measured with `signoff sim` at tt on
this machine and includes about 1.5 s of set-up. The swing times were
measured beside other runs.

| bench | analysis | figures | CPU per corner |
|---|---|---|---|
| sparam | .sp from 1 to 300 GHz, then the scikit-rf reduction | s21_min_db, s21_140_db, s11_max_db, s22_max_db, k_min, delta_max | 4 s |
| kick | an unkicked run, then a 5 mV, 1 ps kick into rf_in through 50 ohm from the same operating point, 2.2 ns each, trapezoidal at 0.1 ps; the difference at rf_out, rf_in, every RFBA base and collector and the CE collector | growth above 20 GHz with the fitted low band taken out, lf_growth from 1 to 20 GHz, ring_ghz, and each node's envelopes, components and drift | 63 s |
| startup | 10 ns supply ramp, 20 ns, trapezoidal at 0.2 ps | icc_ratio, ripple_mv, power_mw | 134 s |
| startup_ramp2 | 2 ns supply ramp, as startup | as startup | about 135 s |
| startup_held | full supply with the bias core held at zero, as startup | as startup | about 135 s |
| bias | .op pinned by .nodeset, also over 30 samples | stage currents, Vce, CE collector DC, cell 3 ratio | 4 s |
| swing, swing_130, swing_150 | 0 dBm at 140, 130 and 150 GHz on the driven amplifier of benches/drive.inc, 3 ns, trapezoidal at 0.2 ps and reltol 1e-4 (the thermal tail is left out) | vc_peak_v, and each collector's peak and its DC over the last 0.5 ns | 55 to 74 s |
| swing_resolved | 0 dBm at 130 GHz at fast_cold and 1.26 V, 2 ns at 0.025 ps, then at 0.0125 ps, trapezoidal at reltol 1e-6 | vc_peak_bound_v, the higher peak plus the spread between the steps, and the CE collector's peak and DC at each step | about 850 s at fast_cold, its only corner (scratch runs of its two transients beside other runs) |
| noise | .noise at 140 GHz | nf_db (an estimate) | 3 s |
| cell | one RFBA cell from 1 to 300 GHz and its bare HBT pair | k_min, MAG at 130, 140 and 150 GHz, Gma peak, eq_error_db, area_s21_db | 6 s |
| ce | the CE stage of the core from 1 to 300 GHz | k_min, MAG at 130, 140 and 150 GHz, Gma peak | 4 s |
| passives | ind_q15 and line at 140 GHz | inductor_q, line_q | 2 s |
| core_cell (signoff/core.toml) | RFBA cell 1 of the extracted core, bench-biased | k_min, MAG, Gma peak | 4 s |
| model | the cascade model: stage four-ports (16 ac runs), networks, the whole amplifier, then .noise and 26 drive transients of 150 ps at 140 GHz (benches/model) | s21_error_db, bw3db_ghz, op1db_dbm, nf_db, and the model's and amplifier's S21 at 140 GHz | 42 s |

## 3 Results

Every figure below comes from the `.ci/run` of 2026-12-24 in a fresh clone
of commit ff4e475 with an empty HOME (212 tests). It passed in 14 min 8 s
and took 61.0 CPU minutes of user time and 0.8 of system time, on a faster
machine than the runs before it. `signoff run signoff/core.toml` ended in
SIGNOFF PASS, and `signoff run signoff/koulane.toml` ended in SIGNOFF OPEN
with all three planted faults caught. It failed four items, all on the
pending list: s21_band at slow_hot, which stands out of reach with its
three records, cell_vce at tt_hot, and the cell 1 and cell 2 currents in
one of the 30 mismatch samples. Later commits change documents and a
comment in the swing testbenches only. Two
builds of one commit write the core's extracted parasitic capacitors in
another order. In two builds of commit c755c6e that moved the collector
peaks by under 0.3 mV and the kick's low band at fast_cold from 0.116 to
0.210. In the CI runs of commits 168785a (stopped by a swing run) and
ff4e475, whose kick testbench and circuits are the same, the kick's low
band over the 30 samples reached 0.273 and 0.251, and in a scratch build
of 2ec5449, read by the same post script, 0.227. The drawn core's
extracted netlist
(Magic, capacitance only, every drawn HBT one device, made by `make
layout`) takes the place of spice/core.spice, and the netlist that signoff
simulates holds its 8 npn13G2 (six of Nx = 2, two of Nx = 4). The model
rows come from the model testbench in the same run, which cascades block
runs on the same extracted core. bias_gen, decap and the networks are not
drawn, so they run as schematics, and signoff labels such mixed runs "on
the schematic". The cell testbench runs the schematic cell, because it
compares it with its bare HBT pair. Figures of the 30-sample rows are given
as their range. tt_hot is typical transistors and passives at 1.14 V and
85 C, a corner of signoff/koulane.toml beside the locked ones.

| row | limit | tt | tt_hot | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|---|
| lowest S21, 130 to 150 GHz (dB) | at least 11 | 12.56 | 11.02 | 4.96 (out of reach) | 11.10 | 14.29 |
| S21 at 140 GHz, 30 mismatch samples (dB) | at least 14 | 14.65 to 18.47 |  |  |  |  |
| highest S11, 130 to 150 GHz (dB) | at most -6 | -10.20 | -10.06 | -8.61 | -9.16 | -6.36 |
| highest S22, 130 to 150 GHz (dB) | at most -6 | -12.67 | -12.03 | -11.25 | -11.94 | -14.65 |
| lowest K, 1 to 300 GHz | above 1 | 50.6 | 58.3 | 62.6 | 59.9 | 33.3 |
| highest determinant of S, 1 to 300 GHz | below 1 | 0.966 | 0.964 | 0.955 | 0.959 | 0.976 |
| kick growth above 20 GHz, 0.9 ns apart | at most 0.1 | 0 | 0 | 0 | 0 | 0 |
| start-up ripple, 10 ns ramp (mV) | at most 1 | 0.09 | 0.12 | 0.21 | 0.26 | 0.10 |
| supply current at 20 ns over the operating point, 10 ns ramp | 0.9 to 1.1 | 0.979 | 0.969 | 0.947 | 0.927 | 1.007 |
| DC power at 1.2 V (mW) | at most 50 | 41.4 |  |  |  |  |
| peak collector voltage at 1.26 V, 0 dBm in at 140 GHz (V) | at most 1.5 | 1.401 | 1.398 | 1.365 | 1.371 | 1.425 |
| noise figure at 140 GHz by .noise (dB, an estimate) | reported | 8.02 | 9.00 | 10.71 | 8.54 | 6.25 |
| model S21 at 140 GHz against the transistors (dB) | at most 1 | 0.09 | 0.10 | 0.11 | 0.08 | 0.11 |
| 3-dB bandwidth of S21, model (GHz), stretch | at least 30 | 20.98 (missed) |  |  |  |  |
| output 1-dB compression at 140 GHz, model (dBm), stretch | at least -2 | 0.78 | -0.80 | -1.58 | 0.41 | 2.79 |
| noise figure at 140 GHz by the cascade formula, model (dB) | reported | 8.00 | 8.96 | 10.64 | 8.51 | 6.24 |

The project's own rows, in the same run, follow.

| row | limit | tt | tt_hot | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|---|
| lowest S21, 130 to 150 GHz, where s21_band is met (dB) | at least 11 | 12.56 | 11.02 |  | 11.10 | 14.29 |
| K of one RFBA cell, 100 to 150 GHz (schematic cell) | at least 1.05 | 1.192 | 1.220 | 1.277 | 1.225 | 1.208 |
| K of the CE stage of the core, 100 to 300 GHz | at least 1.05 | 1.498 | 1.642 | 1.799 | 1.551 | 1.292 |
| RFBA cell against the nodal embedding (dB) | at most 0.25 | 0.0008 | 0.0008 | 0.0007 | 0.0008 | 0.0008 |
| kick, slowest component from 1 to 20 GHz, growth per 0.9 ns | at most 1 | 0.069 | 0.075 | 0.084 | 0.074 | 0.055 |
| start-up ripple, 2 ns ramp and held core (mV) | at most 1 | 0.04, 0.06 | 0.05, 0.10 | 0.06, 0.09 | 0.10, 0.10 | 0.03, 0.04 |
| supply current ratio, 2 ns ramp and held core | 0.9 to 1.1 | 0.996, 1.021 | 0.985, 1.034 | 0.970, 1.038 | 0.969, 1.039 | 1.015, 1.014 |
| RFBA cell currents (mA), within 5 percent of 6 mA at tt | 5.1 to 6.9 | 6.00 | 5.96 | 5.34 | 5.27 | 6.81 |
| CE current (mA), within 5 percent of 10 mA at tt | 8.5 to 11.5 | 10.01 | 9.93 | 8.87 | 8.83 | 11.34 |
| lowest RFBA cell Vce (V) | at least 0.85 | 0.905 | 0.846 (missed) | 0.856 | 0.860 | 0.952 |
| CE collector DC at 1.26 V (V) | at most 0.88 | 0.837 | 0.835 | 0.845 | 0.850 | 0.830 |
| cell 3 over cell 1 current | 0.95 to 1.05 | 0.999 | 0.999 | 0.999 | 0.999 | 1.000 |
| highest collector peak at 1.26 V, 0 dBm in at 130 GHz (V) | at most 1.5 | 1.349 | 1.328 | 1.290 | 1.295 | 1.426 |
| highest collector peak at 1.26 V, 0 dBm in at 150 GHz (V) | at most 1.5 | 1.439 | 1.430 | 1.353 | 1.393 | 1.472 |
| CE collector peak at 1.26 V, 0 dBm in at 130 GHz, higher of 0.025 and 0.0125 ps plus their spread (V) | at most 1.5 |  |  |  |  | 1.486 |
| K over 30 mismatch samples | above 1 | 28.3 to 59.3 |  |  |  |  |
| kick growth and low-band growth over 30 samples | at most 0.1, at most 1 | 0.000 to 0.000, 0.069 to 0.251 |  |  |  |  |
| RFBA cell 1, 2 and 3 currents over 30 samples (mA) | 4.4 to 7.6 | 5.05 to 7.68, 5.01 to 7.69, 4.54 to 7.39 |  |  |  |  |
| CE current over 30 samples (mA) | 7.3 to 12.7 | 8.63 to 11.69 |  |  |  |  |
| Q of ind_q15 and of a matched line at 140 GHz | 14 to 16 | 15.02, 15.07 |  |  |  |  |

A kick growth of 0 means that every judged node's envelope above 20 GHz,
once the fitted low band is taken out, lies under the 10 pV floor in both
windows while its peak lies more than 150 dB over it (154.3 to 158.9 dB at
the five corners, 156.4 to 157.2 dB over the 30 samples), so a growing
mode 60 dB under the kick's response would rise over the floor. The kick
response rings at 146.2, 144.8, 140.8, 142.8 and 151.7 GHz in its first
0.1 ns at tt, tt_hot, slow_hot, slow_cold and fast_cold, and at 142.2 to
147.9 GHz over the 30 samples, and has died by 0.8 ns. The slowest
low-band component lies at 1.07 to 1.38 GHz, the bench supply's ring at
the corners, and decays to 0.055 to 0.251 every 0.9 ns. At fast_cold and
1.26 V the collectors peak at 1.472, 1.471, 1.457 and 1.394 V (cells 1 to
3 and the CE stage) at 150 GHz, on a DC of 0.960, 0.870, 0.893 and
0.774 V under drive, and the CE collector peaks at 1.426 V at 130 GHz.
These swing testbenches step at 0.2 ps with reltol 1e-4, which reads the
clipping CE collector low. At 0.025 and 0.0125 ps with reltol 1e-6 the
swing_resolved testbench reads it at 1.471 and 1.478 V on a DC of 0.844
and 0.855 V, a spread of 7.7 mV, and row vc_peak_resolved_130 holds their
sum, 1.486 V, under 1.5 V. At 150 GHz cell 2's peak at the finer step,
1.492 V in a scratch run, is not shown under 1.5 V by more than that
spread, and stands on the pending list (design notes 4.15). S21 at
140 GHz without mismatch is 16.24, 13.73, 9.11, 14.28 and 19.69 dB at the
five corners, and the model's is 16.33, 13.83, 9.22, 14.36 and 19.80 dB.

Over the 30 samples the cells draw up to 7.68, 7.69 and 7.39 mA, all in
sample 8, against a replica current of 3.06 mA, so cells 1 and 2 miss
their 7.6 mA row there. The 10 ohm damping resistor of match_3o (design
notes 4.14) lies ahead of bias_gen in the netlist and moved every later
mismatch draw. On the draws before it the highest cell current was
7.59 mA, and the spread of the cell currents (about 0.66 mA one sigma for
cell 1, design notes 3.17) puts the row about 2.4 sigma over 6 mA.

The drawn core has its own configuration, signoff/core.toml, of kind
analog, which simulates the same extracted netlist. `signoff run
signoff/core.toml` in the same run ends in SIGNOFF PASS: the kit's KLayout
DRC deck finds no error, Magic and Netgen match the layout to its
schematic, the layout fault c_p_via fails LVS, and RFBA cell 1 of the
extracted core, with its outside embedding, keeps K of 1.147, 1.201, 1.086
and 1.193 from 100 to 150 GHz at tt, slow_hot, slow_cold and fast_cold
(row core_cell_stability, at least 1.05). That configuration has no
tt_hot corner.

### 3.1 Release

`make release` was last run on commit 5b461ad, before the present networks
and the tt_hot corner, and has not been run on this design. The release
bars let a row that three recorded attempts show out of reach stand unmet,
so s21_band at slow_hot may stand, but cell_vce at tt_hot (0.846 V against
0.85 V) is not out of reach, so a release of signoff/koulane.toml would
stay open on it. The rows of the crossed corners stay open outside the
release configurations (section 6). The transmitter chain's blocks and the
drawn bias generator and decap are not built yet, and stand on the pending
list under keys with no colon, and the chain's rows under the name of its
configuration, koulane_tx.

### 3.2 Touchstone files and trim table

`make touchstone` writes the whole amplifier's S-parameters from 1 to
300 GHz in 1 GHz steps as build/touchstone/koulane_CORNER.s2p, from the
sparam testbench on the extracted core without mismatch. They are not
committed. The run of 2026-12-21 on commit 3e8a0b2 gave the files below,
each with figures read back from it.

| file | lowest S21, 130 to 150 GHz (dB) | at (GHz) | lowest K, 1 to 300 GHz |
|---|---|---|---|
| koulane_tt.s2p | 12.56 | 130 | 50.6 |
| koulane_tt_hot.s2p | 11.02 | 130 | 58.3 |
| koulane_slow_hot.s2p | 4.96 | 150 | 62.6 |
| koulane_slow_cold.s2p | 11.10 | 150 | 59.9 |
| koulane_fast_cold.s2p | 14.29 | 130 | 33.3 |
| koulane_slow_hot_high.s2p | 6.08 | 150 | 59.3 |
| koulane_slow_cold_high.s2p | 11.81 | 150 | 57.8 |
| koulane_fast_hot_low.s2p | 12.46 | 130 | 41.7 |
| koulane_fast_hot_high.s2p | 12.68 | 130 | 41.8 |
| koulane_fast_cold_low.s2p | 14.14 | 130 | 33.5 |
| koulane_slow_hot_fast_rc.s2p | 5.21 | 150 | 71.3 |
| koulane_slow_cold_fast_rc.s2p | 9.49 | 130 | 59.8 |
| koulane_fast_cold_slow_rc.s2p | 16.67 | 130 | 38.0 |
| koulane_slow_mos_fast_hbt.s2p | 15.25 | 130 | 37.2 |
| koulane_fast_mos_slow_hbt.s2p | 6.42 | 150 | 61.8 |

The trim table, doc/records/trim.md (`make record-trim`), gives the stage
currents, DC power, lowest S21 from 130 to 150 GHz, S21 at 140 GHz and the
highest collector peak for each of the four trim codes at every sign-off
corner and tt_hot. At tt code 11 raises the RFBA cells from 6.00 to
6.24 mA, the CE stage from 10.01 to 10.41 mA, the power from 41.4 to
43.2 mW and the band minimum from 12.56 to 12.74 dB. Over the corners the
codes raise the reference by 10.5 to 12.5 percent but the stage currents
only by 3.4 to 4.5 percent, because only part of the reference follows the
PTAT current, so the trim cannot recentre a slow corner. At slow_hot code
11 lowers the band minimum from 4.96 to 4.86 dB, and at tt_hot it raises it
from 11.02 to 11.21 dB. At fast_cold codes 10 and 11 take the cells to
6.96 and 7.04 mA and the CE stage to 11.60 and 11.73 mA, over the windows
of their corner rows. In the swing testbenches (0.2 ps, reltol 1e-4) every
collector peak stays under 1.5 V at every code. The finer steps of
swing_resolved were run at code 00 only (trim record of 2026-12-21 on
commit 3e8a0b2, extracted core).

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
make layout          # GDS of the drawn core, the netlist its LVS compares with, and its extracted netlist
make layout-picture  # doc/core_layout.png from the GDS
make check           # pytest, then signoff run on every configuration in signoff/
make datasheet-plots # the PNG files of doc/datasheet from sparam, kick, noise and model at every corner
make records         # the inductor-Q, process, crossed-corner, gain-budget, network-search, out-of-reach and trim records under doc/records (not run in CI)
make record-s21-band # the three out-of-reach records of s21_band, split from the network search record
make record-trim     # doc/records/trim.md, the four trim codes at every sign-off corner
make touchstone      # build/touchstone/koulane_CORNER.s2p at the sign-off and crossed corners, with summary.md
make release         # signoff run --release on every configuration in signoff/ (not run in CI)
```

CI runs `.ci/run`, which installs what it uses and runs `make check` in a
clean tree with an empty HOME.

## 6 Pending

The open items are kept in `signoff/pending`, which `signoff run` reads and
CI prints. They are listed in the table below.

| key | reason |
|---|---|
| koulane:spec:s21_band | out of reach at slow_hot, 4.96 dB at 150 GHz, where the four stages' MAG sums to 13.97 dB and mismatch between the stages takes 7.60 dB (gain budget record); the three out-of-reach records moved slow_hot from 5.63 to at most 5.50 dB (model) with the other corners held; met at tt (12.56 dB), tt_hot (11.02 dB), slow_cold (11.10 dB) and fast_cold (14.29 dB), where the own row s21_band_met holds it |
| koulane:spec:cell1_current_mismatch, koulane:spec:cell2_current_mismatch | 7.68 and 7.69 mA in sample 8 of 30 at tt, where all three cells run high against a replica current of 3.06 mA; the damping resistor of match_3o moved every later mismatch draw, and on the draws before it the highest cell current was 7.59 mA |
| koulane:spec:cell_vce | 0.846 V at tt_hot, where the cells draw their typical current through R_C at 1.14 V; the R_C that lifts it takes cell 1 over its 6.9 mA row at fast_hot_high |
| crossed:spec:s21_band | 9.49 dB at slow_cold_fast_rc, because cap_cmim at its low end lifts every stage's gain peak away from 130 GHz, and 5.21 to 6.42 dB at the three crossed corners with slow HBTs at 85 C |
| crossed:spec:cell_stability, crossed_core:spec:core_cell_stability | 1.005 and 1.035 at fast_cold_slow_rc; the embedding that restores them takes the cell collectors at fast_cold over the 1.5 V peak row |
| crossed:spec:cell_vce | 0.837 V at fast_hot_low, 0.843 V at fast_cold_low and 0.847 V at slow_hot_fast_rc; a shorter R_C lifts it but takes the cell currents over 6.9 mA at fast_hot_high |
| vc_peak_resolved_150 | the 150 GHz drive at fast_cold and 1.26 V at 0.025 and 0.0125 ps, about 25 minutes a run, is not a row; in scratch runs cell 2 peaks at 1.485 and 1.492 V there, and cell 3 at 1.492 and 1.495 V at the crossed corners fast_hot_low and fast_hot_high, not shown under 1.5 V by more than the 7.7 mV spread of the 130 GHz row |
| power_stage, pa_bias, balun_in, balun_out, match_pa_in, match_pa_out, rail, ipa_leg, koulane_tx, cn_textbook | the transmitter chain's blocks, its top level and configuration, and its planted fault, not built yet |
| koulane_tx:spec:tx_gain_140 and the thirteen other rows of the chain | the chain's rows, whose configuration and testbenches are not written yet |
| bias_gen_layout, decap_layout, bias_gen_layout_fault | bias_gen and decap, not drawn yet, and the bias generator's planted layout fault |

The crossed rows come from the crossed-corner record (`make record-crossed`
at commit 3e8a0b2, extracted core), which runs each block's shortest
testbench outside CI at ten corners that cross process, supply,
temperature, passives, and the MOS against the HBTs
(benches/crossed_corners.toml). Their keys name the configurations
benches/crossed.toml and benches/crossed_core.toml, which add those corners
to signoff/koulane.toml and signoff/core.toml. Design notes section 8 gives
each one's cause and the mends that were tried. The kick growth above
20 GHz reads 0 at all ten, the kick's low band decays to 0.055 to 0.106
every 0.9 ns, and cell Vce at slow_cold_fast_rc is met (0.850 V).

The stretch row bw3db is missed (20.98 GHz at tt against 30 GHz). A stretch
row gates nothing, so it is not on the pending list, and signoff prints it
as missed. Design notes 7.7 give the reason.

## 7 Documents

The faults found in the plan and the test that covers each are in
doc/design_review.rst. Design failures met while sizing, with cause and fix,
are in doc/design_notes.md, which also records the attempts at the band
gain, the network search over every corner (section 4.11), the gain budget
at slow_hot's band minimum (section 4.13) and the attempts at the stage
currents over mismatch (section 3.17).
The planted faults are tests/faults/no_startup.patch (start-up branch
removed, startup_bias must fail), tests/faults/cell2_ls_decade.patch
(cell 2's L_s typed a decade low, kick_growth must fail),
tests/faults/cell3_no_ls.patch (cell 3's L_s left out of koulane.spice,
which moves S21 at 140 GHz by 6.0 to 7.5 dB while the model's block runs
do not see it, so model_s21 must fail, design notes 7.5) and
tests/faults/c_p_via.patch (a C_p plate left without its via, the core's
LVS must fail).

The datasheet is doc/datasheet.md, with its plots under doc/datasheet made
by `make datasheet-plots`. The records too long for CI are under
doc/records: the model over inductor Q from 10 to 20 at every corner
(`make record-inductor-q`), over 100 draws of the kit's statistical
process libraries at tt (`make record-process`), every block's shortest
testbench at ten crossed corners (`make record-crossed`), the gain budget
at each corner's band minimum from the model's block runs (`make
record-budget`), the network search's attempts over every corner (`make
record-networks`), the three out-of-reach records of s21_band split from
it under doc/records/s21_band (`make record-s21-band`), and the trim table
(`make record-trim`).
