Design review
=============

The plan of punvar was read in reviews before and during design. Each
row below gives a failing case that a review found, how serious it is, what
was done about it, and the test or run that now covers it. A row whose part
is not built yet names the pending row that holds it open.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Two per-device fingers in series describe the pair_n cell wrongly: the
       rf-side nFET sends its gate charge to gnd in depletion and to rf in
       inversion, so the predicted phase range was 28.6 deg where the cell
       gives 50.8 deg.
     - serious
     - Each form is characterised as its whole unit cell seen from rf, with
       its body ties, its share of the bias resistor and, for the singles,
       its MIM bypass (doc/characterisation.rst). The singles are now
       two-ports without bypass and bias resistor (row 29).
     - fit-direct-* in tests/characterise.test: 56 cells of every geometry
       of every form, run directly at ff_hot and ss_cold at Vctl = 0, the
       steepest point and 3.3 V, against the fit (within 0.21 % in C and
       0.82 % in Re(Z), limits 1 % and 5 %).
   * - 2
     - The symbol's default junctions, the kit's zero defaults and a real
       shared-diffusion array give one cell ratios of 2.50, 4.49 and 3.47.
     - serious
     - The junction area and perimeter of each finger are computed from the
       layout's finger pitch and shared diffusion, and the schematic writes
       them over the symbol's defaults. nrd and nrs take the kit card's
       default, which is what the extracted fingers get.
     - junctions-layout in tests/junctions.test holds the schematic against
       Magic's extraction of the GDS with junctions shared evenly, within
       1 %. The same comparison against signoff's own extraction fails by
       50 % and is a listed miss (pending row punvar:tool:extracted_junctions).
       junctions-characterisation in tests/characterise.test holds the
       characterisation decks' values equal to the schematic's.
   * - 3
     - With the thick-oxide marker removed the fingers read as legal thin
       devices, so a DRC fault on the marker would never fail.
     - serious
     - Two faults. thick_oxide_cut opens the marker through one finger and
       must fail drc; thick_oxide_removed deletes it and must fail lvs.
     - The [[fault]] entries thick_oxide_cut and thick_oxide_removed, and
       tests/faults.test for the script that damages the GDS.
   * - 4
     - With the channel as a distributed RC line no Rp balances the loss,
       and Eq. (7) at the worst bias gives an Rp at which the kit model shows
       3.5 dB.
     - serious
     - The kit model gates every row, and the physical estimate only steers
       Rp and is printed as a risk.
     - Eq. (7) and (8) themselves are held by tests/equations.test against
       a sympy solution of Eq. (6) and an ideal R, C termination in ngspice,
       and the eq7_swap fault must fail those tests. The physical estimate is
       built (lib/punvar/fits.tcl) and held against an acnqsmod = 1 run by
       physical-nqs-* in tests/characterise.test: the p forms agree within
       5 %, the n forms are 45 % over and are listed misses (pending row
       punvar:physical_model). punvar size gates on the kit fits and trims Rp
       for the least NQS loss variation (doc/sizing.rst).
   * - 5
     - Cmin rises at 125 C, so the phase range of a short-channel pair falls
       below 45 deg at the hot corners.
     - serious
     - The first termination uses L = 2 um and is checked at all nine
       corners. The wiring capacitance at rf is budgeted at 100 fF beside the
       50 fF detector load.
     - signoff run, spec row phase_range at ff_hot. The first extraction
       gives 73.9 fF at rf beyond the devices (doc/first_layout.rst).
   * - 6
     - A large input swings rf below ground, the n+ junctions clamp it, and
       the phase step shrinks from 51.2 to 44.2 deg at 0 dBm.
     - serious
     - A transient study with the same figure procedures, the largest
       available power by bisection at every locked corner and crossing
       (row 35).
     - make largesignal in .ci/run and make largesignal-all outside it: on
       the 56-finger block the least largest power is -10 dBm, at
       sf_low_hot (Large-signal study).
   * - 7
     - The comparison of predictions with extracted figures ran before the
       report it reads existed.
     - serious
     - make compare runs after signoff run in CI and reads its report.
     - .ci/run runs make compare after signoff run and make restored; it
       reads signoff's per-corner table (spec/values.csv), and a missing or
       garbled input fails it (compare-values-* in tests/compare.test).
   * - 8
     - The detector's 50 fF input was never put on the termination.
     - major
     - Every bench loads rf with 50 fF, and the datasheet gives the largest
       extra pad capacitance for which 45 deg holds.
     - The rf bench (CL on rf). The datasheet's extra capacitance at rf
       (row 36), held by make datasheet-check.
   * - 9
     - A single-varactor form cannot fit a bypass of ten times Cmax in the
       area limit.
     - major
     - The bypass is a cap_mim_m3_2 stacked over the array, searched with
       the count at 0.5 to 4.5 times the fingers' oxide capacitance with its
       series effect in the evaluation of Eq. (5) at every corner, and
       counted in the bounding box. The least passing single_n block has a
       bypass of once the oxide capacitance (1657 um2 with its Rp of
       Eq. (7), 1727 um2 as drawn).
     - The four-form comparison of ``punvar size`` (Device forms,
       Comparison), its lumped-schematic runs at every corner and
       forms-schematic-* in tests/forms.test. The layout script draws all
       four forms, and make compare passes each form's test design through
       signoff's drc and lvs and holds the floorplan model against its
       restored extraction; the singles' and pair_p's models miss that check
       (pending row punvar:compare:floorplan_forms).
   * - 10
     - 360 ngspice runs for characterisation and an Rp trim on every
       candidate overrun the time budgets.
     - major
     - One ngspice run per device type and process section, bisection on
       the finger count, and the Rp trim for the winner only.
     - punvar characterise makes 10 runs on the kit cards and 6 with
       acnqsmod = 1 (tt, ff_hot and ss_cold), in a pool of nproc workers;
       make prints the count and the wall time in CI. punvar size bisects on
       the tables and trims Rp for the winner only, and prints its wall time
       (43 s in one process here). make benchmark prints the ratio of one
       table bisection to the same bisection on ngspice.
   * - 11
     - A quarter of the length of Rp is not a quarter of its resistance, so
       rp_quarter can leave the loss row met.
     - major
     - The fault is defined by resistance. No length reaches a quarter,
       because res_high_po reads about 400 ohm um over w at zero drawn
       length, so the fault draws four parallel copies of the design's Rp in
       the schematic and the layout both. LVS then matches, and Rp is
       exactly a quarter at every corner. The trim is never narrowed to make
       the fault drawable, and the tool predicts the faulted figure before
       the run.
     - The rp_quarter fault in signoff run, caught by loss_variation
       (4.02 dB at worst, at passive_low_cold, on the 48-finger block,
       against 4.96 dB that punvar size predicts; row 25). rp-quarter-* in
       tests/faults.test draw and extract the patched block for the
       committed design and for a 48-finger design with a 2p85 Rp.
   * - 12
     - Batch xschem writes the top level with its .subckt line commented out
       and an absolute path in its first line.
     - major
     - punvar netlist runs xschem with top_is_subckt set through --tcl (the
       name of the setting in xschem 3.4.7) and removes every line that
       names a folder of the machine.
     - [[rebuilt]] on netlist/phase_term.spice in signoff run, and the
       netlist tests in tests/schematic.test.
   * - 13
     - ctl reaches only gates and the kit cards model no gate tunnelling, so
       the leakage row cannot fail for pair_n.
     - minor
     - The leak bench still runs at every corner. The figure reads about
       2e-7 nA and is printed as it is (as_printed in the bench).
     - signoff run, spec row ctl_leakage, and the note in the datasheet
       (phase_term datasheet, Control leakage).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The detector's 5 mV target for -40 dBm was to be met with the
       detector alone, but the termination always shares the pad. At
       Vctl = 3.3 V it leaves about half of the open-circuit voltage at the
       pad, so a square-law detector gives about a quarter of its output.
     - major
     - The detector is to be sized, and its 5 mV target held, with the
       termination attached, at the worse of Vctl = 0 and 3.3 V, at every
       locked corner with its passives (row 26).
     - Not built yet. The rule stands in the pending row punvar:detector.

