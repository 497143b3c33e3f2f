First phase_term layout
=======================

The first termination is a pair_n form whose size was chosen ahead of the
sizing tool. It was simulated at schematic level before layout, drawn by
``layout/phase_term.tcl`` and taken through
``signoff run signoff/phase_term.toml``. ``design/phase_term.tcl`` now holds
the block that ``punvar size`` chose (doc/sizing.rst), 40 fingers a side
with a shorter Rp. This report keeps the first block's figures, and the
floorplan check of ``make compare`` still draws the first block.

Design
------

.. list-table::
   :header-rows: 1

   * - Part
     - Device
     - Size
   * - varactor, rf side
     - 56 fingers of sky130_fd_pr__nfet_g5v0d10v5, nf = 1
     - W = 5 um, L = 2 um
   * - varactor, gnd side
     - 56 fingers of sky130_fd_pr__nfet_g5v0d10v5, nf = 1
     - W = 5 um, L = 2 um
   * - Rp, rf to gnd
     - sky130_fd_pr__res_high_po_1p41
     - L = 3 um, about 0.97 kohm at tt
   * - bias resistor, ctl to tune
     - sky130_fd_pr__res_xhigh_po_0p69
     - L = 10 um, about 31.5 kohm at tt

The fingers stand in four row pairs of 14 gates. Each gate runs from a finger
of the rf side across a poly bar to a finger of the gnd side, so the RF
current of a pair crosses only 0.93 um of poly between the two channels. The
bars carry the tune contacts and meet a local-interconnect line on the left,
which also feeds the bias resistor. Source and drain regions of 0.29 um are
shared between neighbouring fingers. Buses of stacked metal1 and metal2 run
between the rows and alternate between rf and gnd. The rf buses end on a 5 um
metal3 strap on the right and the gnd buses on a 5 um metal3 strap on the
left. Both straps reach the top edge, where the pins rf and gnd are, with ctl
on metal2 between them. Every gnd bus carries a p-tap, and a p-tap ring on gnd
surrounds the block. Rp lies under the lowest bus and the bias resistor over
the highest. The bounding box is 48.42 um by 60.09 um, 2909.6 um2.

Schematic level
---------------

Run: ``signoff sim signoff/phase_term.toml rf --schematic --samples 0``, all
nine corners, on netlist/phase_term.spice.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase range (deg)
     - Loss variation (dB)
     - Mean loss (dB)
   * - tt
     - 72.9
     - 0.45
     - 0.44
   * - tt_cold
     - 77.0
     - 0.48
     - 0.46
   * - tt_hot
     - 58.1
     - 0.37
     - 0.41
   * - ss_cold
     - 76.8
     - 0.48
     - 0.47
   * - ss_hot
     - 60.0
     - 0.38
     - 0.41
   * - ff_cold
     - 77.3
     - 0.47
     - 0.46
   * - ff_hot
     - 56.1
     - 0.35
     - 0.41
   * - passive_high_hot
     - 58.1
     - 0.32
     - 0.36
   * - passive_low_cold
     - 77.0
     - 0.56
     - 0.53

After extraction
----------------

Run: ``signoff run signoff/phase_term.toml`` in ``.ci/run`` on a clean
clone, extracted netlist with parasitics "rc", all nine corners. The leakage
reads between 1.1e-7 and 1.9e-7 nA at every corner, because ctl reaches only
gates and the cards model no gate tunnelling.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase range (deg)
     - Loss variation (dB)
     - Mean loss (dB)
     - Phase error (deg)
   * - tt
     - 72.9
     - 0.40
     - 1.32
     - 0.50
   * - tt_cold
     - 76.6
     - 0.40
     - 1.31
     - 0.73
   * - tt_hot
     - 58.8
     - 0.31
     - 1.32
     - 0.83
   * - ss_cold
     - 76.9
     - 0.41
     - 1.32
     - 1.24
   * - ss_hot
     - 61.1
     - 0.32
     - 1.33
     - 0.68
   * - ff_cold
     - 76.4
     - 0.40
     - 1.30
     - 0.79
   * - ff_hot
     - 56.2
     - 0.28
     - 1.32
     - 0.71
   * - passive_high_hot
     - 58.8
     - 0.35
     - 1.28
     - 0.81
   * - passive_low_cold
     - 76.8
     - 0.33
     - 1.38
     - 0.80

The 30 mismatch samples at tt give phase ranges from 72.89 to 72.97 deg and
loss variations from 0.384 to 0.406 dB. The stretch phase range of 80 deg is
missed at every corner.

