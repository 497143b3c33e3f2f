Stretch rows
============

The limits hold two stretch rows beside the binding ones: a phase range of
at least 80 deg, and a phase error of at most 5 deg from a least-squares
line over Vctl 0.825 to 2.475 V. Neither gates sign-off. Both stay printed
in ``signoff/pending``, the first as unmet and the second as met only in
name.

Phase range against 80 deg
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Design
     - Worst phase range (deg)
     - At
     - Run
   * - the block, signed off
     - 49.65
     - sf_hot
     - ``signoff run``, rc extraction
   * - the block, restored netlist
     - 47.47
     - sf_hot
     - ``make restored``, kit cards
   * - best pair_n (W 5 um, L 2 um, 48 fingers a side)
     - 49.01
     - sf_hot
     - ``punvar size``, prediction (Device forms, Comparison)
   * - best pair_p (W 7 um, L 2 um, 88 fingers a side)
     - 43.14
     - ff_hot
     - ``punvar size``, prediction
   * - best single_n (W 3 um, L 1.5 um, 108 fingers)
     - 48.33
     - sf_hot
     - ``punvar size``, prediction
   * - best single_p (W 7 um, L 2 um, 56 fingers)
     - 41.06
     - ff_hot
     - ``punvar size``, prediction

What 80 deg would take
----------------------

Without Rp, a termination whose series capacitance runs from Cmin to Cmax
turns the phase of Gamma by 2 (atan(omega Cmax Z0) - atan(omega Cmin Z0)).
For a given ratio Cmax / Cmin the turn is largest when the two reactances
lie either side of Z0, omega sqrt(Cmin Cmax) Z0 = 1, and it reaches 80 deg
only from a ratio of tan(65 deg) squared, 4.60, with the capacitance
running from 0.61 to 2.80 pF at 2.44 GHz. Rp and the series loss take a
little more away.

The behavioural model gives the block's series capacitance at each corner
(Behavioural model, the restored netlist at 2.44 GHz). At tt it runs from
0.42 to 1.70 pF, a ratio of 4.0, for 69.1 deg by the formula against
66.92 deg on the restored netlist. At sf_hot it runs only from 0.68 to
1.68 pF, a ratio of 2.5, for 49.2 deg against 47.47 deg: at the hot
corners the threshold falls, so part of the channel already forms at
Vctl = 0 V and the low end of the capacitance rises, and the fixed
junction and wiring capacitance at ``rf`` adds to both ends. Reaching
80 deg at sf_hot would take the low end down to about 0.6 pF with the high
end at about 2.8 pF, a ratio that no inversion-mode thick-oxide varactor
of the kit reaches on one control pin from 0 to 3.3 V. The kit's
accumulation-mode varactors (sky130_fd_pr__cap_var_lvt and _hvt) have the
4.2 nm oxide of the 1.8 V devices, which a 3.3 V control would overstress,
and a second control pin that lets the gate go below the channel, outside the
specification, gave a ratio of 3.75 at sf_hot in a review probe (NQS
study), still short of 4.6. The best figure reached by a design that meets
every binding row is the block's 49.65 deg at sf_hot, and the row stays
printed as an unmet stretch row.

Phase error and the mid-half span
---------------------------------

The phase error row is met at every corner (at most 0.85 deg at fs_cold on
the restored netlist, ``make restored``), but only because the phase is
flat over the mid half of the control range: an inversion-mode varactor
tunes almost wholly below 0.8 V, so the phase spans only 1.03 to 1.79 deg
over Vctl 0.825 to 2.475 V (restored netlist, sf_cold and fs_hot) of a
47 to 71 deg range. The row says nothing of useful linearity, so the
pending row punvar:linearity:phase_span_mid and the listed miss mid-span
keep the span printed. A tag that needs evenly spaced phase steps sets
them by a control table (the phase against Vctl is in the datasheet's
plots), not by a straight line.

The table gives the span at the corners where it is least and greatest,
beside the phase range of the same run, for the block and for each form's
candidate of ``punvar forms`` (the smallest passing one, or the best
failing one of a form that none passes). The nFET candidates, like the
block, turn at most 2.50 deg inside the mid half at every corner, while
the pFET candidates turn most of their range there (48.16 of 48.84 deg for
pair_p at sf_cold) but meet none of the binding rows.

.. list-table::
   :header-rows: 1
   :widths: 28 9 10 9 9 10 9 16

   * - Design
     - Least span (deg)
     - At
     - Phase range there (deg)
     - Greatest span (deg)
     - At
     - Phase range there (deg)
     - Run
   * - the block, restored netlist
     - 1.03
     - sf_cold
     - 71.41
     - 1.79
     - fs_hot
     - 56.38
     - ``make restored``, kit cards
   * - pair_n (W 5 um, L 2 um, 48 fingers a side)
     - 1.50
     - sf_cold
     - 69.57
     - 2.50
     - fs_hot
     - 56.57
     - ``punvar forms``, lumped schematic, kit cards
   * - pair_p (W 7 um, L 2 um, 88 fingers a side)
     - 18.80
     - fs_hot
     - 43.67
     - 48.16
     - sf_cold
     - 48.84
     - ``punvar forms``, lumped schematic, kit cards
   * - single_n (W 5 um, L 2 um, 56 fingers)
     - 1.03
     - sf_cold
     - 72.74
     - 1.79
     - fs_hot
     - 57.35
     - ``punvar forms``, lumped schematic, kit cards
   * - single_p (W 7 um, L 2 um, 56 fingers)
     - 16.72
     - fs_hot
     - 41.82
     - 46.27
     - sf_cold
     - 46.97
     - ``punvar forms``, lumped schematic, kit cards