Review of the revised plan
--------------------------

The plan was revised after the first block was signed off. One review read
the revised plan and ran the first block's netlist with the kit cards and
with an acnqsmod = 1 copy at five corners. Row 20 was found later, by probes
of the restored netlist, and rows 21 and 22 while the sizing was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 14
     - The floorplan model was to be checked against path resistances from a
       nodal solve with every finger terminal of a side joined. Those lumps
       in the schematic give a mean loss of 0.80 dB and a loss variation of
       0.08 dB where the extraction gives 1.32 and 0.40 dB, and they reverse
       the trend of the loss variation with Rp.
     - serious
     - The floorplan model (lib/punvar/floorplan.tcl) weights the strap,
       bus, contact and poly resistance by each finger's share of the
       current, along the paths of the rc extraction, and it is checked by
       its figures. make compare draws the first block and its fingers in two
       rows, extracts and restores both, and holds the model's mean loss and
       loss variation within half a guard band of them at every locked corner
       and three Rp values. The model reads up to 0.112 dB high in loss
       variation, so that guard band was widened to 0.25 dB, and it follows
       the trend with Rp (doc/sizing.rst).
     - The floorplan check of make compare in .ci/run; floorplan-* in
       tests/floorplan.test (hand sums and six extracted floorplans) and
       compare-extracted-wiring in tests/compare.test.
   * - 15
     - Predictions, guard bands and NQS runs were held against signoff's rc
       netlist, whose fingers carry half their junctions, so a correct tool
       would look 2.7 deg pessimistic at ff_hot.
     - serious
     - punvar restore writes the rc netlist with the drawn junctions after
       signoff run and holds the binding rf rows at every locked corner; a row
       it misses fails CI. The NQS runs use the same netlist. It gives
       53.51 deg at ff_hot and 69.37 deg at tt (doc/first_layout.rst).
     - make restored and make compare in .ci/run, and restore-* and
       verdict-* in tests/restore.test. make compare holds the predictions
       of the design against the restored netlist, with signoff's
       half-junction figures printed beside them.
   * - 16
     - Eq. (7) on the cell's own Rs of 0.12 to 0.19 ohm gives 8 to 20 kohm,
       at which cells that sign off with 969 ohm show 0.95 to 0.99 dB of
       loss variation, so the search would return a larger count than
       needed.
     - major
     - Eq. (7) takes the mean series loss of the candidate's varactor
       branch, wiring included, and 1, 0.85, 1.2, 0.7 and 1.45 times its Rp
       are tried at every count of the bisection as a shunt on the
       admittance tables. The winner's Rp is then trimmed over the kit's
       widths and lengths.
     - size-eq7-rp (the two Eq. (7) reference values through the Rp step on
       an ideal cell), size-*-past and size-search-first-block in
       tests/size.test.
   * - 17
     - The tie-break by the larger physical loss variation chose a design
       with 1.8 times the channel resistance at equal gate area.
     - major
     - The smaller NQS loss variation, the worst of the NQS corners from
       the acnqsmod = 1 tables, breaks a tie. Since row 24 the tie is one of
       block area, not gate area.
     - size-choose-tie in tests/size.test (W 5 um, L 1.5 um, 48 fingers
       against W 3 um, L 2 um, 60 fingers, in both orders) and
       size-choose-area.
   * - 18
     - A trade table of passing counts only would hide the short gates, none
       of which meets the kit rows at ff_hot.
     - minor
     - Where no count meets the rows, the table prints the count with the
       best worst-corner phase range, marked as failing, with its kit and
       NQS figures and its area.
     - The trade table of doc/sizing.rst, rebuilt by punvar size and held
       by signoff's [[rebuilt]]: every gate length of 1 um and below fails
       there, with 0.4 to 2.8 dB of NQS loss variation. size-peak-* and
       size-bisect-* in tests/size.test.
   * - 19
     - The phase error row is met because the phase of an inversion-mode
       pair barely moves over the mid half of the control range (1.96 of
       69.37 deg at tt on the restored netlist), not because it is linear.
     - major
     - punvar figures also prints phase_span_mid_deg, the greatest minus the
       least phase over 0.825 to 2.475 V, and the case that it spans at least
       half of the phase range is written and left failing.
     - figures-span-* in tests/figures.test; mid-span in tests/restore.test,
       a listed miss, with the pending row punvar:linearity:phase_span_mid.
   * - 20
     - The floorplan model is planned with bus, strap and gate-poly
       resistance only, but most of the extracted loss of the first block
       sits between the finger bodies and gnd. Scaling down the gnd
       resistors of 100 ohm and above lowers the mean loss at tt from 1.35
       to 0.77 dB and the loss variation from 0.38 to 0.09 dB.
     - serious
     - The floorplan model of the sizing must include the path from the
       finger bodies to the p-taps. With the body path (9.68 ohm at block
       level from a DC solve of the restored netlist) beside the bus and
       poly lumps, the fits come within 0.09 dB of both loss rows of the
       restored netlist at the nine corners; without it they give 0.05 dB
       of loss variation against 0.38 dB at tt.
     - The floorplan model ties the bodies to the highest gnd bus, as the
       extraction does, with a shared path to the gnd pin, and takes the
       rest of the body return as 10 ohm, the middle of 8.9 to 11.7 ohm over
       six extracted floorplans. That value is not derived from geometry
       (doc/sizing.rst). The floorplan check of make compare covers it.
   * - 21
     - A floorplan model of the drawn metal, with each bus fed from its strap
       and metal1 and metal2 in parallel, reads the extracted rf and gnd
       wiring 25 to 40 % low (rf 2.5 against 3.7 ohm on the first block's
       fingers in two rows), because Magic's rc extraction takes each contact
       array as one contact at its middle.
     - major
     - The model follows the extraction's paths: strap to the via2 array,
       metal2 to the middle of the bus's via1 array, metal1 from there to the
       regions. It then lies within 12 % of six extracted floorplans.
     - floorplan-extracted and floorplan-side-hand in tests/floorplan.test;
       the wiring table of make compare.
   * - 22
     - The trimmed Rp of 0.61 um ends right of the array, so the layout
       script left its gnd head unconnected and LVS failed on the sized
       block.
     - serious
     - The lowest gnd bus reaches over to a short Rp's head.
     - signoff run on the sized block in .ci/run (lvs passes, and the
       varactor_half_width and thick_oxide_removed faults are caught).

