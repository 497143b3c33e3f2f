Cell characterisation
=====================

``punvar characterise`` turns ngspice small-signal runs on the kit's thick-oxide
cards into fit tables, one per form and one per device, committed in
``data/fits/``. The sizing evaluates every candidate from these tables, so a
termination of N cells is taken as the cell admittance times N, with no further
simulation.

Unit cells
----------

A unit cell is one finger of each device of a form, with its body ties.
Every finger is one ``sky130_fd_pr__nfet_g5v0d10v5`` or
``sky130_fd_pr__pfet_g5v0d10v5`` instance with nf = 1. A pair's cell, with its
share of the bias resistor, is seen from ``rf`` as a one-port, because the
rf-side finger sends its gate charge to ``gnd`` in depletion and to ``rf`` in
inversion, which two per-device fits in series cannot describe.

A single's finger lies between ``rf``, ``tune`` and ``gnd``, and its bypass
between ``tune`` and ``gnd``, so a one-port measured with one bypass does not
carry over to another. A single's cell is therefore characterised without its
bypass and bias resistor, as a two-port from ``rf`` (port 1) and ``tune``
(port 2) to ``gnd``, and its admittance from ``rf`` is

    Y = y11 - y12 y21 / (y22 + 1/Rshare + Ybypass)

for the bypass and bias share of each cell, which holds exactly for any bypass
and any number of cells in parallel. The kit cards are not reciprocal at this
bias (y12 and y21 differ by about 1 %), so all four parameters are kept.

.. list-table::
   :header-rows: 1
   :widths: 10 30 30 30

   * - Form
     - Fingers (drain and source, gate, body)
     - Characterised as
     - Device
   * - pair_n
     - rf, tune, gnd and gnd, tune, gnd
     - one-port from rf, with the bias share
     - nfet_g5v0d10v5
   * - single_n
     - rf, tune, gnd
     - two-port from rf and tune
     - nfet_g5v0d10v5
   * - pair_p
     - tune, rf, tune and tune, gnd, tune
     - one-port from rf, with the bias share
     - pfet_g5v0d10v5
   * - single_p
     - tune, rf, tune
     - two-port from rf and tune
     - pfet_g5v0d10v5

The junction area and perimeter of each finger come from
``punvar::geometry::junctions``, the computation that the schematic uses, for the
array of the first block (56 fingers a side in 4 rows, so 14 fingers to a
diffusion strip). In the p forms the drain, source and well share ``tune``, so
their junctions carry no signal. The n-well to substrate junction of the p forms
has no card in the kit's combined library and is left out.

The bias resistor of a block serves all its cells, and ngspice ignores a
multiplier on the kit's resistor subcircuit, so a cell cannot carry a fraction
of a kit resistor. Each pair's cell therefore holds a plain resistor from
``ctl`` to ``tune`` whose value is set, at every temperature of the run, to 56
times the resistance of the first block's bias resistor (``res_xhigh_po_0p69``,
L = 10 um) as the same run measures it. The fit records that share per corner
for every form, and the prediction closes a single's two-port with it. A block
of N cells then needs a bias resistor of 56/N times that one. The share of that
resistor's capacitance to substrate, below 0.02 fF a cell, is left out.

A single's two-port is measured with two copies of the cell in the same run:
one driven at ``rf`` with ``tune`` held at ac ground by a source in series with
the control, one driven at ``tune`` with ``rf`` held at ac ground. The currents
of the four sources give y11, y21, y12 and y22.

The report and the direct check below take a single's one-port with a
reference bypass of 4.5 times the oxide capacitance of its finger
(``sky130_fd_pr__cap_mim_m3_2``, square), with the thick oxide at
2.977 fF/um2 (11.6 nm, toxe of the cards) and the MIM at 2 fF/um2, and at least
2 um a side. For W = 5 um and L = 2 um the side is 8.19 um. The sizing closes
the two-port with each candidate's own bypass.

Runs
----

Every Vctl point from 0 to 3.3 V in steps of 0.05 V is an operating point
followed by an ac point at 2.44 GHz. One run serves one device and one model
section of the kit (tt, ss, ff, sf, fs, and tt with high or low passives), with the 24
geometries (W of 2, 3, 5 and 7 um, L of 0.5, 0.75, 1, 1.25, 1.5 and 2 um) of
both forms instanced and the temperatures of the section's corners looped
inside it. Each run records, for every cell and point, the admittance at
``rf`` of a pair and the y parameters of a single, and for the first finger of each pair the gate-to-channel (cgc) and
body-to-channel (cbc) capacitances, cgb, the junction capacitance (cj) and gds
at Vds = 0. The printed BSIM4 capacitances leave the overlaps out, so a probe
finger of each geometry, biased as in its pair, has its gate driven in the same
ac run and gives the whole gate capacitance (cgt).

