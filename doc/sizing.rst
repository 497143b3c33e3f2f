Sizing
======

``punvar size`` chooses the varactor and Rp of ``phase_term``. For each of the
four forms (see Device forms), each gate length of 0.5, 0.75, 1, 1.25, 1.5 and 2 um,
each finger width of 2, 3, 5 and 7 um and, for a single, each bypass ratio, it
finds the smallest finger count whose predicted
figures meet every binding rf row at every locked corner with the guard bands of
``design/margins.tcl``. The least block area among those wins, the bounding box
that the floorplan model gives with Rp, because the area row and silicon cost
both count the box and not the gate. The smaller NQS loss variation breaks a
tie. The design is the least block of the forms that the layout script draws
(all four), and the winner over all four forms is printed beside
it; at present they are the same (see Device forms, Comparison). The
design's Rp is then trimmed over
the kit's res_high_po widths and lengths, and the tool writes
``build/size/phase_term.tcl``, which ``make size`` copies to
``design/phase_term.tcl``. ``signoff``'s [[rebuilt]] entry holds the two equal.

The chosen design is single_n with W = 5 um, L = 2 um and 56 fingers in four
strips, a cap_mim_m3_2 bypass of 32.31 by 25.53 um (once the fingers' oxide
capacitance) and Rp a ``sky130_fd_pr__res_high_po_2p85`` of 3.33 um, about
523 ohm at tt. Its bounding box is 1727 um2. It replaces the 52-finger
single_n block (1778 um2), which was sized while a single's cell was
characterised with one bypass and moved to the others through a
quasi-static network, a correction that read its phase range 1.1 to 1.6 deg
high; with the two-port the 52-finger candidate no longer meets the guarded
phase line. The pair_n block of 48 fingers a side (2634 um2) came before
it. The design is drawn by the layout script and signed off by
``signoff run`` in CI.

Predicted figures
-----------------

A candidate is evaluated from the fit tables of ``punvar characterise``
(doc/characterisation.rst), with no simulation. For every grid point of the
control voltage and every corner, the kit admittance of N cells is the cell's
times N, a single's cell being its two-port closed by the candidate's bypass
share and the bias share. The junctions of the characterised array are rescaled to the
candidate's rows and count, the floorplan wiring is added, and Rp, the wiring
capacitance at ``rf`` and the 50 fF load of the rf bench are put in shunt.
Gamma and its figures then come from the same procedures as the benches
(``lib/punvar/figures.tcl``). Rp at each corner is read from the res_high_po
table that the nfet runs of the characterisation measure at 1 mV, for the
kit's five widths at 1, 3 and 10 um, with R = a + b l + c/l through the three
lengths.

The wiring enters to first order. A resistor R carrying a current I_k of the
cell's port current I adds R (I_k/I)^2 to the cell impedance, and a capacitor C
across a voltage V_k of the 1 V port voltage adds j omega C V_k^2 to its
admittance. The current and voltage ratios come from the quasi-static network
of the cell's finger values, so one set of ratios per geometry, corner and
grid point serves every count, floorplan and Rp. The first order is checked
against a nodal solve of the wired cell in tests/predict.test (within 5 % for
100 ohm in any one place).

Search
------

The counts go in steps of four, one finger per row, up to 400. With a fixed Rp
the worst-corner phase range rises with the count and falls past a peak, so a
ternary search finds the peak first. Below it, a bisection finds the least
count that meets the phase row, and a second bisection from there the least
count that meets every row. A geometry whose peak misses the phase row is
printed with the count at its peak, marked as failing.

At each count Eq. (7) is evaluated on the candidate's series loss, the mean
over the grid at tt of the real part of its varactor branch with the wiring and
without Rp. For the chosen design the cells alone would give a far higher Rp
than the cells with their wiring (the winner's paragraph of the tables below
gives both). The resulting Rp and 0.85, 1.2,
0.7 and 1.45 times it are tried in that order, each spread over the corners as
the kit's 1p41 resistor of 3 um is, and the first that meets every row is
kept.

For the winner, Rp is trimmed over the widths 0.35, 0.69, 1.41, 2.85 and
5.73 um. Each width is tried at 40 lengths spaced evenly in resistance within a
factor of three of Eq. (7), from 0.5 um to the longest that fits under the
lowest bus, and then on the 0.01 um grid within 0.09 um of the best. The trim
keeps the length with the least NQS loss variation (the worst of the NQS
corners tt, ss_cold, ff_hot and sf_hot) at which the kit figures still meet
every row with their guard bands. An NQS row (loss variation at most 1.0 dB,
mean loss at most 3.0 dB, at the NQS corners) that the Rp of Eq. (7) meets
with the guard band of its kit row must still be met that way at the trimmed
length, because lowering Rp trades NQS mean loss for NQS loss variation. The
design file names the rows so kept (``nqs_kept``), and ``make restored``
fails when one of them is missed on the restored netlist with the acnqsmod = 1
copy. For the chosen design the Rp of Eq. (7) already misses both NQS rows
(6.51 dB and 2.99 dB predicted, the second above its guarded line of
2.70 dB), so the trim keeps none; the winner's tables
below give both rows before and after the trim.

