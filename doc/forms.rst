Device forms
============

``punvar size`` compares four forms of the varactor network between ``rf``
and ``gnd``. The pairs are the integrated Type 2 circuit of Design of Compact
Broadband Phase Shifter with Constant Loss Variation (Section 2) and the
singles its Type 1, each shunted by Rp.

.. list-table::
   :header-rows: 1

   * - Form
     - Circuit
   * - pair_n
     - two thick-oxide nFETs in anti-series, source and drain of one at
       ``rf``, of the other at ``gnd``, both gates on ``tune``, bodies on
       ``gnd``
   * - pair_p
     - two thick-oxide pFETs in one n-well, gates at ``rf`` and ``gnd``,
       source, drain and well on ``tune``
   * - single_n
     - one nFET from ``rf`` (source and drain) to ``tune`` (gate), with
       ``tune`` held at RF ground by a MIM bypass to ``gnd``
   * - single_p
     - one pFET, gate at ``rf``, source, drain and well on ``tune``, with the
       same bypass

The bias resistor feeds ``tune`` from ``ctl`` in every form.

Bypass
------

A single needs the far terminal of its varactor at RF ground while its DC
follows ``ctl``. The bypass is ``sky130_fd_pr__cap_mim_m3_2``, whose bottom
plate is metal4, because the array's straps use metal3 where the bottom plate
of cap_mim_m3_1 would lie. It is stacked over the array: the metal4 plate is
``tune`` and spans from 0.6 um right of the tune strap to 1 um short of the
rf strap, so it never covers the rf strap's metal3, and the capm2 top plate
is ``gnd`` through metal5, which reaches over to a metal4 pad on the gnd
strap. The capm2 lies 0.14 um inside the plate (cap2m.3) and starts 0.1 um
left of the array, right of the via3 column that joins the bars to the
plate, because no via3 may lie under it (cap2m.8). A MIM taller than the
array raises the bias resistor and the guard ring, and the bounding box
counts it.

The bypass is searched with the count. For each single, gate length and
width, the search runs at bypass ratios of 0.5, 0.75, 1, 1.5, 2, 3 and 4.5
times the fingers' oxide capacitance (2.977 fF/um2), and the least passing
block of those is the row of that geometry. A larger bypass keeps more of
the ratio, because the bypass is in series with the varactor, and costs MIM
area. While the least block of the whole search sits at the least ratio
searched, both singles are searched again at two thirds of that ratio, down
to 0.1. For a given ratio the MIM width is that of the plate and its length,
on the 0.01 um grid, the least that holds the bypass at tt.

The MIM enters the evaluation of Eq. (5) through its admittance at every
corner. The characterisation measures cap_mim_m3_2 squares of 4, 12 and
36 um and a 10 by 30 um rectangle at every locked corner
(``data/fits/sky130_fd_pr__cap_mim_m3_2.tcl``). The kit's card is an area
term on widened sides, so the three squares give c = a w l + b (w + l) + c0
for any rectangle, and the rectangle checks it. The cap corners move it by
+16.7 % (high) and -15.0 % (low) on a 4 um square. The card has no series
resistance. The single's cell is characterised as a two-port from ``rf``
and ``tune`` to ``gnd`` without bypass and bias resistor (Cell
characterisation, Unit cells), so each candidate's bypass and bias share
close it exactly, at every ratio. A cell characterised with one bypass and
moved to another through the quasi-static network of its finger values read
the 52-finger single_n block's phase range 1.1 to 1.6 deg high against its
schematic netlist.

Floorplans
----------

A single's array is the pair array with every strip on its one device: two
strips face each gate bar, so the four strips of a candidate lie in two
rows, and a count goes in steps of four. In single_n the buses all carry
``rf``. Each finger's gate current runs through half its poly to the bar,
through the poly contacts and mcon cuts along the bar into a band of
metal1, metal2 and metal3 over it, 0.12 um wider than the bar on each side,
and along the band to a via3 column at the bar's left end under the plate.
A p-tap 0.5 um tall lies under each rf bus, because the array has no gnd
bus and LU.2 asks for a tap within 15 um of every n-diffusion; its locali
runs under the bus and the rf strap to the guard ring. The gnd strap starts
on the ring.