Wiring
------

The capacitance at rf beyond the devices is the sum of the coupling
capacitors on the pieces of rf in ``build/extracted/phase_term.spice``
(``signoff extract signoff/phase_term.toml``): 20.9 fF to gnd and 52.9 fF to
tune, 73.9 fF in all against the 100 fF wiring budget.

The extraction adds series resistance that the kit cards lack. A nodal solve
of the extracted resistors (ff_hot netlist, with every finger terminal of a
side joined) gives 1.4 ohm from the rf pin to the rf-side fingers, 1.1 ohm
from the gnd pin to the gnd-side fingers and 2.2 ohm of gate poly between
the two sides. The kit cards give about 0.15 ohm for 56 fingers. An earlier
floorplan that returned gnd through the 0.5 um guard ring had 9.3 ohm in
all, 1.17 dB of loss variation at ss_cold and 1.6 dB of mean loss.

Because the wiring sets the series loss, Rp was chosen on the extracted
netlist. The table gives the figures with the length of Rp edited in that
netlist (``signoff sim signoff/phase_term.toml rf --corner C --samples 0``,
then ngspice on the edited copy).

.. list-table::
   :header-rows: 1

   * - Rp length (um)
     - Rp at tt (ohm)
     - Loss variation, ss_cold (dB)
     - Mean loss, ss_cold (dB)
     - Loss variation, ff_hot (dB)
   * - 2
     - 739
     - 0.29
     - 1.44
     - 0.19
   * - 3
     - 969
     - 0.41
     - 1.32
     - 0.28
   * - 4
     - 1200
     - 0.50
     - 1.24
     - 0.35
   * - 5
     - 1430
     - 0.56
     - 1.18
     - 0.40

L = 3 um keeps the loss variation under half of its 1.0 dB limit with the
mean loss near 1.3 dB.

Most of the wiring loss is on the gnd side, and most of that is not in the
buses. Two probes of the restored netlist at tt (below) scaled every
resistor of one group by 1e-6 and ran the rf deck again, on edited copies
of the netlist made outside the project's commands.

.. list-table::
   :header-rows: 1

   * - Resistors scaled down
     - Phase range (deg)
     - Loss variation (dB)
     - Mean loss (dB)
   * - none
     - 69.37
     - 0.381
     - 1.353
   * - all of rf (242)
     - 69.45
     - 0.195
     - 1.102
   * - all of tune (566)
     - 69.29
     - 0.320
     - 1.262
   * - all of gnd (638)
     - 69.84
     - 0.091
     - 0.766
   * - gnd, below 100 ohm (173)
     - 69.64
     - 0.155
     - 1.067
   * - gnd, 100 ohm and above (465)
     - 69.83
     - 0.086
     - 0.770

