NQS study
=========

The kit's thick-oxide cards are quasi-static. With acnqsmod = 1, or with
each finger cut into series sections on the kit card, the channel of an
inversion-mode varactor shows the loss that it has at 2.44 GHz, and every
block that meets the kit rows shows several dB of loss variation: the
signed-off single_n block gives 5.25 dB at ss_cold on its restored netlist
(``make restored``), and no candidate of the trade table that meets the kit
rows predicts under 3.74 dB (pair_n, W 2 um, L 2 um, 120 fingers a side,
Sizing, Trade table). The study looks for a design whose kit figures meet
every binding row with its guard band at every locked corner and whose NQS
figures meet the project's NQS rows, a loss variation of at most 1.0 dB and
a mean loss of at most 3.0 dB at tt, ss_cold, ff_hot and sf_hot, both with
acnqsmod = 1 and with the sectioned channel.

Method
------

Each attempt is a geometry of the search of ``punvar size`` (form, gate
length, finger width and, for a single, bypass ratio), listed in
``design/nqs_attempts.tcl``. ``punvar study`` (``make study``) searches it as
``punvar size`` does, which gives its least block, or where no count meets
the kit rows the count with the best worst-corner phase range, with its Rp
drawn as the narrowest res_high_po that reaches it. It then

- predicts the kit figures at the thirteen locked corners and the
  acnqsmod = 1 figures at the four NQS corners from the fit tables with the
  floorplan model;
- writes the design as an xschem schematic, netlists it, gives every finger
  its share of the floorplan model's wiring and puts the model's wiring
  capacitance between the nets (the lumped schematic of Device forms,
  Comparison), and runs the rf deck on it on the kit cards at every locked
  corner and with the acnqsmod = 1 copy of the cards at the NQS corners;
- cuts every finger of that netlist into as many series sections as keep
  each at the kit's shortest gate length of 0.5 um or longer, at most four,
  and runs the rf deck on the kit cards at the NQS corners. The first section
  keeps the drain's junction and the last the source's, and the nodes inside
  the channel have none. A finger of L = 0.5 um or 0.75 um can't be cut, so
  its attempt has no sectioned figures; the table says so. The test
  sectioned-against-sections holds one cut finger against the deck of
  ``punvar sections`` at 0.9 and 3.3 V.
- takes as the best attempt the one that meets the most rows, and of those
  the one with the largest worst-corner kit phase range, and draws it with
  the layout script, extracts it with ``signoff extract``, restores its
  drawn junctions and runs the same three sets on the restored netlist.

Every table gives the phase span over the mid half of the control range
(0.825 to 2.475 V) and the summary gives how far the worst kit phase range
lies below the stretch row of 80 deg. The figures below are those of the
tables that follow, made by ``make study`` at the corners each table names;
``.ci/run`` runs it again and prints the summary table. The extraction's
node order can vary between machines, so a restored figure may differ in
its last digit between runs.

Attempt 1: a single at the shortest gate length (short_single)
--------------------------------------------------------------

Hypothesis: at L = 0.5 um the channel follows at 2.44 GHz, so the NQS loss
variation stays under 1 dB, and a single carries half a pair's junction at
``rf``, so it keeps more of the capacitance ratio for the phase range.

Circuit and sizes: single_n, one thick-oxide nFET from ``rf`` to ``tune``
with a cap_mim_m3_2 bypass from ``tune`` to ``gnd``; W 5 um, L 0.5 um, 168
fingers, bypass 4.5 times the oxide capacitance (MIM 33.43 by 83.63 um), Rp
a 1p41 res_high_po of 1.53 um, 4497 um2.

Result: the NQS rows hold with margin (loss variation at most 0.465 dB at
sf_hot with acnqsmod = 1, mean loss at most 1.329 dB at ss_cold), and the
kit's loss rows hold, but the kit phase range is 29.21 deg at sf_hot against
the guarded 48 deg (45 deg limit); the stretch row is 50.8 deg away. The
lumped schematic agrees with the prediction within 0.1 deg.

Reason it fails: every inversion-mode finger on the one control pin starts
at Vgs = 0, where the hot corners already hold weak-inversion charge, and a
short channel holds more of it, so its capacitance ratio at sf_hot and
ff_hot is too small for 45 deg. More fingers do not help: the phase range
peaks at the count the search found.

Attempt 2: pFETs with the gate at rf (gate_at_rf)
-------------------------------------------------

Hypothesis: pair_p puts only gate oxide at ``rf`` (no junction there), and
its holes' channel in the n-well on ``tune`` may carry less of the NQS loss
at a short gate.

Circuit and sizes: pair_p, two thick-oxide pFETs in anti-series in one
n-well, gates at ``rf`` and ``gnd``, sources, drains and well on ``tune``;
W 5 um, L 0.5 um, 380 fingers a side, Rp a 1p41 res_high_po of 0.64 um,
5493 um2.