The pFET forms lie in one n-well on ``tune``, 0.6 um past the array's sides
and its outer buses. All their buses carry ``tune``, and an n-tap lies under
every bus. Each bar has a band of metal1 and metal2 over it, 0.12 um wider
than the bar on each side, which takes the gates to their strap: in
single_p every bar is ``rf`` and its band runs right to the rf strap; in
pair_p the bar rows alternate from the bottom between side A (``rf``, to the
right) and side B (``gnd``, to the left, under the tune strap), each bar row
holding both strips of its side, so pair_p's rows must be even. The tune
buses meet a tune strap of metal3, 0.5 um wide, on the left, which runs up
to the bias resistor; in single_p they also meet the bypass plate through a
via3 column at their left end, right of the tune strap and left of the MIM.
The rf strap runs from Rp to the pin, and the gnd strap starts on the ring.
The outer buses of pair_p hold one strip each, of side A at the bottom and
side B at the top, so that strip's current climbs the tune strap.

The wiring capacitance of a single is taken from the pair model of the same
strips. In single_n the rf terms of both strips count (twice the pair's rf
terms toward gnd and tune); in single_p the bars' terms toward the strips
and the substrate all face ``tune``, because the strips and the well under
them are ``tune``. pair_p takes the pair_n model of its array and splits the
bars' terms evenly between ``rf`` and ``gnd``. The pFET forms add the
n-well's area toward the substrate at 120 aF/um2 and the rf and tune straps'
area and perimeter, from the extract section of the kit's Magic technology
file. The plate adds its overlap of the rf buses (single_n) or of the rf lines
over the bars (single_p) at 20.33 aF/um2, of the gnd strap at 84.03 aF/um2
and of the substrate elsewhere at 8.42 aF/um2, from the extract section of
the kit's Magic technology file.

The pFET forms' wiring follows the drawn path: the bands along the bars
(fed evenly, a third of their resistance) and on to the strap's tower, the
strap up to the pin, the bar contacts, and for pair_p each side's source and
drain regions with the pFET diffusion's contact and sheet values (585 ohm a
cut and 191 ohm/sq, against 185 and 114 for the nFET) and the climb of one
strip's current up the tune strap; single_p's tune current runs on its buses
to the via3 column. single_p's bodies reach ``tune`` through the n-well: a
finger's gate-to-body current, spread over its channel, crosses the well
under its pitch to the n-tap under the nearer bus, at the kit's 950 ohm/sq
for the n-well, which gives 878 ohm a finger at W 5 um and L 2 um. These
models of the singles and of pair_p are estimates. The bypass return from
the top plate to the gnd strap is not in them.

The drawn test designs
----------------------

The layout script draws all four forms. ``make compare`` draws each form's
test design (tests/cases/forms, W 5 um and L 2 um, Rp a 1p41 res_high_po of
1.32 um), passes it through ``signoff``'s drc and lvs (``signoff run
--only drc,lvs`` on its GDS and schematic netlist; both pass on every form),
extracts it with ``signoff extract``, restores the drawn junctions, runs the
rf deck on the restored netlist at every locked corner and at the four NQS
corners, and holds the floorplan model against it at three Rp values with
the half-band test of the pair floorplans. The figures below are those that
``make compare`` printed in ``.ci/run`` (every locked corner, and tt,
ss_cold, ff_hot and sf_hot with acnqsmod = 1). The extraction's node order
can vary between machines, so the restored figures may move in their last
digit and the counts of figures near the half band by a few between runs
(pair_p gave 33 and 39 of 78 in two runs of the same code).