That makes fourteen runs on the kit cards for the thirteen locked corners.
Eight more run the NQS corners tt, ss_cold, ff_hot and sf_hot, one each per
device, on a copy of the transistor cards with
``acnqsmod = 1`` in every bin of the two devices, written under
``build/runs/characterise/cards`` at run time and never committed; their tables
go to ``build/fits/nqs``, and the sizing reads them for the NQS figures of every
candidate. The nfet runs on the kit cards also hold the kit's five fixed
res_high_po widths at 1, 3 and 10 um, biased at 1 mV, and write the Rp table
``sky130_fd_pr__res_high_po.tcl`` per corner. The runs go to a pool of
``nproc`` workers, one thread and one folder under ``build/runs/characterise``
each. ``punvar characterise`` took 169.3 s and, in a second run, 151.1 s for
the 22 runs on 2 workers in ``.ci/run`` on a clean clone pinned to two
processors (115.2 s before the
singles were measured as two-ports, whose second copy doubles their
instances), and ``make`` prints the count and the time of every build in CI.

The fit files hold each admittance as g (uS) and c = b/omega (fF) on the Vctl
grid, a pair's one-port as g and c and a single's two-port as g11, c11, g21,
c21, g12, c12, g22 and c22, and the device files cgc, cbc, cgb, cj and cgt (fF) and gds (uS). Values between grid
points are interpolated linearly. ``make`` writes them to ``build/fits`` and
``signoff run`` holds the committed copies equal to them ([[rebuilt]]). After a
change to the characterisation, ``make fits`` copies the built files and tables
over the committed ones.

Loss models
-----------

The kit model is the cell impedance itself: Rs = Re(1/Y) and
C = -1/(omega Im(1/Y)). The kit's BSIM4 cards run quasi-static, so this Rs holds
no channel resistance. It comes from the cards' fixed body resistances and the
bias share, 7 to 114 ohm a cell for the n forms and 10 to 1218 ohm for the p
forms over all geometries, corners and points.

The physical estimate adds what the cards leave out to the same impedance. Each
finger's channel is taken as a uniform RC line fed from both ends, with
R = 1/gds and the capacitance cgc + cbc to gate and body. Such a line is exactly
a series impedance (theta coth theta - 1)/(j omega C), with
theta = sqrt(j omega R C)/2, between the drain and source and a channel node
that holds cgc to the gate and cbc to the body. It tends to R/12 in strong
inversion. Each finger's gate, contacted at one end, adds a third of its poly
squares at 48.2 ohm/sq, the sheet resistance of poly in the extraction section
of the kit's Magic technology file (typical corner), so 40.2 ohm for W = 5 um,
L = 2 um. Both networks of the cell, with and without the line and the poly,
are solved from the recorded values, and their difference is added to the kit
impedance. C(V) stays that of the kit. The quasi-static network alone
reproduces the kit cell capacitance within 0.2 % for the p forms, 1.7 % for
single_n and 5.4 % for pair_n, over every geometry and grid point at tt, ff_hot
and ss_cold (a probe of the fit files, not a test).

Checks
------

The tests in ``tests/characterise.test`` hold the fits and the estimate.

* Fits against direct runs. For every geometry of every form, 56 unit cells
  joined at ``rf`` and ``tune`` with one first-block bias resistor are simulated
  in a separate run at ff_hot and at ss_cold, at Vctl = 0, at the steepest point
  of the fit's C(V) and at 3.3 V. The fit times 56 must hold C within 1 % and
  Re(Z) within 5 %. The largest differences found were 0.21 % in C and 0.82 %
  in Re(Z), both for pair_p at ff_hot (``make test``). A single's fit is
  closed with the reference bypass for this check.
* A single's two-port against a direct run with a bypass that the
  characterisation never used. Four fingers of W = 5 um and L = 2 um, each
  with its own MIM of 0.6 times the oxide capacitance and one first-block bias
  resistor for the four, are run over the whole control grid at sf_hot. The
  two-port closed by the same bypass and bias share, and the direct run, are
  both taken 13 times (52 fingers) with 600 ohm across them and the bench's
  50 fF, and their phase range, loss variation and mean loss must agree
  within 0.3 deg and 0.02 dB. The two-port was 0.055 deg and 0.0011 dB off
  for single_n and 0.075 deg and 0.0013 dB for single_p; with the reference
  bypass in place of the drawn one the prediction is 15.4 and 23.1 deg off,
  so the check sees the bypass (tests two-port-single_n and two-port-single_p,
  ``make test``).