Result: the kit phase range is 28.21 deg at ff_hot; with acnqsmod = 1 the
loss variation is 0.916 to 1.022 dB (1.022 dB at sf_hot, just past the row)
and the mean loss at most 1.997 dB. Its phase is spread over the control
range more evenly than the nFET attempts (10.4 to 31.7 deg of span over
the mid half, against 0.9 to 2.5 deg for attempt 1), so it would serve the linearity row best.

Reason it fails: the pFET's capacitance ratio over the 0 to 3.3 V control
range is smaller than the nFET's, least at ff_hot, where its threshold
magnitude is lowest. At their best the search's pFET candidates stay
4.9 deg (pair_p) and 6.9 deg (single_p) under the guarded
line (Device forms, Comparison). The body probe of the drawn pair_p test
design shows, besides, that its n-well's resistance is not what sets its
loss (Device forms, The drawn test designs).

Attempt 3: the shortest gate that nears the kit line (nearest_single)
---------------------------------------------------------------------

Hypothesis: between the long gates that the kit rows need and the short
ones that the NQS rows need, a single at L = 1 um with wide fingers may
reach the phase line while its channel is short enough for a small NQS
loss.

Circuit and sizes: single_n as in attempt 1; W 7 um, L 1 um, 72 fingers,
bypass 4.5 times the oxide capacitance (MIM 23.47 by 142.78 um), Rp a 1p41
res_high_po of 1.14 um, 5934 um2.

Result: on the lumped schematic the kit phase range is 46.27 deg at sf_hot,
over the 45 deg limit and 1.7 deg under its guarded line, but the NQS loss
variation is 2.965 to 3.406 dB with acnqsmod = 1 and 2.053 to 2.676 dB with
two sections a finger. It is the best attempt and was drawn: its restored
netlist gives 44.62 deg at sf_hot, under the limit, a kit loss variation of
0.541 dB at passive_high_hot against at most 0.171 dB on the lumped
schematic (its
142.78 um MIM and the long plate return add wiring that the floorplan model
does not carry), 3.412 dB with acnqsmod = 1 at ss_cold and 2.986 dB with
the sections at tt.

Reason it fails: at L = 1 um the channel is already long against the
signal period, so the NQS loss variation is three times the row, while the
kit range at sf_hot is still short of the guarded line.

Analysis
--------

The three attempts bracket the trade that the forms tables show at every
gate length (Device forms, Comparison). For single_n the least block or the
best count of each gate length gives, as worst kit phase range against
worst acnqsmod = 1 loss variation: 29.2 deg and 0.47 dB at L = 0.5 um,
40.5 deg and 1.70 dB at 0.75 um, 46.3 deg and 3.49 dB at 1 um, 48.1 deg and
4.84 dB at 1.25 um, and 48.5 deg and 6.51 dB at 2 um; pair_n goes from
26.5 deg and 0.44 dB at 0.5 um to 49.0 deg and 3.83 dB at 2 um. The NQS loss
variation falls under 1 dB only below about 0.6 um, where the kit range at
the hot corners is under 35 deg, and the range reaches 48 deg only from
about 1.25 um, where the NQS loss variation is over 3.5 dB. The sectioned
channel gives less loss variation than acnqsmod = 1 on attempt 3: 0.3 to
1.3 dB less on its lumped schematic and 0.2 to 0.6 dB less on its restored
netlist, which leaves 2.1 to 3.0 dB, 1 to 2 dB over the row.

Not attempted, and why:

- The pFET in accumulation (gate on ``tune``, source, drain and well on
  ``rf`` and ``gnd``) is a new form that the search, the characterisation
  and the layout script would all need, and its electrons reach the taps
  through the accumulation layer and the n-well, which the kit card does
  not carry. The review probes recorded in punvar architecture (NQS study
  and Varactor models), not run here, give it a capacitance ratio of 2.08
  at tt and 2.42 at ff_hot, and a pFET pair so wired at most 31 deg at
  ss_cold, far under 45 deg, so it was not built.
- Parallel groups of different gate lengths: by reasoning, not by a run,
  their NQS loss comes from the long group in proportion to its share of
  the capacitance swing and their hot-corner range is held down by the
  short group in proportion to its share, so a mix lies between the two
  ends of the trade above. It was not built as a form.
- A second control pin (the control's complement, or a bias of the source
  and drain) would let an inversion-mode finger start from Vgs = -1 V, where
  the review probe recorded in punvar architecture (NQS study), not run
  here, gives a short finger a ratio of 3.85 at tt and 3.75 at sf_hot. The specification names one control pin, so it stays an analysis
  for the customer and was not simulated here.

Conclusion: with the forms that the search has and one control pin, the
three recorded attempts and the trade at every gate length show the NQS
rows out of reach for any design that meets the kit rows. The best figure
reached by a design that meets every kit row is the predicted 3.74 dB of
acnqsmod = 1 loss variation of pair_n at W 2 um, L 2 um, 120 fingers a
side; the signed-off single_n block gives 5.25 dB on its restored netlist.
The pending rows punvar:silicon:nqs_loss_variation and
punvar:compare:nqs_predictions stay printed with these figures.

.. include:: nqs_study_tables.rst