========= ========== ========= ==================== ==================== ==================== ==================== ============
form      fingers    area um2  kit phase deg        kit lv dB            NQS lv dB            NQS mean dB          misses
========= ========== ========= ==================== ==================== ==================== ==================== ============
pair_n    48 a side  2634      48.72 sf_hot         0.167 fs_cold        4.173 ss_cold        2.884 sf_hot         0/78, 12/24
pair_p    48 a side  2634      30.65 passive_high   0.427 passive_high   3.253 sf_hot         3.184 ff_hot         39/78, 0/24
single_n  44         1887      48.17 sf_hot         0.225 passive_high   5.205 ss_cold        2.796 sf_hot         36/78, 12/24
single_p  44         1887      28.65 ff_hot         1.513 sf_cold        2.444 sf_hot         2.986 sf_hot         76/78, 24/24
========= ========== ========= ==================== ==================== ==================== ==================== ============

The kit columns are the worst of the thirteen corners of the restored
netlist at the design's own Rp (passive_high is passive_high_hot), the NQS
ones the worst of tt, ss_cold, ff_hot and sf_hot with the acnqsmod = 1 copy;
the last column counts the figures of the floorplan check beyond half a
guard band (0.125 dB of loss variation, 0.15 dB of mean loss) on the kit
cards and with acnqsmod = 1. The pFET test designs do not meet the rows;
they exist to hold the generator and the models, as no pFET candidate of
the search meets the phase range row.

The extracted wiring capacitance, in fF from rf to gnd, rf to tune and tune
to gnd, against the model (tests floorplan-single-extracted and
floorplan-pfet-extracted, listed misses; the values are recorded in
tests/cases/forms):

- pair_n: 20.5, 45.7, 81.6 against 20.2, 45.6, 81.3;
- pair_p: 13.9, 68.4, 208.3 against 8.8, 63.4, 257.4;
- single_n: 31.5, 56.4, 103.7 against 22.5, 44.3, 45.5;
- single_p: 11.9, 71.9, 156.8 against 6.7, 59.0, 103.5.

pair_n, the form the models were built on, is within half a band at every
kit figure. pair_p reads its loss variation 0.13 dB low at every corner and
Rp, just past the half band, and its mean loss within it. single_n's kit
loss variation is up to 0.16 dB and its phase range up to 2.0 deg off, and
its NQS loss variation up to 0.98 dB high. single_p's body path through the
n-well is what sets its loss. The body probe of ``make compare`` runs each
pFET test design's restored netlist at Rp 3 um at tt and sf_cold as
extracted and with every finger's body tied to its drain: single_p's loss
variation falls from 1.006 to 0.240 dB at tt and from 1.465 to 0.243 dB at
sf_cold, while pair_p's moves only from 0.508 to 0.465 dB and from 0.511 to
0.472 dB. So single_p carries the well's resistance and pair_p does not;
why pair_p's extraction barely sees its well is not worked out. With the
well, single_p's model reads its loss variation up to 0.64 dB low against
the extraction. A reduction of the extracted resistor network to the
bodies' effective resistance, made while building this and not committed as
a check, gave about 3100 ohm a finger, where the estimate takes 878 ohm.

Comparison
----------

The tables below come from the search of ``punvar size`` on the kit and
acnqsmod = 1 fits at the thirteen locked corners and from the lumped
schematic runs of ``punvar forms``, which reads the search's results;
``make size`` copies them. Only the pair_n and
single_n forms reach the phase range row with its guard band (48.0 deg).
The pFET forms, whose gate faces ``rf`` and whose threshold moves most at
ff_hot, stay 4.9 deg (pair_p, 43.14 deg) and 6.9 deg (single_p, 41.06 deg)
short at their best, with the drawn wiring and single_p's well in the
model. single_n has the least block
(1657 um2 at W 5 um, L 2 um, 56 fingers and a bypass of once the oxide
capacitance), because for the same effective capacitance it carries half
the drawn junction at ``rf`` and about half the pair's gate area, and its
bypass costs less MIM area than a pair's second device costs array. No
geometry of either single has its least block at the bypass ratios of 0.5
or 0.75. A smaller bypass in series with the varactor gives away phase
range: at W 5 um and L 2 um the peak worst-corner phase range of single_n is
43.89 deg at 0.5 and 47.06 deg at 0.75, under the guarded 48 deg, against
48.27 deg with 56 fingers at 1 (a probe of ``punvar::size::search`` on the
kit fits). Its
predicted NQS loss variation is 5.1 to 5.5 dB against 3.5 to 3.7 dB for
pair_n, so it widens the gap to the NQS rows.