Review after the pair sizing
----------------------------

Rows 23 and 24 were found by running the signed-off 40-finger block at more
corners and by sizing it again in a copy, and rows 25 to 27 by one review of
the requirements and the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 23
     - The locked corners missed the device's own extremes. The kit's sf
       and fs sections move the threshold of nfet_g5v0d10v5 by 45 mV
       against 20 mV in ss and ff, and the 40-finger block's restored
       netlist gives 45.46 deg at sf and 125 C against 47.75 deg at ff_hot,
       so the guard band was applied at a corner that is not the worst.
     - serious
     - sf and fs at -40 and 125 C are locked corners, thirteen in all. The
       characterisation, the sizing, make restored, make compare and every
       table they print take the corners from the locked limits. punvar
       size picks a 48-finger block, and sf_hot holds its least phase range.
     - signoff run in .ci/run (SIGNOFF PASS, worst phase range 50.90 deg at
       sf_hot); make restored (48.76 deg at sf_hot on the restored netlist);
       corners-locked and corners-nqs in tests/characterise.test.
   * - 24
     - The least gate area picked the larger block. W 2 um with 120 fingers
       and W 5 um with 48 fingers tie at 960 um2 of gate a side, and the NQS
       tie-break took W 2 um, whose bounding box is 3070 um2 against
       2634 um2.
     - major
     - The winner is the least block area, the floorplan model's bounding
       box with Rp; the smaller NQS loss variation breaks a tie.
     - size-choose-area (two candidates whose gate-area and block-area
       orders differ, in both orders) and size-choose-tie in
       tests/size.test; the trade table of doc/sizing.rst, where W 2, 3 and
       5 um at L 2 um tie on gate area and W 5 um wins with 2634 um2.
   * - 25
     - rp_quarter could not be drawn by length. The kit's res_high_po reads
       about 400 ohm um over w at zero drawn length, so a quarter of a
       trimmed Rp lies below what any length of its width gives.
     - serious
     - The head rule is dropped. The rp_quarter fault is a patch that makes
       the schematic writer and the layout script draw four parallel copies
       of the design's Rp, so LVS agrees and Rp is a quarter at every corner.
       punvar size prints its predicted loss variation. The trim is never
       narrowed to make the fault drawable.
     - The rp_quarter [[fault]] (fails = "spec:loss_variation") in signoff
       run, caught at 4.02 dB (passive_low_cold) on the 48-finger block;
       rp-quarter-* in tests/faults.test. punvar size predicts 4.96 dB.
       The prediction reads high: with four copies and no wiring it gives
       the schematic netlist's 4.51 dB at tt within 0.01 dB, but its
       first-order wiring lowers that only to 3.74 dB where the patched
       block's extraction, junctions restored, gives 2.95 dB (probes, not
       tests). At a quarter of Rp the wiring model runs far below the Rp
       values of the floorplan check (739 to 1429 ohm).
   * - 26
     - The detector was to run at the seven transistor corners and the
       large-signal run in CI at tt and ff_hot, but in weak inversion sf at
       125 C carries about 1.7 times the ff_hot bias current, and sf_hot
       holds the least phase range.
     - serious
     - The detector runs at every locked corner, passives included, and the
       large-signal run in CI is at tt and sf_hot. The crossings for the
       nFET forms are fs with low passives at -40 C and sf with high
       passives at 125 C, with the senses reversed for the pFET forms.
     - The detector's figure table at every locked corner in ``make
       detector`` (Envelope detector, Figures). make largesignal runs at
       tt, sf_hot and the worst crossing in CI and make largesignal-all at
       every locked corner and the whole crossing grid; make crossings runs
       the grid rather than a list (row 30), and punvar:crossings names what
       the grid does not run.
   * - 27
     - The NQS-minimising trim stops where the predicted NQS mean loss
       reaches its limit at the worst NQS corner, with NQS predictions that
       were never compared with the restored netlist and a trim direction
       that comes from the wiring model alone.
     - serious
     - The NQS rows (loss variation at most 1.0 dB, mean loss at most
       3.0 dB at tt, ss_cold, ff_hot and sf_hot) are printed with their
       verdicts by make restored. The trim holds every NQS row that the Rp of
       Eq. (7) meets with the guard band of its kit row, the design file
       names the rows kept, and make restored fails when a kept row is
       missed. make compare holds the NQS predictions against the restored
       NQS runs of the design and of the floorplan check at three Rp values.
       On the 48-finger block the Rp of Eq. (7) already misses both NQS rows,
       so the trim keeps none, and both rows are missed on the restored
       netlist (4.05 dB at ss_cold, 3.14 dB at sf_hot).
     - size-nqs-kept-* and size-admits-* (a figure just past each band) in
       tests/size.test; kept-* in tests/restore.test; nqs-loss-variation and
       nqs-loss-mean, listed misses, with the pending rows
       punvar:silicon:nqs_loss_variation and punvar:silicon:nqs_loss_mean;
       the NQS tables of make compare, whose loss variation reads 0.18 to
       0.28 dB low, held open by punvar:compare:nqs_predictions.
   * - 28
     - single_p's bodies are its n-well, whose resistance to the taps the
       floorplan model left out, so the model read single_p's loss
       variation up to 1.39 dB low against its drawn and restored test
       design (the floorplan check of make compare before the term was
       added).
     - major
     - The model gives single_p's gate-to-body current a path through the
       n-well at the kit's 950 ohm/sq, 878 ohm a finger at W 5 um and
       L 2 um. The body probe of make compare, every body tied to its drain
       on the restored netlist, moves single_p's loss variation from 1.006
       to 0.240 dB at tt and pair_p's from 0.508 to 0.465 dB, so pair_p is
       left without the term. single_p's model still reads up to 0.64 dB
       low against the extraction; no pFET candidate meets the phase range row,
       so the sizing's choice is not changed.
     - The floorplan check and the body probe of make compare on the
       single_p and pair_p test designs, lumped-single_p in
       tests/forms.test, predict-ratio-body-p in tests/predict.test, forms-lumped-single_p
       (a listed miss) and the pending row punvar:compare:floorplan_forms.

