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
width, the search runs at bypass ratios of 1, 1.5, 2, 3 and 4.5 times the
fingers' oxide capacitance (2.977 fF/um2), and the least passing block of
those is the row of that geometry. A larger bypass keeps more of the ratio,
because the bypass is in series with the varactor, and costs MIM area. For
a given ratio the MIM width is that of the plate and its length, on the
0.01 um grid, the least that holds the bypass at tt.

The MIM enters the evaluation of Eq. (5) through its admittance at every
corner. The characterisation measures cap_mim_m3_2 squares of 4, 12 and
36 um and a 10 by 30 um rectangle at every locked corner
(``data/fits/sky130_fd_pr__cap_mim_m3_2.tcl``). The kit's card is an area
term on widened sides, so the three squares give c = a w l + b (w + l) + c0
for any rectangle, and the rectangle checks it. The cap corners move it by
+16.7 % (high) and -15.0 % (low) on a 4 um square. The card has no series
resistance. The single's cell was characterised with its own bypass of
4.5 times the finger's oxide capacitance. Another bypass moves the cell's
kit impedance by the difference that it makes to the quasi-static network
of the finger's values, so the kit tables serve every ratio.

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
on the ring. In single_p the diffusion and well are ``tune`` and reach the
plate from the buses, while ``rf`` enters through the same gate path and
then along a metal1 and metal2 line over each bar to the rf strap.

The wiring capacitance of a single is taken from the pair model of the same
strips. In single_n the rf terms of both strips count (twice the pair's rf
terms toward gnd and tune); in single_p the same terms fall toward ``tune``.
The plate adds its overlap of the rf buses (single_n) or of the rf lines
over the bars (single_p) at 20.33 aF/um2, of the gnd strap at 84.03 aF/um2
and of the substrate elsewhere at 8.42 aF/um2, from the extract section of
the kit's Magic technology file.

These floorplan and capacitance models of the singles, and of pair_p, which
is predicted on the pair_n floorplan, are estimates. The layout script draws
pair_n and single_n. ``make compare`` draws the single_n test design
(tests/cases/forms, W 5 um, L 2 um, 44 fingers, MIM 25.44 by 38.26 um,
1887 um2), passes it through ``signoff``'s drc and lvs, extracts and
restores it, and holds the model against it at every corner and three Rp
values with the half-band test of the pair floorplans. On the run of
``make compare`` recorded in tests/cases/forms/single_n_extracted.tcl the
extraction gives 31.5 fF from rf to gnd, 56.4 fF from rf to tune and
103.7 fF from tune to gnd, where the model gives 22.5, 44.3 and 45.5 fF,
and the model's kit loss variation is up to 0.16 dB and its phase range up
to 2.0 deg off the restored netlist (make compare, floorplan check of
form_single_n). Its acnqsmod = 1 loss variation reads up to 0.98 dB high.
No single_p or pair_p floorplan has been drawn. The bypass return from the
top plate to the gnd strap, the pFET diffusion's contact and sheet
resistance (585 ohm a cut and 191 ohm/sq against 185 and 114 for the nFET)
and the n-well's resistance to its taps are not in the models.

Comparison
----------

The tables below come from ``punvar size`` (``make size``) on the kit and
acnqsmod = 1 fits at the thirteen locked corners. Only the pair_n and
single_n forms reach the phase range row with its guard band. The pFET
forms, whose gate faces ``rf`` and whose threshold moves most at ff_hot,
stay 1.3 to 7.8 deg short at their best. single_n has the least block
(1579 um2 at W 5 um, L 2 um, 52 fingers and a bypass of once the oxide
capacitance), because for the same effective capacitance it carries half
the drawn junction at ``rf`` and about half the pair's gate area, and its
bypass costs less MIM area than a pair's second device costs array. Its
predicted NQS loss variation is 6.0 to 6.5 dB against 3.6 to 3.8 dB for
pair_n, so it widens the gap to the NQS rows.

The design file holds this winner with its trimmed Rp (a 5p73 res_high_po of
7.61 um), 1778 um2, and the layout script draws it. On ``signoff run`` in
CI its worst phase range is 48.67 deg at sf_hot, and on the restored
netlist 46.66 deg (make restored, every locked corner). With the
acnqsmod = 1 cards the restored netlist gives 4.62 to 5.09 dB of loss
variation and 2.61 to 2.83 dB of mean loss at the NQS corners, so it meets
the NQS mean-loss row, which the pair_n block missed, and misses the
loss-variation row by more.

The lumped schematic of each form's candidate (the smallest passing one, or
the best failing one of a form that none passes) is the second simulation
of the predictions. Each finger reaches its nets through its share of the
floorplan model's wiring resistance and the model's wiring capacitance sits
between the nets, so the run holds the kit tables, the bypass correction and
the first-order wiring, but not the floorplan model itself, against ngspice.
Every kit-card figure came within 1.51 deg of phase range, 0.09 dB of loss
variation and 0.07 dB of mean loss of its prediction. Under acnqsmod = 1 the
single_n prediction reads up to 1.36 dB of loss variation above the run,
because the first order overstates the wiring loss
on a cell whose channel the NQS card makes lossy. The test forms-schematic-*
of tests/forms.test runs each form's test design (tests/cases/forms) through
the schematic writer, xschem and the rf deck at tt, against the prediction
without wiring.

.. include:: forms_tables.rst