Guard bands
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Row
     - Limit
     - Guard band
     - Line the prediction must meet
   * - phase_range
     - at least 45 deg
     - 3.0 deg
     - at least 48 deg
   * - loss_variation
     - at most 1.0 dB
     - 0.25 dB
     - at most 0.75 dB
   * - loss_mean
     - at most 3.0 dB
     - 0.3 dB
     - at most 2.7 dB

The plan's bands were 3 deg, 0.15 dB and 0.3 dB. They were revised once from
the floorplan check below and are frozen in ``design/margins.tcl``. The
loss-variation band was widened because the model reads up to 0.112 dB above
the restored netlist there, more than half of 0.15 dB. The other two were kept,
because the model is within half of them and the check covers one geometry.

Floorplan model
---------------

``lib/punvar/floorplan.tcl`` places the array from the design as the layout
script draws it, and the layout script takes every dimension and offset from
it. From that placement it gives the wiring per pair, and
``lib/punvar/capacitance.tcl`` the wiring capacitance of the array. The model
follows the rc extraction that ``signoff`` and the restored netlist use, not an
ideal layout, in four ways:

* Magic takes each contact array as one contact at its middle. The current of
  an rf or gnd bus therefore runs down the strap's metal3 to the via2 array on
  the strap, along the bus's metal2 to the middle of its via1 array, and back
  along the bus's metal1 to the regions on both sides.
* Each gate has one node at its middle, so a finger counts w/2 over l squares
  of poly to the bar, not the w/3 of a distributed gate.
* The extraction gives the bodies of each column of fingers one node in the
  top row, joined to the top of the array. In the model their current shares
  the strap above the highest gnd bus and that bus's metal2 with the gnd
  drains and sources.
* The rest of the body return, through the taps and the ring, takes 8.9 to
  11.7 ohm in all over six floorplans (below). The model takes 10 ohm. This is
  the one value that is not derived from geometry.

Every finger is taken to carry an equal current, because the wiring is a few
ohms against kilohms of varactor, and each path's resistance is weighted by the
square of its share of the current. End regions feed half a finger.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Value
     - Used
     - Source
   * - metal1, metal2, metal3 sheet
     - 0.125, 0.125, 0.047 ohm/sq
     - sky130A.tech, extract section, resist lines (style ngspice, typical)
   * - mvndiff and poly sheet
     - 114 and 48.2 ohm/sq
     - the same lines
   * - licon and mcon contact
     - 185 and 9.3 ohm a cut
     - sky130A.tech, extract section, contact lines
   * - cut size and spacing
     - 0.17 and 0.17 um (licon), 0.17 and 0.19 um (mcon)
     - sky130A.tech, cifoutput section, squares-grid of CONT and MCON
   * - area, perimeter, sidewall, overlap and sideoverlap capacitance
     - per layer pair
     - sky130A.tech, extract section, default rules of style ngspice
   * - fringe halo factor
     - 0.02
     - Magic's extraction (FRINGE_MULT), not the tech file

The model against the extracted netlists of six floorplans drawn by
``layout/phase_term.tcl`` and extracted with ``signoff extract``, measured with
``punvar::compare::extracted_wiring`` (a resistor-network solve with equal
finger currents) and the capacitor sums by net. Resistances are per pair in
ohm, capacitances of the array in fF, model / extracted. The first two rows are
printed by every ``make compare``; the other four were run once.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Floorplan (W 5 um, L 2 um unless given)
     - rf
     - gnd
     - body
     - rf_gnd
     - rf_tune
     - tune_gnd
   * - 56 fingers, 4 rows
     - 74.3 / 78.9
     - 62.1 / 63.3
     - 560 / 542
     - 20.8 / 20.9
     - 52.8 / 52.9
     - 93.5 / 93.9
   * - 56 fingers, 2 rows
     - 203.6 / 209.1
     - 112.0 / 115.3
     - 560 / 564
     - 13.8 / 14.0
     - 51.7 / 51.9
     - 90.2 / 90.6
   * - 56 fingers, 8 rows
     - 48.8 / 54.1
     - 47.2 / 51.0
     - 560 / 652
     - 34.8 / 34.9
     - 54.9 / 55.1
     - 101.0 / 101.4
   * - 40 fingers, 4 rows
     - 48.9 / 53.5
     - 42.4 / 45.2
     - 400 / 443
     - 19.6 / 19.8
     - 38.3 / 38.4
     - 69.0 / 69.3
   * - 80 fingers, 4 rows
     - 125.7 / 130.6
     - 101.4 / 99.9
     - 800 / 710
     - 22.6 / 22.7
     - 74.5 / 74.7
     - 130.4 / 130.7
   * - 56 fingers, 4 rows, W 3 um
     - 81.8 / 86.6
     - 70.0 / 71.7
     - 560 / 572
     - 17.6 / 17.7
     - 36.0 / 36.3
     - 76.3 / 76.4