* The physical estimate against the acnqsmod = 1 run, for one cell of each form
  with W = 5 um and L = 2 um at tt and Vctl = 3.3 V, where the line reduces to
  R/12, with the poly left out because the card has no gate resistance
  (rgatemod = 0). The p forms agree within 5 % (pair_p 874.6 against 839.7 ohm,
  single_p 436.0 against 418.6 ohm). The n forms do not meet the 20 % limit
  (pair_n 132.9 against 91.4 ohm, single_n 109.8 against 75.2 ohm, from
  ``make test``), and both cases are listed misses. In the n forms the body
  lies under the channel at a potential of its own, and the line carries the
  cbc current through the channel resistance. A variant that took cbc to the
  channel ends instead, run once while the model was written, gave 0.63 times
  the NQS figure, so the card's NQS model lies between the two forms. The loss
  peak near threshold differs much more: at Vctl = 0 the NQS card gives 656
  ohm for a pair_n cell where the estimate gives 19 ohm, as the tables below
  show.
* Failures. A kit that is not installed (the made-up name nokit), a
  ``PDK_ROOT`` without the kit, a model library without the thick-oxide cards,
  a garbled or missing printed value, a run that stops early and a run that
  reports an error each fail with a message that names the cause.

Sectioned channel
-----------------

The NQS figures rest on the acnqsmod = 1 copy of the cards, and ``punvar
sections`` holds that copy against a simulation that does not use acnqsmod.
The design's finger (W 5 um, L 2 um, nf = 1, ``sky130_fd_pr__nfet_g5v0d10v5``)
is cut into four series sections of L/4 on the kit card, with internal nodes
between them and the gates and bodies joined. Each section is quasi-static, so
the channel resistance between the sections carries the gate current that the
whole finger on the kit card sends straight to its source and drain. The whole
finger is run once on the copy and once on the kit card for reference. Every
instance has zero junction area and perimeter, and the section ends inside the
channel have no diffusion squares, so the three decks differ only in the
channel. The one-port is seen at the gate, with source, drain and body at
ground, and R = Re(Z), C = -1/(omega Im(Z)) and Q = \|Im(Z)\| / Re(Z) are read
at 2.44 GHz. A section must not be shorter than 0.5 um, the kit's shortest
length of the device, so a finger below 2 um is refused before any run.

Run: ``punvar sections --workers 2`` at tt (27 C, section tt of the kit's
combined library), one thread and one folder under ``build/runs/sections`` for
each case.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Case
     - Vctl (V)
     - R (ohm)
     - C (fF)
     - Q
   * - acnqsmod = 1 copy
     - 0.9
     - 1594.13
     - 27.12
     - 1.51
   * - acnqsmod = 1 copy
     - 3.3
     - 109.29
     - 30.22
     - 19.75
   * - kit card
     - 0.9
     - 5.85
     - 28.95
     - 385.09
   * - kit card
     - 3.3
     - 6.02
     - 30.23
     - 358.20
   * - four sections, kit card
     - 0.9
     - 1381.50
     - 21.54
     - 2.19
   * - four sections, kit card
     - 3.3
     - 116.50
     - 34.03
     - 16.45

The ratio Re(Z) of the acnqsmod = 1 copy over Re(Z) of the sections at 3.3 V
is 0.938. The check requires it to lie from 0.5 to 1.0, both included, and
``tests/sections.test`` runs the same decks and holds it. The upper bound keeps
the sense, with the sections at least as lossy as the copy. The lower bound is
0.5, so that half of the measured ratio (0.469) fails. At 0.9 V the finger is
near threshold, and the 0.5 um bin of the card that the sections use has a
vth0 of 0.88 V against 0.75 to 0.79 V for 2 um, so the sections read 21.5 fF
against 27.1 fF, and the figures at 0.9 V compare the two models only
roughly. At 3.3 V every section carries its own gate overlaps and length offset,
which together raise C by 3.8 fF.

Tables
------

The tables below are generated by ``punvar report characterisation`` from the
fit files that ``make`` builds. The ratio is that of the series capacitance
C(V) over the whole control range, and Rs is given for one cell.

.. include:: characterisation_tables.rst
