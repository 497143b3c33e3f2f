phase_term datasheet
====================

``phase_term`` is the phase-modulating termination of a 2.44 GHz backscatter
tag on SKY130. It is a one-port between the antenna pad net ``rf`` and
``gnd`` whose reflection phase is set by the control voltage on ``ctl``
(0 to 3.3 V), while the reflected amplitude stays nearly constant: a
thick-oxide nFET varactor from ``rf`` to an internal node held at RF
ground by a MIM bypass, shunted by the resistor Rp (Design of Compact
Broadband Phase Shifter with Constant Loss Variation, Section 2, without
its inductor). A bias resistor feeds the varactor's gates from ``ctl``.

The datasheet is built in two parts. The first comes from committed inputs
(the design file, the fits, the limits and a CACE run on the schematic
netlist) and is rebuilt by ``make``. The second comes from ``signoff run``
and the restored netlist after it, is written by ``punvar datasheet-runs``,
and ``make datasheet-check`` holds it against the fresh runs of every CI
run within 0.05 deg, 0.005 dB, 0.001 nA and 0.5 fF. Its largest available
input power comes from the committed large-signal study, which
``make largesignal`` holds at tt, sf_hot and the worst crossing in every CI
run (same power, figures within 0.05 deg and 0.005 dB).

.. include:: phase_term_design.rst

.. include:: phase_term_runs.rst

Plots
-----

Phase and loss against Vctl at every locked corner, and Gamma over the
control range on a Smith chart at tt, sf_hot and the crossing that sets
the least extra capacitance, from the restored netlist on the kit cards
(``make restored``, written by ``punvar datasheet-runs``).

.. image:: plots/phase_term_phase.svg

.. image:: plots/phase_term_loss.svg

.. image:: plots/phase_term_smith.svg
