.. ----------------------------------------------------------------------------
.. design_review.rst
.. Faults found in the Koulane plan and their cover
.. ----------------------------------------------------------------------------

=====================
Koulane design review
=====================

1 Scope
=======

The plan was reviewed before any design work by reviewers who had no part in
it and who had only the specification and the plan. They worked concrete cases
by hand and on the kit's npn13G2 card. A second reading of the plan later added
cases 10 to 12. The first cut was then rerun (its S-parameters at every corner,
a kicked transient, and bare npn13G2 sweeps over Vce and current), which gave
cases 13 to 16, and the revised plan was read again by arithmetic, which gave
cases 17 to 20. Case 21 is a bound on stage gain from simulated npn13G2
three-ports. The landed design was then rerun from a clean clone, its
netlists were read and single testbenches were rerun with one change each,
which gave cases 22 to 25, and the revised plan was read once more by
arithmetic, which gave cases 26 to 30. A search of the five L-sections on
the landed stages gave case 31. The gain block was rerun once more from a
clean clone before its release, and a kick of another form, applied at the
sign-off corners and four crossed ones, gave case 41. Each fault below was fixed in the plan or in the design, or is
written down as open, and no limit of the specification was eased.

2 Findings
==========

The table gives each failing case, its severity, the fix and the test or run
that covers it. Severity is blocker (the design cannot meet its rows), serious
(a row can pass while the circuit is wrong) or minor.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the parallel, series and pre-embedding branches all capacitive,
       no embedding of the reversed npn13G2 reaches K of 1.1 at 140 GHz.
       Equation (2) has only inductive solutions.
     - blocker
     - The parallel branch is C_p in series with a lumped L_p, net inductive
       in band. The series branch is a lumped L_s, which also carries the
       emitter current. C_ce stays capacitive as the pre-embedding.
     - cell bench (mag_db or msg_db, k_min, xs_eq_ohm, bp_eq_ms against
       xs_cell_ohm, bp_cell_ms) and the sparam rows
   * - 2
     - Feeding each collector through the network before it leaves the CE
       collector unfed and pulls cell 3's base to a collector supply.
     - blocker
     - Each shunt inductor returns to the feed node of the stage it sits at.
       The CE collector is fed through match_out.
     - bias testbench, collector current and Vce of every stage at the
       reference operating point
   * - 3
     - Replicas that miss the R_B and emitter drops run every stage 15 to 30
       percent low.
     - serious
     - The RFBA replica carries 4 R_B and four times the L_s resistance, the
       CE replica 8 R_B and eight times its emitter resistance.
     - rows stage_currents_rfba and stage_currents_ce (bias testbench,
       within 5 percent of 6 and 10 mA at tt)
   * - 4
     - A dead bias core can pass the start-up rows, because the supply
       current ratio of two dead states is near 1.
     - serious
     - The reference operating point is pinned by .nodeset and the run stops
       when its PTAT current is outside half to twice the 50 uA design
       value. Three starts are run: 2 ns and 10 ns ramps and a start at full
       supply with the core held at zero. Power comes from the transient.
     - planted fault no_startup.patch, which must fail startup_bias
   * - 5
     - Driven to saturation, a collector at 0.95 V DC swings to 1.55 V or
       more, and the PTAT drop on R_C puts the lowest collector at slow_hot.
     - serious
     - Collector DC at most 0.85 V at 1.26 V at every corner (R_C sized at
       fast_cold), and the low end checked at slow_hot.
     - vc_peak row at 1.26 V, bias testbench Vce figures (the collector
       rule itself was revised by cases 15 and 17)
   * - 6
     - Area mismatch of 10 percent moves each HBT's capacitances,
       resistances and current, and the shared replica moves three cells
       together, so the 30-sample S21 spreads far more than assumed.
     - serious
     - Every matched or amplifying HBT is built from separate instances, the
       cell bench reports the S21 sensitivity to HBT area, and the typical
       S21 is held well above 14 dB.
     - s21_140 row over 30 samples, cell bench area_s21_db
   * - 7
     - At slow_hot three RFBA cells, the CE stage and five networks reach
       about 11.6 dB at 150 GHz, under the plan's own target.
     - serious
     - The embedding and current density are chosen with slow_hot in view.
       A fourth cell is considered only after three recorded attempts.
     - s21_band row at slow_hot
   * - 8
     - A second planted fault that feeds cell 3 from vb_ce moves S21 by less
       than the 1 dB of the model row and is never caught.
     - serious
     - The second fault removes cell 3's L_s instead, sized with the model
       before it is listed.
     - the fault tests/faults/cell3_no_ls.patch, which moves the whole
       amplifier's S21 at 140 GHz by 6.0 to 7.5 dB while the model stays,
       and must fail model_s21 at every corner
   * - 9
     - The substrate network of the four-terminal npn13G2 makes the
       equations of the reversed feedback amplifier, applied to the bare
       two-port, disagree with the cell by about 1 dB.
     - serious
     - The bare HBT pair is simulated as a three-port with its substrate
       grounded and embedded by nodal reduction. The equation code is
       tested against nodal reduction on a three-terminal device.
     - pytest (test_rfba.py), cell bench eq_error_db at most 0.25 dB
   * - 10
     - Extraction is capacitance only, so once the core is drawn and the
       estimated 5 pH emitter leads are removed, no lead inductance remains
       and the extracted gain is judged without it.
     - serious
     - The emitter-lead inductance is not part of the cell schematics. It
       sits at the core's emitter pins in koulane.spice and stays there after
       the core is drawn, sized from the drawn lengths.
     - sparam rows on the extracted core, with the leads in koulane.spice
       sized from the drawn lengths (3 pH at each RFBA cell, 4 pH at the CE
       stage)
   * - 11
     - A lossless line model lets the interstage lines cost nothing, where a
       Q of 15 costs about 0.2 dB per 100 um.
     - serious
     - line carries a series resistance of omega L / 15 at 140 GHz
       (0.0235 ohm per um), and every line is in the amplifier and in the
       gain budget.
     - row line_q (Q of a matched 100 um line at 140 GHz between 14 and
       16), and the sparam rows, which include every line
   * - 12
     - match_3o's shunt inductor ties cell 3's base straight to vb_rf and
       bypasses its R_B, so the shared replica over-biases cell 3.
     - serious
     - match_3o returns its inductor to a node of its own, decoupled and fed
       from vb_rf through a resistor equal to R_B. Cell 3's own vb pin is
       left off vb_rf, so no second path halves its base resistance.
     - row cell3_bias (cell 3 over cell 1 current within 5 percent at every
       corner). With cell 3's vb pin also on vb_rf it reads 1.063 at tt
       (startup testbench, schematic).
   * - 13
     - The first cut oscillates. Kicked from its tt operating point it grows
       tenfold every 100 ps into a 172 GHz limit cycle of 0.26 V at rf_out,
       while its S-parameter sweep gives K of 1.90, because each RFBA cell
       alone passes K of 1 near 135 GHz.
     - blocker
     - Each cell with its own L_p, L_s and lines keeps K of at least 1.05
       from 100 to 150 GHz at every corner, with its Gma peak at 152 to
       162 GHz. The CE stage peaks at 124 to 128 GHz. The input-side
       sections are low-pass, so the cells see capacitive terminations above
       the band.
     - rows kick_growth (every corner) and kick_mismatch (30 samples at tt);
       planted fault cell2_ls_decade.patch, which must fail kick_growth;
       rows cell_stability and ce_stability; sparam k_min and delta_max.
       The kick testbench read the first cut's oscillation before the fix
       (design notes 5.1).
   * - 14
     - A gear transient at a 10 ps step cannot see an oscillation above a
       few GHz, so the start-up bench read 0.93 mV of ripple at tt on the
       oscillating first cut.
     - blocker
     - Three start-up testbenches (10 ns ramp, 2 ns ramp, held core), one
       bench each, trapezoidal at a step of at most 0.2 ps. On the first
       cut they read 254 to 278 mV of ripple at tt.
     - rows startup_ripple, startup_ripple_ramp2 and startup_ripple_held at
       every corner; design notes 5.1
   * - 15
     - One collector ceiling for every stage with a PTAT drop on R_C leaves
       every amplifying HBT at Vce 0.62 V at slow_hot, where the npn13G2
       loses about 1.7 dB of Gmax at 140 GHz.
     - serious
     - The bias current goes as 1 / R of rppd, so the R_C drop tracks the
       process. Cell R_C is 46 ohm, which gives Vce of 0.86 V or more at
       every corner. Every collector's peak is printed by the swing bench.
     - row cell_vce (bias testbench, every corner); vc_peak with each
       collector printed (swing testbench)
   * - 16
     - A pure PTAT law with rppd's spread runs the stages 32 percent low at
       slow_cold.
     - serious
     - A PTAT plus Vbe / R law, a cascoded replica mirror and base-current
       compensation hold every stage within 0.85 to 1.15 of typical.
     - rows cell1_current_corners to cell3_current_corners and
       ce_current_corners (bias testbench, every corner). The mismatch rows
       over 30 samples at tt are open, with one or two samples per cell
       outside their window (design notes 4.7)
   * - 17
     - With Vce of at least 0.85 V, the CE collector would sit near 0.97 V at
       1.26 V and swing past 1.5 V when it clips.
     - blocker
     - The CE collector DC is held at 0.88 V or less at 1.26 V (R_C of
       40.3 ohm), and the 0.85 V rule applies to the RFBA cells only.
     - row ce_collector_dc (bias testbench at 1.26 V, every corner); vc_peak
   * - 18
     - Gear damps a 170 GHz mode by about a factor of 2 per ns at 0.2 ps,
       and the first window after a kick holds the through response.
     - serious
     - Trapezoidal integration in the start-up and kick testbenches, and
       the kick judged by the envelope growth between 0.8 to 1.1 ns and 1.7
       to 2.0 ns, with a late envelope under 1 uV taken as settled.
     - rows kick_growth and kick_mismatch; planted fault
       cell2_ls_decade.patch; pytest on the kick figures (test_kick.py)
   * - 19
     - Cells that are potentially unstable above their Gma peak still allow
       an oscillation near 200 GHz, where the device keeps much gain.
     - serious
     - The CE stage is stable on its own from 100 to 300 GHz and each cell
       from 100 to 150 GHz, and the input-side sections give the cells
       capacitive terminations above the band. Holding every cell stable to
       300 GHz was not taken, for the reason of case 21.
     - rows ce_stability, cell_stability and core_cell_stability (every
       corner), kick_growth and kick_mismatch
   * - 20
     - A 30-sample bias run on the 20 ns start-up deck would cost about 240
       CPU minutes, and a swing bench waiting for the thermal tail 12 times
       the kick.
     - serious
     - An op-only bias testbench carries the 30-sample run, the three starts
       are separate benches, and the swing bench runs 3 ns and says that
       the thermal tail is left out. The kick's CPU time was measured first
       (31 s at tt).
     - the bias testbench; the CI time printed by .ci/run
   * - 21
     - Under the stability rules, the stages' own gain at 130 GHz at
       slow_hot bounds the amplifier below the 11 dB row.
     - serious
     - Open. The stages give 1.93 dB per cell and 4.17 dB for the CE stage
       of MAG at 130 GHz at slow_hot, 9.96 dB in all before any network
       loss, and the amplifier reaches 4.65 dB there. A fourth cell departs
       from the specification and was not added.
     - s21_band at slow_hot, on the pending list; cell and ce testbench
       MAG figures; design notes 4.4 and 4.5
   * - 22
     - The netlist that signoff simulates for the drawn core merges each
       RFBA cell's two drawn Nx = 2 HBTs into one Nx = 4 device, with
       another substrate network and one area draw, while the CE pair stays
       two. The mismatch rows then judge devices that are not drawn.
     - serious
     - The testbenches simulate the project's own extraction of the drawn
       core (Magic, capacitance only, every drawn HBT one device), given to
       signoff by its extracted key, and each replica is built of two
       Nx = 1 instances. s21_140 and the cell current mismatch rows are met
       on it (design notes 4.9 and 6.6).
     - s21_140, cell1_current_mismatch to cell3_current_mismatch and
       ce_current_mismatch (30 samples at tt); the simulated netlist read
       for its HBTs (eight npn13G2, six of Nx = 2)
   * - 23
     - The out-of-reach analysis of s21_band at slow_hot bounds 130 GHz,
       but the band minimum lies at 150 GHz at slow_hot and slow_cold, where
       most of the gain is lost to mismatch between the stages as the
       networks drift with cap_cmim.
     - serious
     - Open in the design. The budget at the band minimum of every corner
       is now recorded from the model's block runs, and the pending reason
       of s21_band names the binding frequency and that budget. The
       networks are to be sized against the worst band point over every
       corner, crossed corners included.
     - s21_band at every corner, on the pending list; the budget record
       (make record-budget)
   * - 24
     - With every lever that the stability rules leave, slow_hot stays under
       11 dB. The bias, Vce and CE collector levers together buy about
       1.3 dB.
     - serious
     - Open. The bias and collector levers are restated in cases 26 to 28,
       and the row stays on the pending list with its bound and best
       figure.
     - s21_band at every corner; cell and ce testbench rows
   * - 25
     - The kick rows read a growth of 0 for any late envelope under 1 uV,
       so the planted oscillation fault passed once its kick was 1 uV.
     - serious
     - An unkicked twin of the same run is subtracted, the floor is set from
       the numerical noise that remains, the kick is as large as stays
       linear, and every cell base and collector and the CE collector are
       judged beside rf_out, each with its figures printed.
     - kick_growth and kick_mismatch; the planted fault cell2_ls_decade
       with its kick cut 1000-fold (design notes 5.2); test_kick.py
   * - 26
     - No linear temperature law of the reference holds slow_cold at 0.85
       of its typical current and brings slow_hot to typical.
     - serious
     - Open in the design. The law is to keep slow_cold at 0.85 or more and
       take slow_hot toward 0.98 of typical.
     - cell and CE current rows at every corner; s21_band at slow_hot
   * - 27
     - Once slow_hot has at least fast_cold's current, a cell collector set
       for Vce of 1.0 V at slow_hot peaks at 1.55 V at fast_cold and
       1.26 V.
     - serious
     - The Vce lever is dropped. The swing testbench drives 130, 140 and
       150 GHz as three testbenches and prints each collector's DC beside
       its peak, and vc_peak_band holds the highest peak over the three.
     - vc_peak, vc_peak_band_130 and vc_peak_band_150 (every corner at
       1.26 V); cell_vce
   * - 28
     - With an R_C feed the CE collector follows vcc one to one, so it
       cannot sit at 0.86 V at slow_hot and stay under 0.88 V at 1.26 V.
     - serious
     - The lever is dropped. The CE collector stays at 0.88 V or less at
       1.26 V.
     - ce_collector_dc; vc_peak_band rows
   * - 29
     - A replica of one Nx = 1 device moves all three cells together by its
       single area draw, and it cannot be split.
     - serious
     - Each replica is two Nx = 1 instances, half a cell (3.0 mA) and a
       quarter of the CE stage (2.5 mA), with resistor copies of 2 R_B and
       4 (R_B + R_S) and replica PMOS of twice the width.
     - power at tt; the three start-up testbenches and the no_startup
       fault; the cell current mismatch rows. The single QS and QV of the
       bias law later proved to move every stage together by one draw, so
       each is now four instances with emitter degeneration, and the CE
       current row is met over the 30 samples (design notes 3.17)
   * - 30
     - A high-pass above 20 GHz leaves 1 to 20 GHz unjudged, while a pV
       floor on the subtracted response would fail a stable amplifier on
       the bench supply's slowly decaying 1.6 GHz ring.
     - serious
     - Above 20 GHz the kick rows judge the envelope growth, and from 1 to
       20 GHz an own row requires every component of the response to
       decay. Known-answer tests cover a growing mode 60 dB under a
       decaying response, a growing mode 10 dB under a slowly decaying one,
       a sagging limit cycle, and drift with a decaying 1.6 GHz ring.
     - kick rows and the low-frequency rows at every corner and over 30
       samples; test_kick.py; the CI time printed by .ci/run
   * - 31
     - A search of the five L-sections alone on the landed stages, with tt,
       slow_cold and fast_cold held near their best (11.8, 11.2 and
       13.3 dB), lifted s21_band at slow_hot only to 5.2 dB, at 150 GHz,
       where each cell's available gain falls 1.6 to 2.1 dB short of its
       3.2 dB MAG. Four and five cells gave 8.0 and 9.6 dB.
     - serious
     - s21_band targets of 11.5 dB at tt, 11 dB at slow_cold, 12.5 dB at
       fast_cold and 5.5 dB at slow_hot. The five sections and the cells'
       L_p and L_s are sized together over every corner, and s21_band at
       slow_hot stays on the pending list with the gain budget at its band
       minimum as its analysis. More cells are not a way to the row.
       The row carries out_of_reach in its limits, with the search's
       first three attempts recorded one to a file by ``make
       record-s21-band``, and the own row s21_band_met holds 11 dB at tt,
       slow_cold and fast_cold, so that a loss where the row is met still
       fails.
     - s21_band at every corner; s21_band_met; the network search, the
       three out-of-reach and gain budget records; the crossed-corner
       record
   * - 41
     - The crossed kick_growth rows fail (0.135 and 0.122 at fast_hot_high
       and fast_hot_low) on one component at cell 3's collector read at
       20.617929 GHz, the same to seven digits at every corner. A 5 mV and
       a 10 mV kick read it at 11.5 and 28.1 pV early and 1.6 and 0.7 pV
       late, a growth of 0.141 and 0.025, so it is not a mode but the
       low-band response passed by the edge of the 20 GHz split.
     - medium
     - The fitted components under 20 GHz are rebuilt on the 0.1 ps grid
       and taken out before the 20 GHz filter wherever the low-band fit
       holds. The limits and the 10 pV floor are unchanged. The content
       was a 13.8 to 15.3 GHz ring that decays 800-fold every 0.9 ns, and
       the 20.6 GHz figure was the ring-frequency estimator's first bin
       above its clip (design notes 8.5).
     - kick rows at the sign-off corners, over 30 samples and at the
       crossed corners; test_kick.py (the skirt of a 15.3 GHz ring, a
       growing 21 GHz mode 60 dB under the in-band response, decaying
       21 GHz modes); the cell2_ls_decade fault with its kick cut 1000-fold
   * - 42
     - Typical transistors at 85 C and 1.14 V give 10.38 dB at 130 GHz,
       under s21_band, and no testbench ran them.
     - serious
     - Corner tt_hot added; networks and L_s resized with it held.
     - s21_band and s21_band_met at tt_hot
   * - 43
     - The swing testbench's 0.2 ps step read the CE collector peak at
       130 GHz, fast_cold and 1.26 V at 1.456 V, and finer steps at up to
       1.517 V.
     - minor
     - CE R_C 40.3 ohm, output shunt inductor 62 pH.
     - vc_peak_resolved_130 at fast_cold
   * - 44
     - On another machine's rounding, the kick's low-band fit left 2.5 nV
       unfitted at one mismatch sample, and a swing run stopped on a
       0.35 fs last step.
     - serious
     - Pole columns scaled before the amplitude solve; an idle corner
       50 fs before the swing runs' end.
     - test_kick.py's pole outside the unit circle; every swing run
