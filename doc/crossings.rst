Crossing grid
=============

The locked corners pair the passive spread with typical transistors only
(passive_high_hot and passive_low_cold). Which passive corner hurts a row
depends on the form. In a single the MIM bypass is in series with the
varactor, so low capacitance lowers the phase range, while low resistance
lowers Rp and raises the mean loss. The crossings are therefore run as a
whole grid rather than as a guessed list.

``make crossings`` extracts the layout with ``signoff extract``, and
``punvar crossings`` puts the drawn junctions back into that rc netlist as
``punvar restore`` does. It runs the rf and leak benches on the restored
netlist at 30 crossings: the five transistor sections (tt, ss, ff, sf, fs),
each with typical, high and low passives, at -40 and 125 C. A crossing is
named by its section, its passives and cold or hot (sf_low_hot is the sf
section with low resistors and capacitors at 125 C). The kit pairs its
passive files with the typical section only, so the run swaps them into
each section's model lines. It then runs the rf bench with the control grid
cut to 61 points, 0 to 3.0 V, at the worst crossing of each binding rf row,
for a control that cannot reach the full 3.3 V. Every binding row of the
locked limits is judged at every crossing. The mismatch rows and the area
row are not, and the crossings are not added to the locked corners, which
``signoff`` runs. ``make crossings`` is not part of CI. It took 10.4 s on 8
workers and copies its tables over ``crossings_tables.rst``.

Results
-------

On the 56-finger single_n block every binding row holds at every crossing,
with the control over 0 to 3.3 V and cut to 3.0 V (``make crossings``, the
tables below).

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 18 36

   * - Row
     - Limit
     - Worst crossing
     - Worst value
     - Locked corners, restored netlist
   * - phase_range
     - at least 45 deg
     - sf_low_hot
     - 46.40 deg (46.36 deg cut to 3.0 V)
     - 47.47 deg at sf_hot
   * - loss_variation
     - at most 1.0 dB
     - fs_high_hot
     - 0.148 dB
     - 0.138 dB at passive_high_hot
   * - loss_mean
     - at most 3.0 dB
     - ss_low_cold
     - 1.745 dB (1.746 dB cut to 3.0 V)
     - 1.733 dB at passive_low_cold
   * - ctl_leakage
     - at most 10 nA
     - tt_high_hot
     - 8.9e-5 nA
     - 8.9e-5 nA at passive_high_hot

The least phase range lies at sf with low passives at 125 C, 1.07 deg
under the locked sf_hot, so the crossing takes about a third of the 3 deg
guard band of the sizing. Cutting the control to 3.0 V takes a further
0.04 deg, because the phase of the block is nearly flat above 2 V. The 52-finger
block that this one replaces showed the same order: 45.57 deg at the same
crossing against 46.66 deg at sf_hot (review runs with the kit's sections
and passive files swapped by hand).

No crossing misses a row, so none is kept as a corner of the project's own
runs. The pending row punvar:crossings names what the grid does not run.

.. include:: crossings_tables.rst