The gate poly agrees exactly (120.5 ohm a pair at W 5 um, 72.3 ohm at W 3 um).
The rf and gnd sides lie within 12 % (floorplan-extracted in
tests/floorplan.test). The body return misses that bound with 8 rows and with
80 fingers, and the shared part of the body and gnd paths is modelled at a
quarter to four fifths of the extracted value (21.5 against 38.5 ohm a pair on
the first block); the rest of it has no geometric account in the model. Both
cases are written and listed as misses (floorplan-extracted-body and
floorplan-extracted-shared).

Floorplan check
---------------

``make compare`` draws the first block (56 fingers in 4 rows, Rp 1p41) and the
same fingers in 2 rows with the layout script, extracts both with ``signoff
extract``, puts the drawn junctions back as ``punvar restore`` does, and runs
the rf deck at every locked corner with Rp at 2, 3 and 5 um (739, 969 and
1429 ohm at tt), and at the NQS corners with the acnqsmod = 1 copy of the
cards. The model's mean loss and loss variation must lie within half a guard
band of those runs, from the kit tables on the kit cards and from the
acnqsmod = 1 tables with the copy. The check keeps the first block whatever
the design is, so the guard bands keep one reference.

Run: ``make compare`` with the plan's bands (0.15 dB loss variation, 0.3 dB mean
loss), before the revision, at the nine corners that the specification then
locked. Largest differences, model minus restored:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Floorplan and Rp
     - Loss variation, dB (corner)
     - Mean loss, dB (corner)
   * - 4 rows, 2 um
     - +0.087 (ss_cold)
     - +0.072 (passive_low_cold)
   * - 4 rows, 3 um
     - +0.104 (ss_cold)
     - +0.067 (ss_hot)
   * - 4 rows, 5 um
     - +0.112 (ss_cold)
     - +0.064 (ss_hot)
   * - 2 rows, 2 um
     - +0.044 (ss_cold)
     - +0.035 (passive_low_cold)
   * - 2 rows, 3 um
     - +0.052 (ss_cold)
     - +0.029 (ss_hot)
   * - 2 rows, 5 um
     - +0.059 (ss_cold)
     - +0.026 (ss_hot)

With the plan's 0.15 dB band, 21 loss-variation figures of the 4-row floorplan
lay beyond half of it. The mean loss was within half of its band everywhere,
and the phase range within 0.40 deg. The model reads high in loss variation at
every point, and its trend with Rp follows the extraction. With the frozen
0.25 dB band the check passes. Two simplifications push the model up: the
first-order treatment of a body path of about 540 ohm a pair, and equal lumps
per pair in place of the extraction's distributed wiring.

Run: ``make compare`` with the frozen bands at the thirteen locked corners. On
the kit cards no figure of the 156 lies beyond half a band; the largest
differences are 0.403 deg in phase range, 0.113 dB in loss variation and
0.072 dB in mean loss. With the acnqsmod = 1 copy at the four NQS corners the
mean loss agrees within 0.041 dB, but the model reads the loss variation 0.18
to 0.28 dB low, so 24 of the 48 figures lie beyond half a band, every one a
loss variation. Without wiring the acnqsmod = 1 tables give the NQS figures of
the schematic netlist within 0.002 dB (a probe at the four NQS corners, not a
test), so the difference lies in the first-order wiring on a cell whose
channel the copy makes lossy. The NQS predictions are optimistic by about
0.2 dB of loss variation, and the pending row punvar:compare:nqs_predictions
holds the miss. The guard bands stay frozen.

Prediction against the block
----------------------------

``make compare`` also prints the tool's predictions for the design in
``design/phase_term.tcl`` against its restored netlist (``make restored``),
with ``signoff``'s own figures of the half-junction netlist beside them, and
its predictions without wiring against the schematic netlist at every locked
corner, which checks the tables and the junctions rescaled to the design's
count, and its NQS predictions against the restored netlist run with the
acnqsmod = 1 copy at the NQS corners. The goal is 0.3 deg and 0.02 dB without
wiring, 1 deg and 0.05 dB against the restored netlist, and 2 deg and 0.1 dB
for the NQS predictions; a difference beyond it is printed as a miss and does
not fail CI.