Review after the four-form search
---------------------------------

Rows 29 to 31 come from review runs on the 52-finger single_n block that was
signed off after the four-form search, rows 32 and 33 from a reading of
CACE 2.13 and of the planned datasheet, row 34 from a reading of the
planned model, row 36 from review runs of the crossings, and rows 37 and 38
from a reading of the package and of the sizing budget, and row 35 from
the review runs of the large-signal study.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 29
     - The singles' predictions read the phase range high. A single's cell
       was characterised with a bypass of 4.5 times the oxide capacitance
       and moved to each candidate's bypass through a quasi-static network
       of its finger values. Without wiring, the 52-finger design's
       predictions read 1.12 to 1.61 deg above its schematic netlist at all
       thirteen corners, and with the wiring 14 of 39 predictions missed
       the 2 deg and 0.1 dB goal.
     - serious
     - A single's cell is characterised as a two-port from rf and tune to
       gnd without bypass and bias resistor, and closed exactly by each
       candidate's bypass and bias share (Cell characterisation, Unit
       cells). The sizing then needed 56 fingers, and that block was drawn
       and signed off (49.65 deg at sf_hot in signoff, 47.47 deg restored).
       make compare holds the predictions without wiring to 0.3 deg and
       0.02 dB against the schematic netlist, and those with wiring to
       1 deg and 0.05 dB against the restored netlist.
     - two-port-single_n and two-port-single_p in
       tests/characterise.test (four fingers with a bypass of 0.6 times the
       oxide, direct run against the two-port within 0.3 deg and 0.02 dB);
       the first table of make compare, 0 of 39 figures beyond its goal
       (within 0.041 deg); its second table, 20 of 39 beyond the tighter
       goal (phase range 0.77 to 1.38 deg high, the singles' capacitance
       estimate), held open by punvar:compare:design_predictions.
   * - 30
     - The crossings were a guessed list. In a single the MIM bypass is in
       series with the varactor, so low capacitance lowers the phase range,
       and sf with low passives at 125 C gave 45.57 deg on the 52-finger
       block's restored netlist against 47.66 deg with the high passives
       that the list named.
     - major
     - The corner reader takes any transistor section with typical, high
       or low passives, and make crossings runs the restored netlist's rf
       and leak benches at all 30 crossings of the five sections, and the
       rf bench with the control cut to 0 to 3.0 V at the worst crossing of
       each rf row (Crossing grid). On the 56-finger block every binding
       row holds; the least phase range is 46.40 deg at sf_low_hot (46.36 deg
       cut to 3.0 V).
     - make crossings (outside CI) and its tables in Crossing grid;
       corners-passive-slow, kit-section-passive-slow and corners-grid-* in
       tests/characterise.test; cut-bench-*, binding-benches and
       crossings-* in tests/restore.test; the pending row punvar:crossings
       for what the grid does not run.
   * - 31
     - The winner sat at the least bypass ratio searched (1), so a smaller
       bypass that might give a smaller block was never tried.
     - major
     - The singles are searched at 0.5, 0.75, 1, 1.5, 2, 3 and 4.5 times the
       oxide capacitance, and again at two thirds of the least ratio, down
       to 0.1, while the winner sits at the least one. With the two-port the
       winner is at 1 and no geometry of either single has its least block
       at 0.5 or 0.75.
     - lower-ratio-* and size-jobs-* in tests/size.test; Sizing, Trade
       table, whose rows give each geometry's best ratio.
   * - 32
     - CACE 2.13's ngspice parameter stops with an error on a template whose
       extension is .spice (its source says that the substitution is not
       implemented), so CACE templates written as deck copies would never
       run.
     - major
     - ``punvar datasheet`` writes the templates as xschem testbenches that
       place the symbol in the circuit of the rf or leak deck and hold the
       deck's control section as a code block, with CACE's substitution
       names for the corner's models and the block's netlist; the rf
       figures come from ``punvar figures``, as in ``signoff``'s rf bench
       (CACE datasheet).
     - make cace in .ci/run: CACE on the schematic netlist at every locked
       corner, each figure held against the rf and leak decks on the same
       netlist within 0.05 deg, 0.005 dB and 0.001 nA; cace-* in
       tests/cace.test (a figure just past and within each goal, a missing
       corner or figure, a garbled summary). The loss variation row fails on
       the schematic netlist at passive_low_cold, held open by
       punvar:cace:schematic_loss_variation.
   * - 33
     - The datasheet's figures come from report.json, the restored and NQS
       runs and the large-signal study, none of which exists when signoff
       run compares its [[rebuilt]] entries, so a rebuilt copy would be
       missing on every landing, and a byte comparison of extracted figures
       would fail between machines.
     - serious
     - The datasheet (doc/phase_term.rst) has two parts. Pins, design,
       predictions and CACE on the schematic netlist come from committed
       inputs, are written by make (punvar datasheet-design) and are a
       [[rebuilt]] entry. The tables from signoff's values, the restored
       and NQS runs and the crossing grid are written by punvar
       datasheet-runs and committed, and make datasheet-check in .ci/run
       writes them again from the fresh runs and holds every figure within
       0.05 deg, 0.005 dB, 0.001 nA, 0.5 fF and 0.5 ns, failing on a stale,
       missing or unparsed figure or a changed line of text.
     - make datasheet-check in .ci/run; datasheet-stale-* in
       tests/datasheet.test (a figure just past and within the deg and dB
       goals, an unparsed figure, a missing table, another setting
       corner).
   * - 34
     - Taken from the tool's predicted admittance, the Verilog-A model would
       read the NQS loss variation about 1.4 dB high (about 6.5 dB against
       the restored 5.09 dB at ss_cold) and the kit phase range up to 2.7 deg
       high, and its only check against the block was printed, not held.
     - serious
     - ``punvar model`` fits Rp, Rs(Vctl) and C(Vctl) at 2.44 GHz to the
       restored netlist's Gamma, on the kit cards at the 13 locked corners
       and with acnqsmod = 1 at the 4 NQS corners, Rp being the netlist's DC
       resistance from rf to gnd (Behavioural model). make model-check in
       .ci/run compiles the committed model after make restored and holds
       it through OSDI against the fresh restored runs within 0.1 deg and
       0.01 dB at every grid point, and holds Eq. (4) and (5) on the
       model's own Rp, Rs and C at tt and 1.65 V against its OSDI run
       within 0.01 deg and 0.001 dB.
     - make model-check in .ci/run; model-compare-*, model-osdi-* and
       model-equations-* in tests/model.test (a point just past and within
       each goal, one Rs value moved past and within, a missing corner, the
       reactance's sign swapped and omega doubled).
   * - 35
     - The only planned large-signal check was at -40 dBm, where the figures
       do not depend on amplitude, so a source of half its amplitude would
       shift every reported power by 6 dB unseen; the sweep climbed in 1 dB
       steps without a ceiling; and ``tune``, fed through the bias resistor,
       drifts under drive (6 mV and 0.15 deg over 300 periods at 0 dBm,
       sf_hot, Vctl = 0.6 V).
     - serious
     - ``punvar largesignal`` calibrates the source with 50 ohm in place of
       the block at -10 dBm (0.1 V of fundamental within 0.1 dB), holds the
       figures at -40 dBm against the rf deck on the same 12 points within
       0.3 deg and 0.02 dB, bisects the power on whole dBm between -20 and
       +10 dBm, and runs each point until two windows of 8 periods agree.
       Two windows alone read the largest power 2 dB high against
       1200-period runs at sf_hot and sf_low_hot, because ``tune`` settles
       in about 260 periods. Each point therefore first runs probes that
       find the start at which Gamma does not drift and the slow mode's time
       constant, starts there, and its windows must agree within the bounds
       over what the slow mode still has to come; a level with a point
       unsettled at the limit counts as a miss. At sf_hot and -7 dBm the
       study's points are within 0.028 deg of the same points held for 1200
       periods, and the largest powers are -8 and -10 dBm there, as the
       held runs give.
     - make largesignal in .ci/run (calibration, the -40 dBm check at tt,
       the bisection at tt, sf_hot and the worst crossing, held against the
       committed study); largesignal-* in tests/largesignal.test, with a
       planted half-amplitude source, the spread by hand and a case just
       past it; punvar largesignal-hold outside CI (Large-signal study,
       Second simulation).
   * - 36
     - Taken over the locked corners only, the largest pad capacitance and
       the largest input power would rest on sf_hot, while sf with low
       passives at 125 C and the control cut to 3.0 V leaves less range, so
       the stated headroom would be several times too large.
     - major
     - make restored also runs the rf deck on the restored netlist at the 30
       crossings of the grid, and the largest extra capacitance at rf for
       45 deg is found by bisection on every corner's Gamma, cut to 0 to
       3.0 V, with the capacitance added at the port, naming the corner that
       sets it. On the 56-finger block it is sf_low_hot, with 39.4 fF
       against 69.7 fF at the locked sf_hot (punvar datasheet-runs on a
       restored run before CI). make datasheet-check runs the rf deck there
       with that capacitance beside the 50 fF load and must find 45 deg
       within 0.05 deg. The largest input power is taken the same way, by
       the large-signal study at the 13 locked corners and the 30 crossings
       with every row held over the whole control range and cut to 3.0 V:
       -10 dBm at sf_low_hot against -8 dBm at the locked sf_hot
       (make largesignal-all).
     - make datasheet-check in .ci/run; datasheet-headroom-*,
       datasheet-headrooms-*, datasheet-capacitance-* and
       datasheet-largest-power* in tests/datasheet.test;
       largesignal-level-cut-* in tests/largesignal.test; make largesignal
       holds the committed study at the worst crossing in CI.
   * - 37
     - ``punvar size`` also ran each form's lumped schematic through the
       schematic writer and the ngspice runner, so the search layer ran
       simulations, and the budget quoted 86.5 s for the search where the
       last CI run had taken 93.5 s.
     - major
     - ``punvar size`` keeps the search and the trim and runs no simulation.
       It writes every search result to ``build/size/results.tcl``, and
       ``punvar forms``, a step of ``make`` of its own, runs the lumped
       schematics from them and writes the form comparison. It stays in
       ``make`` rather than in ``make compare`` because ``signoff run``
       compares the [[rebuilt]] form comparison before ``make compare``
       runs. Pinned to two processors on one host, ``punvar size`` took
       81.5 s before and 41.6 s after (Sizing, Benchmark), and the design,
       the trade table and the form comparison's figures came out equal.
     - modules-package in tests/modules.test (size names no writer or
       run); the wall time that ``punvar size`` prints in CI; the
       [[rebuilt]] entry of doc/forms_tables.rst in ``signoff run``;
       forms-lumped-* in tests/forms.test.
   * - 38
     - The package's modules named each other in four cycles
       (characterise and fits, compare and size, forms and size, restore and
       size), and schematic.tcl defined procedures of the command line, so
       no module could be read or changed alone.
     - major
     - The modules name each other in one direction, in the order of the
       Package section of the README. The fit-folder reader and the direct
       check of the fits moved to fits, the design prediction to predict,
       the prediction goals beside the margins reader in design, the
       limits' rows and the NQS figures to corners, the worst-value helpers
       and the reStructuredText table writer to figures, the lumped netlist
       files to schematic, the form comparison's runs and tables to compare,
       and the command-line procedures to cli. capacitance has a namespace
       of its own, so a call between it and floorplan is a reference that
       the test sees.
     - tests/modules.test: the package against the order, a lower module
       naming a higher one (corners naming size) failing, the reverse
       (size naming corners) passing, a procedure of cli defined in
       schematic.tcl failing, and a missing folder, an empty folder, a
       module outside the order and a namespace that is no module failing.

Review of the detector
----------------------

Rows 39 and 40 come from the sizing of the envelope detector: row 39 from
the kit's subthreshold slopes, row 40 from review probes of a first
candidate at tt, its pad driven from an ideal source at 3.45 mV.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 39
     - The plan's detector, a weak-inversion nFET driven at its gate with a
       resistive load, can't give 5 mV. The kit's gate slope at its bias is
       n = 2.19 at tt, not the 1.3 to 1.5 that the first estimate took, and
       a resistive load holds the step under its drop times x^2 / 4: 2.6 mV
       at tt for the 3.21 mV that reaches the transistor at Vctl = 3.3 V,
       and about 3.2 mV at 125 C even with the source driven.
     - serious
     - The carrier drives the source of a common-gate nFET, whose slope is
       1.50 at tt, and a pFET current-source load turns the rectified
       current into the step through 160 to 200 Mohm (Envelope detector,
       Choice of circuit).
     - ``make detector`` at every locked corner, whose tables give both
       slopes; detector-measure-tt in tests/detector.test.
   * - 40
     - A 2.44 GHz transient of the detector at ngspice's default tolerance
       reads its rectified current ten times too high: Newton errors in
       about 0.5 uA of transcapacitance current pump the gate through its
       bias resistor. The probe's output fell by 174 mV in 25 us at the
       default tolerance and by 10.3 mV at reltol = 1e-6, where a
       free-running run at 244 MHz also settled at 10.3 mV.
     - major
     - The rectified current comes from a copy of the input transistor
       driven at 1 MHz with the terminal swings that the ac analysis finds
       at 2.44 GHz, which the quasi-static cards allow, and the carrier
       transient that checks the method runs at reltol = 1e-5.
     - ``punvar detector-envelope`` at tt and Vctl = 3.3 V: 11.517 mV from
       the carrier against 11.609 mV from the benches (Envelope detector,
       Benches).

Review of the detector's documents
----------------------------------

Rows 49 to 51 come from review probes of the detector with the restored
termination at ``rf`` and Vctl = 3.3 V, run outside the project's
commands. They changed the README and the Envelope detector document, not
the circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 49
     - The documents gave a 10 to 90 % rise of at most 10 us at every
       locked corner, and said that a wake-up comparator watches ``out``,
       but not that the rise is that of an unloaded ``out``. With a -40 dBm
       carrier available from 50 ohm at ``rf``, the rise was 7.65 us at tt
       and 8.54 us at passive_high_hot with nothing on ``out``, as in the
       tables, and 11.1 us at tt, 10.7 us at fs_hot and 12.1 us at
       passive_high_hot with 10 fF on ``out``. The step did not change.
     - major
     - The README and the Envelope detector document say that the rise is
       that of ``out`` with nothing attached, that a load lengthens it in
       proportion to the node's capacitance, and that an ordinary
       comparator input takes it past 10 us. The rise by hand, ln 9 times
       the output resistance times the node's capacitance, which the
       committed rise and output resistance put at 19.2 fF at tt and
       19.4 fF at passive_high_hot, gives 11.6, 10.8 and 12.7 us with
       10 fF added, 0.1 to 0.6 us above the probes. The circuit is
       unchanged in this release.
     - None. No bench of the project loads ``out``.
   * - 50
     - The open point on mismatch said only that mismatch moves ``out`` by
       some hundreds of millivolts and that the comparator must compare
       ``out`` with itself before the carrier. Over 30 fixed-seed mismatch
       samples at tt the quiescent level of ``out`` spread from 0.11 to
       3.25 V, with 10 of the 30 outside 0.5 to 2.8 V. Near a rail a
       device leaves saturation and the output resistance falls to 1.8 %
       (``out`` at 3.25 V) and 8.7 % (``out`` at 0.11 V) of its value
       without mismatch, and a carrier transient at -40 dBm gave steps of
       0.24 and 1.14 mV in those two samples. By the rectified current times
       the output resistance, 5 of the 30 samples step less than 5 mV.
     - serious
     - The open point says that the output step target is not met under
       mismatch, that ``out`` can settle at either rail, where the output
       resistance and the step collapse, and that comparing ``out`` with
       itself before the carrier removes the offset but does not restore
       the step. ``out`` has no common-mode control, and the circuit is
       unchanged in this release, so the detector's mismatch targets stay
       unmet.
     - None. No command of the project runs the detector under mismatch.
   * - 51
     - The documents gave the step for -40 dBm and said that a comparator
       watches for it, but stated no output noise. A noise analysis at
       Vctl = 3.3 V with 10 fF on ``out`` gave 11.7 to 12.0 mV rms from
       1 Hz to 100 MHz and 8.2 to 8.7 mV rms above 10 kHz at tt, fs_hot and
       passive_high_hot, where the step is 7.7 to 11.8 mV. The shot noise
       of the two current sources on ``out`` alone, q I0 Rout / C under the
       root with I0 = 39.85 nA, Rout = 181.3 Mohm and C the node's 19.2 fF
       and the 10 fF added, is 6.3 mV rms at tt by hand.
     - major
     - The Envelope detector document says, where it describes the step,
       that the output noise is not characterised, so the step at -40 dBm
       is not a sensitivity. A comparator threshold set from the step alone
       can wake on noise or miss the carrier.
     - None. No bench of the project runs a noise analysis of the
       detector.
