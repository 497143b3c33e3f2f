Envelope detector
=================

The wake-up envelope detector shares the antenna pad ``rf`` with
``phase_term`` and runs from the 3.3 V supply. A carrier at the pad lowers
its output ``out``, which a wake-up comparator watches. This release sizes
the detector and measures it at every locked corner. Its layout is for the
next release.

Its targets are the project's own design targets, not rows of the
customer's table. Each holds at every locked corner at the worse of
Vctl = 0 and 3.3 V on the termination, with the termination's restored
netlist attached at ``rf``. The rise target holds only with nothing
attached to ``out``. A load on ``out`` lengthens the rise in proportion to
the node's capacitance, so with an ordinary comparator input attached the
rise misses its 10 us target.

.. list-table::
   :header-rows: 1
   :widths: 18 46 36

   * - Bench
     - Circuit and analysis
     - Prints
   * - detector_input.sp
     - the block and the detector at ``rf`` from 50 ohm, beside a second
       block with the 50 fF budget; ac at 2.44 GHz at Vctl = 0 and 3.3 V
     - the input capacitance and conductance, and the phase moved and
       loss added against the budget
   * - detector_output.sp
     - the block and the detector at ``rf`` from 50 ohm at -40 dBm
       available (6.3246 mV open circuit); op, ac at 2.44 GHz at Vctl = 0
       and 3.3 V, and a 100 pA step drawn from ``out``
     - the supply current and quiescent point, the amplitudes and phases
       at M_IN's terminals, and the response's start, end and 10 and 90 %
       times
   * - detector_rectify.sp
     - a copy of M_IN's fingers on ideal sources at the quiescent point,
       and one period of each state's swing at 1 MHz
     - the copy's current, its source and gate slopes, and each state's
       rectified current

The output step is the rectified current of the copy, divided by
1 + Vs / (n Ut) for the rise of the source through R_SRC (Vs is the
source's quiescent voltage), times the output resistance, which is the
fall of ``out`` under the 100 pA probe over 100 pA. The output noise is
not characterised, so the step at -40 dBm is not a sensitivity, and a
comparator threshold set from the step alone can wake on noise or miss the
carrier.

The rise is the probe response's 10 to 90 % time with nothing attached to
``out``. The response must be still at its end, within 0.5 % of its fall
over the last 10 us, or the bench fails. The rise is ln 9 times the output
resistance times the capacitance of ``out``, which the tables below put at
about 19 fF at every corner. At passive_high_hot, where the rise is
longest, about 4 fF on ``out`` takes it past 10 us (hand calculation from
``punvar detector-check``, passive_high_hot).

The cards are quasi-static, so the copy's mean drain current over one
period of the swing is the same at 1 MHz as at 2.44 GHz, and the rectify
bench needs no carrier transient. A transient with the carrier at 2.44 GHz
must carry some 0.5 uA of transcapacitance current in M_IN, 10^4 times the
rectified current. At ngspice's default tolerance its Newton errors pump
the gate through R_GATE and read as ten times the rectified current, and
at a tolerance tight enough it takes about 12 minutes a point.

``punvar detector-envelope`` runs that transient once, outside CI, as the
check of the method: the detector alone with its pad driven from an ideal
source at the amplitude that the output bench found with the restored
block, 25 us of carrier at 20 steps a period and reltol = 1e-5. At tt and
Vctl = 3.3 V (3.506 mV at the pad) ``out`` fell by 11.517 mV, moving
0.009 mV over its last microsecond, against the benches' 11.609 mV
(``punvar detector-envelope --corner tt --vctl 3.3``, 745 s).

The termination is linear at -40 dBm, where the large-signal figures agree
with the small-signal ones, so its ac pad voltage is the carrier that the
detector sees.

Figures
-------

``make detector`` runs after ``make restored`` in CI, in about 30 s on 2
cores, and fails on a missed target, on a hand calculation more than 30 %
from the bench, or on a committed table below that differs from the fresh
runs by more than 0.05 mV, 0.05 us, 0.5 nA, 0.5 fF, 0.5 pA, 0.5 Mohm, 0.05
deg, 0.005 dB, 0.5 uS or 0.005 in a number without unit.
``make detector-runs`` writes the tables from fresh runs.

The step is the worse at Vctl = 3.3 V at every corner, where the
termination leaves about 3.5 mV at the pad against 5.1 to 5.6 mV at
Vctl = 0. The hot corners give the least step, because x falls with Ut.
Inside the 50 fF budget the detector's 16 to 19 fF moves the termination's
phase by 2.3 to 2.6 deg at Vctl = 0 and by about 1 deg at 3.3 V against
the budget, which widens the phase range at tt from 66.9 to about 68.5 deg.
Its input conductance of 25 to 32 uS, through R_SRC, adds 0.044 to 0.053 dB
of loss at both ends of the control range, which the budget does not hold
and the mean-loss row absorbs.

.. include:: detector_tables.rst

Open points
-----------

- The detector has no layout. R_REF is 19 mm of minimum-width poly, 6650
  um2 of resistor body before its spacing, several times the termination's
  bounding box. A reference of lower resistance is the first thing the
  layout release must find.
- The output step target is not met under mismatch. ``out`` has no
  common-mode control and settles where two mirrored weak-inversion
  currents agree. A relative difference between them moves it by that
  difference times the quiescent current times the output resistance,
  about 7.2 V at tt (the hand calculation above), so ``out`` can settle at
  either rail. There a device leaves saturation, and the output resistance
  and the step collapse. Comparing ``out`` with itself before the carrier
  removes the offset but does not restore the step. The review probes
  that found this are in the Design review, Review of the detector's
  documents.
- ``out`` carries the carrier, 7.7 to 10.3 mV at Vctl = 0, through the
  drain-to-source transcapacitance of M_IN. An RC filter at ``out`` would
  slow the rise past its target at passive_high_hot, so the comparator's
  input must reject it.
- Only the locked corners are run. A crossing with low passives at 125 C
  lowers R_REF further than any locked corner and raises the supply
  current.
- The supply current is the quiescent one. The carrier adds the rectified
  current, under 0.25 nA.