Run: ``make compare`` in ``.ci/run`` on the 56-finger single_n design,
thirteen corners. Without wiring the predictions lie within 0.041 deg and
0.001 dB of the schematic netlist at every corner. The schematic netlist
itself misses the loss-variation row at passive_low_cold (1.060 dB), because
Rp is balanced against the wiring that it lacks; the restored block gives
0.116 dB there. With wiring the predictions read the phase range 0.77 to
1.38 deg above the restored netlist, 20 of 39 figures miss the goal, and the
largest differences, predicted minus restored, are +1.38 deg in phase range
(sf_cold), +0.117 dB in loss variation (passive_low_cold) and -0.068 dB in
mean loss (passive_high_hot). At sf_hot, the corner of the least phase
range, the tool predicts 48.24 deg, the restored netlist gives 47.47 deg and
``signoff`` 49.65 deg. The wiring model, whose capacitance estimate of the
singles reads low against the extraction, is the cause, because the
predictions without it agree. The NQS predictions read the phase range 1.35
to 1.43 deg high, the mean loss within 0.005 dB and the loss variation 0.20
to 0.32 dB high, four misses of the goal.

``punvar size`` also predicts the rp_quarter fault, the block with four
parallel copies of its Rp, at 3.97 dB of loss variation at worst and 3.02 dB
at tt. ``signoff run`` catches the fault at 3.00 dB (passive_low_cold, in
``.ci/run``). On the 48-finger pair_n block the prediction was 4.96 dB
against 4.02 dB, and two probes of that patched block, not tests, placed the
difference: the schematic netlist with four copies and no wiring gave the
prediction's 4.51 dB at tt, while the extracted netlist with its junctions
restored gave 2.95 dB at tt, so the first-order wiring took off 0.8 dB where
the extraction took off 1.6 dB. A quarter of Rp lies far below the Rp
values of the floorplan check, and the prediction of the faulted figure is
therefore good to about 1 dB only.

Trade table and winner
----------------------

The tables below are written by ``punvar size`` into
``build/size/sizing_tables.rst`` and copied by ``make size``. With sf_hot
among the corners, no gate length of 1.25 um or less meets the guarded phase
row, and of 1.5 um only W = 7 um does. No pair_p geometry meets it with the
pair_n floorplan that stands in for its own. Those rows give the count with the
best worst-corner phase range, marked FAILS. The NQS columns come from the
acnqsmod = 1 tables at the NQS corners. Every candidate that meets the kit rows
predicts 3.74 to 3.98 dB of NQS loss variation at its worst NQS corner, while the gates of 0.75 um and
below, with 0.4 to 1.6 dB, reach only 25 to 37 deg at their worst corner. At
L = 2 um the widths of 2, 3 and 5 um tie at 960 um2 of gate a side, and their
bounding boxes of 3070, 2741 and 2634 um2 decide.

.. include:: sizing_tables.rst

Benchmark
---------

``make benchmark`` runs one bisection twice for pair_n with W = 5 um, L = 2 um
at ff_hot, Rp 1000 ohm and no wiring: on the cell tables, and with an ngspice
run of the N-cell deck at every count it asks. It prints both wall times, their
ratio and both answers, and it fails if they differ by more than 1 deg. In one run of
``make benchmark`` the bisection on the tables took 9 ms and the one on ngspice
5.4 s (5 runs), a ratio of about 600 that varies with the host's load. Both
found 40 fingers, at 49.426 and 49.430 deg. ``punvar size`` prints its own wall
time. It runs no simulation: the lumped schematic runs of each form's
candidate are a step of their own, ``punvar forms`` (Device forms,
Comparison), which ``make`` runs after the search. Run on the same host
pinned to two processors with ``--workers 2`` and the fits of a fresh
``punvar characterise``, ``punvar size`` took 81.5 s with those runs inside it
(39.3 s of searches) and 41.6 s without them (40.0 s of searches), and
``punvar forms`` took 41.3 s. In the make step of ``.ci/run`` on 2 cores (a
clean clone of the commit that split them) ``punvar size`` took 39.5 s, 37.9 s
of it searches, and ``punvar forms`` 43.2 s. Before the split, ``.ci/run`` on
2 cores had taken 45.4 to 71.7 s for the 384 searches and 92.9 to 130.8 s for
the whole command, so the host's load moves these figures by a third. CI prints both
figures of ``punvar size`` and the wall time of ``punvar forms``.
