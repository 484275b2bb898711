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
cases 10 to 12. Each fault below was fixed in the plan or in the design, and no
limit of the specification was eased.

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
     - startup bench, collector current and Vce of every stage at the
       reference operating point
   * - 3
     - Replicas that miss the R_B and emitter drops run every stage 15 to 30
       percent low.
     - serious
     - The RFBA replica carries 4 R_B and four times the L_s resistance, the
       CE replica 8 R_B and eight times its emitter resistance.
     - rows stage_currents_rfba and stage_currents_ce (startup testbench,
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
     - vc_peak row at 1.26 V, startup bench Vce figures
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
     - the model's fault entry (not built yet, listed as pending)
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
     - sparam rows, with the leads in koulane.spice. The drawn core is not
       built yet, and keeping its leads is on the pending list
       (core_emitter_leads)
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