420 of the 465 gnd resistors of 100 ohm and above end on one of the 16 body
nodes of the fingers or on a gnd-side drain or source. A DC solve of the
restored netlist's resistors, with the current of each path shared equally
over its 56 fingers and the loss taken as the power it dissipates (a probe
outside the project's commands), gives these effective resistances.

.. list-table::
   :header-rows: 1

   * - Path
     - Effective resistance (ohm)
   * - rf pin to the rf-side drains and sources
     - 1.41
   * - gnd-side drains and sources to the gnd pin
     - 1.13
   * - finger bodies to the gnd pin
     - 9.68
   * - shared by the last two
     - 0.69
   * - gate poly from the rf-side to the gnd-side gates
     - 2.15

The first, second and last are the 1.4, 1.1 and 2.2 ohm above. The body path,
which the nodal solve left out, is the largest. These five lumps, with the
rf coupling of 20.9 fF to gnd and 52.9 fF to tune, were added to the kit
cell impedance through the quasi-static cell network, in the way the
physical estimate adds its channel. At tt the fits then give 68.68 deg,
0.460 dB and 1.443 dB against the restored 69.37 deg, 0.381 dB and 1.353 dB,
and the differences stay within 0.46 to 0.75 deg, 0.058 to 0.089 dB and
0.086 to 0.093 dB at the nine corners. Without the body path they give
69.29 deg, 0.054 dB and 0.893 dB at tt, much as the lumps of the nodal solve
did. The floorplan model of the sizing therefore needs the path from the
finger bodies to the p-taps as well as the buses, straps and gate poly.

Junctions
---------

The schematic gives each finger ad = as = 0.777 um2 and pd = ps = 5.668 um,
the diffusion of a row shared evenly between its fingers. Magic's extraction
of the GDS with the same even split (``ext2spice -d``) agrees within 0.001 %
(test junctions-layout). The netlist that ``signoff`` simulates carries half
of that area and perimeter on each side, 43.5 of 87 um2, because its
resistance extraction attributes each region once to fingers whose source
and drain share a net. Its rf junction capacitance therefore reads low. This
is listed as a miss of the test junctions-signoff-extracted and as a 'tool:'
row of signoff/pending.

Restored junctions and the NQS card
-----------------------------------

``punvar restore`` takes the rc netlist that ``signoff extract`` writes, gives
every finger whose drain and source share a net the drawn junction area and
perimeter of ``punvar::geometry::junctions``, and runs the project's rf and
leak decks on it at the nine corners of the locked limits. This restored
netlist is the project's reference for its own comparisons, and ``make
restored`` runs it in ``.ci/run`` after ``signoff run``, where a binding rf row
that it misses fails CI.

Run: ``make restored`` on this block (the same as ``.ci/run`` prints), kit
cards, rf and leak decks.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - Phase range (deg)
     - Loss variation (dB)
     - Mean loss (dB)
     - Phase error (deg)
     - Mid-half span (deg)
   * - tt
     - 69.37
     - 0.381
     - 1.353
     - 0.71
     - 1.96
   * - tt_cold
     - 73.24
     - 0.397
     - 1.343
     - 0.70
     - 1.85
   * - tt_hot
     - 55.42
     - 0.273
     - 1.361
     - 0.69
     - 2.05
   * - ss_cold
     - 72.96
     - 0.397
     - 1.353
     - 0.85
     - 2.08
   * - ss_hot
     - 57.16
     - 0.290
     - 1.373
     - 0.78
     - 2.22
   * - ff_cold
     - 73.52
     - 0.396
     - 1.331
     - 0.58
     - 1.66
   * - ff_hot
     - 53.51
     - 0.253
     - 1.347
     - 0.61
     - 1.91
   * - passive_high_hot
     - 55.40
     - 0.310
     - 1.321
     - 0.69
     - 2.05
   * - passive_low_cold
     - 73.28
     - 0.331
     - 1.407
     - 0.70
     - 1.85

Putting the junctions back lowers the phase range by 3.6 deg at tt (72.9 to
69.4 deg) and by 2.7 deg at ff_hot (56.2 to 53.5 deg). Against the figures of
``signoff run`` it raises the mean loss by 0.027 to 0.042 dB and lowers the
loss variation by 0.003 to 0.036 dB over the nine corners. Every binding row
still holds. The schematic
netlist at tt, with the same junctions and no wiring, gives 72.93 deg,
0.451 dB and 0.441 dB for the phase range, loss variation and mean loss, so
the wiring costs 3.6 deg of range and 0.91 dB of mean loss. The control
leakage reads 1.1e-7 to 1.9e-7 nA.

The same command runs the restored netlist with a copy of the thick-oxide
cards in which every bin sets ``acnqsmod = 1``, written under ``build/`` at
run time. The kit cards gate sign-off. The NQS figures stand beside them
because the quasi-static cards hide the channel loss of the varactor.

Run: ``make restored``, rf deck, kit cards beside the acnqsmod = 1 copy.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Phase range, kit (deg)
     - Phase range, NQS (deg)
     - Loss variation, kit (dB)
     - Loss variation, NQS (dB)
     - Mean loss, kit (dB)
     - Mean loss, NQS (dB)
   * - tt
     - 69.37
     - 73.49
     - 0.381
     - 4.45
     - 1.353
     - 2.43
   * - ss_cold
     - 72.96
     - 73.51
     - 0.397
     - 4.59
     - 1.353
     - 2.28
   * - ff_hot
     - 53.51
     - 72.00
     - 0.253
     - 3.88
     - 1.347
     - 2.66

Under the NQS card the loss variation misses its 1.0 dB limit at all three
corners, by up to 3.6 dB. The phase error rises to 12.9 deg at tt and the
phase moves 19.1 deg over the mid half, because the channel loss peaks where
the channel forms. The test nqs-rows states the rows under this card and is a
listed miss, with the pending row punvar:silicon:nqs_loss_variation.

Over the mid half of the control range (0.825 to 2.475 V) the phase of this
block moves by only 1.66 to 2.22 deg on the kit cards, because an
inversion-mode pair tunes almost wholly below 0.7 V. The stretch row
phase_linearity is therefore met without any useful linearity. The test
mid-span, which asks for at least half of the phase range over that window,
is a listed miss with the pending row punvar:linearity:phase_span_mid.
