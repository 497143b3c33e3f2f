Large-signal study
==================

The specification's table is small-signal. A tag sees a strong carrier
close to the reader, so the datasheet states the largest available power
at which the binding rows still hold. ``punvar largesignal`` finds it with
the transient bench ``benches/phase_term_large.sp``: a 50 ohm source drives
``rf`` beside the 50 fF detector budget, Gamma is taken from the 2.44 GHz
fundamentals of V(rf) and of the source over whole periods, and the binding
figures are computed on the 12 control points from 0 to 3.3 V, looped inside
one ngspice run per corner and power. The README (Large-signal study) gives
the bench, the settling rule and the commands.

All figures below are from runs on the restored netlist of the 56-finger
single_n block (``make restored`` on this machine, kit cards), unless a
run names another netlist.

Checks
------

``make largesignal`` puts 50 ohm in place of the block at -10 dBm and finds
-0.0118 dB against 0.1 V of fundamental at ``rf`` (goal 0.1 dB; a source of
half the amplitude gives -6.0 dB and fails, test
largesignal-calibration-half). At -40 dBm the study's figures agree with
the rf deck on the same 12 points within 0.014 deg and 0.008 dB at the six
cold corners and tt, and within 0.16 to 0.29 deg at the hot ones, the
largest at sf_hot (47.77 against 47.47 deg, goal 0.3 deg), every loss
figure within 0.008 dB (``make largesignal-all``, comparison at every
locked corner). The hot corners' margin to the 0.3 deg goal is thin; CI
runs the comparison at tt, where it is 0.012 deg.

Settling
--------

Under drive the varactor's mean charge moves as the source starts, and the
block rectifies a little, so ``tune`` leaves its control point and settles
only with the bias resistor and the capacitance on ``tune``, about 260
periods. The settled state is not ``tune`` at the control voltage: in a
review probe (the bench on the schematic netlist at sf_hot, -6 dBm and
Vctl = 0, held for 2400 periods with the current into ``ctl`` written
beside the waveform) 0.22 uA still flowed through the bias resistor from
period 1300 on, so the state cannot be set from the control voltage alone
and is found from Gamma's drift instead. Two successive windows of 8 periods that
agree within 0.05 deg can leave over a degree to come: with that rule
alone the study gave a phase range of 47.03 deg at tt and +3 dBm against
45.85 deg after 1200 periods, and the largest power at sf_hot and
sf_low_hot 2 dB high. The rule now in the bench starts each point where
its probes find no drift and lets two windows agree only within the bounds
over what the slow mode still has to come.

Second simulation
-----------------

``punvar largesignal-hold`` runs the study's level at one corner and power
beside the same 12 points held for 1200 periods with no start moved, each
point's Gamma taken from the held run's last window.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Run
     - Phase range, study (deg)
     - Phase range, held (deg)
     - Largest point difference
     - Verdict of the level
   * - ``punvar largesignal-hold --corner sf_hot --power -7 --periods 1200``
     - 44.860
     - 44.841
     - 0.028 deg, 0.0004 dB (0.6 V)
     - misses 45 deg in both
   * - ``punvar largesignal-hold --corner sf_low_hot --power -10 --periods 1200``
     - 45.166
     - 45.164
     - 0.015 deg, 0.0002 dB (0.6 V)
     - holds 45 deg in both

Every study point of these levels settled within 18 periods after its
probes.

Largest input power
-------------------

``make largesignal-all`` (2950 s on 4 workers) ran the bisection at the 13
locked corners and the 30 crossings, each level holding only where every
binding row holds over 0 to 3.3 V and with the control cut to 3.0 V. The
least largest power is -10 dBm available, at sf_low_hot, where 1 dB more
drops the phase range under 45 deg; the locked sf_hot and sf_typ_hot give
-8 dBm, sf_high_hot -7 dBm (its phase range misses only with the control
cut) and tt +3 dBm. At the hot corners the phase range row sets the power
at every corner. At 20 corners, all at -40 C, a control point (mostly
0.3 V) did not settle within 394 periods 1 dB above the power found, so
their powers are lower bounds (-6 dBm at least, at ss_cold and fs_cold);
the pending row punvar:large_signal:cold_settling keeps them printed. The
datasheet gives the eight least corners (phase_term datasheet, Largest
input power), and ``make largesignal`` holds the study at tt, sf_hot and
the worst crossing in every CI run.

Before the settling rule changed, the two-window rule gave -6 dBm at
sf_hot and -8 dBm at sf_low_hot (the earlier CI runs); held runs of 1200
periods gave -8 and -10 dBm, which the study now gives.

Forms
-----

``make largesignal-forms`` ran the study at the 13 locked corners on the
lumped schematic of each form's candidate of ``punvar forms`` (Device
forms, Large-signal limit). pair_n holds to -5 dBm and single_n to -7 dBm,
both set by the phase range at sf_hot. pair_p is below -20 dBm: it misses
the phase range at the hot corners, as it does small-signal, and its
points do not settle within 394 periods at the others. single_p is not
decided, because its points at 0.9 and 1.2 V do not settle within 394
periods even at -40 dBm at tt, which fails the comparison with the rf
deck. The settling rule, built and checked on the nFET block, does not
serve the pFET forms, whose well is ``tune``; the pending row
punvar:form_comparison keeps this open.

Time in CI
----------

The issue's budget for the CI part (calibration, the -40 dBm comparison at
tt and the bisection at tt, sf_hot and the worst crossing) is 5 minutes on
2 cores. The study with its probes took 467 s on two workers (``punvar
largesignal`` pinned to two cores, other runs on other cores), because the
levels above +3 dBm at tt hold points near 400 periods. Running at 48 steps
a period was slower at tt and +3 dBm (89 against 63 s), since the coarser
step's noise kept two windows from agreeing within the spread. The
pending row punvar:large_signal:ci_time keeps the budget printed as
unmet.