The design file holds this winner with its trimmed Rp (a 2p85 res_high_po of
3.33 um), 1727 um2, and the layout script draws it. On ``signoff run`` its
worst phase range is 49.65 deg at sf_hot, and on the restored netlist
47.47 deg (make restored, every locked corner). With the acnqsmod = 1 cards
the restored netlist gives 4.80 to 5.25 dB of loss variation and 2.58 to
2.81 dB of mean loss at the NQS corners, so it meets the NQS mean-loss row
and misses the loss-variation row. The 52-finger block that it replaces
gave 48.67 deg in signoff and 46.66 deg restored; its prediction, with the
single's cell moved from its characterised bypass through a quasi-static
network, had read it about 1.1 to 1.6 deg high.

The lumped schematic of each form's candidate (the smallest passing one, or
the best failing one of a form that none passes) is the second simulation
of the predictions. Each finger reaches its nets through its share of the
floorplan model's wiring resistance and the model's wiring capacitance sits
between the nets, so the run holds the kit tables, the bypass and
the first-order wiring, but not the floorplan model itself, against ngspice.
Every kit-card figure of pair_n, pair_p and single_n came within 0.52 deg of
phase range, 0.09 dB of loss variation and 0.08 dB of mean loss of its
prediction (single_n within 0.08 deg, where the quasi-static bypass
correction had read it 1.3 to 1.5 deg high). single_p's prediction reads its loss variation 0.13 to 0.30 dB
above the run (test forms-lumped-single_p, a listed miss): the first order
adds the well's 878 ohm a finger as the resistance times the squared
current ratio, which is not small against the gate-to-body reactance. Under acnqsmod = 1 the
single_n prediction reads up to 0.18 dB of loss variation above the run
(1.36 dB before the two-port), because the first order overstates the
wiring loss on a cell whose channel the NQS card makes lossy. The test forms-schematic-*
of tests/forms.test runs each form's test design (tests/cases/forms) through
the schematic writer, xschem and the rf deck at tt, against the prediction
without wiring.

.. include:: forms_tables.rst

Large-signal limit
------------------

The column below is the large-signal study (Large-signal study) run on
the lumped schematic of each form's candidate at the 13 locked corners
(``make largesignal-forms``, kit cards): the least largest available power
at which the candidate holds every binding row, the corners that set it,
what the first of them (by name) misses 1 dB higher, and the power at tt.
The crossing grid is not run for the forms. pair_n holds to -5 dBm and
single_n to -7 dBm, both set by the phase range at sf_hot; the drawn
single_n block's restored netlist gives -8 dBm there (Large-signal study,
Largest input power), the lumped schematic's wiring being first-order.
pair_p misses the phase range row at -20 dBm at the four hot corners, as it
does small-signal, and at the other nine corners a point did not settle
within 394 periods at -20 dBm, so no power is found for it. single_p is not
decided: at tt and -40 dBm its points at 0.9 and 1.2 V did not settle
within 394 periods, which fails the study's comparison with the rf deck,
so its bisection has no figures; the pending row punvar:form_comparison
keeps both open. Many of the nFET candidates' cold and tt powers are set
by settling rather than by a row (single_n at tt: -1 dBm, a point unsettled
at 0 dBm), as on the block.

.. include:: forms_large_tables.rst
