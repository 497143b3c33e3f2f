CACE datasheet
==============

``cace/phase_term.yaml`` is the CACE datasheet of ``phase_term``. It holds
the electrical rows of the locked limits on two benches, each run at every
locked corner: the rf deck (phase range, loss variation, mean loss, phase
error and the phase span over the mid half of the control range) and the
leak deck (the largest DC current into ``ctl``). ``punvar datasheet``
writes it and its templates, ``cace/templates/phase_term_rf.sch`` and
``cace/templates/phase_term_leak.sch``, from the limits and the two decks,
and ``signoff``'s [[rebuilt]] entries hold the committed copies equal to
the built ones.

Each template is an xschem testbench that places the block's symbol in
the circuit of its deck and holds the deck's control section as a code
block, with a second code block that takes the corner's models and the
netlist that CACE writes of the block. The rf template's control section
writes the Gamma table, and ``cace/scripts/rf_figures.py`` computes the
figures from it with ``punvar figures``, the procedure of ``signoff``'s rf
bench. The leak template writes the leakage in amperes, because CACE
scales a limit given in nA. A binding row of the limits fails in CACE; the
stretch row of the phase error only informs, and the mid-half span has no
limit. The mismatch rows and the area row are ``signoff``'s.

The corners are one CACE condition, ``corner``, with the 13 locked names,
so that CACE runs exactly one simulation a corner rather than a product of
process and temperature. The templates read the corner from a library with
one section a corner, the kit's model lines and the temperature, which
``punvar cace-run`` writes to ``build/cace/phase_term_corners.spice`` from the
limits before each run, because it names the kit's files on the machine
that runs it. Every folder that CACE writes (its netlist, its runs and its
documentation) lies under ``build/cace``.

Running it
----------

CACE 2.13.0 is installed into a virtual environment under ``build/``,
without a cache under HOME::

    make build/cace/venv/bin/cace

``make`` writes the corner library and runs CACE on the schematic netlist
(``punvar cace-run``), and keeps its exit status and figures in
``build/cace/figures.tcl`` for the datasheet. After ``make restored``, which
runs the rf and leak decks on the schematic netlist at every locked corner,
``make cace`` holds each of CACE's figures against the decks' within
0.05 deg, 0.005 dB and 0.001 nA, failing on a missing corner, a missing
figure or an unparsed line of CACE's summary. The same CACE run by hand,
from the top of the checkout once the corner library is written::

    PYTHONDONTWRITEBYTECODE=1 build/cace/venv/bin/cace cace/phase_term.yaml -s schematic -j 2

CACE writes ``summary.md`` and each parameter's ``simulation_summary.csv``
under ``build/cace/runs/RUN_*``. Its exit status is 2 when a row fails,
which ``punvar cace-run`` reports and accepts, because CACE runs the
schematic netlist and the block is signed off on its extraction by
``signoff``.

Figures
-------

CACE on the schematic netlist beside the rf and leak decks on the same
netlist, at every locked corner (``punvar cace-run`` and ``punvar cace``
before CI, with the decks run on ``netlist/phase_term.spice`` by the
simulation procedure of ``punvar restore``; the ``.ci/run`` step ``make
cace`` repeats the comparison on every landing). The datasheet's part from
committed inputs carries the same CACE table. CACE's summary gives three decimals. The leakage is the same in both, 6.9 to
13.9 aA, which is the cards' lack of gate tunnelling rather than a measured
leakage.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - Phase range (deg), CACE / deck
     - Loss variation (dB), CACE / deck
     - Mean loss (dB), CACE / deck
     - Phase error (deg), CACE / deck
     - Mid-half span (deg), CACE / deck
   * - tt
     - 71.912 / 71.912
     - 0.873 / 0.8732
     - 0.768 / 0.7678
     - 0.557 / 0.5566
     - 1.454 / 1.454
   * - tt_cold
     - 76.211 / 76.21
     - 0.925 / 0.9247
     - 0.812 / 0.8118
     - 0.541 / 0.5413
     - 1.357 / 1.357
   * - tt_hot
     - 56.287 / 56.29
     - 0.697 / 0.6966
     - 0.701 / 0.7011
     - 0.542 / 0.5425
     - 1.527 / 1.527
   * - ss_cold
     - 76.080 / 76.08
     - 0.931 / 0.9306
     - 0.816 / 0.8158
     - 0.671 / 0.6706
     - 1.548 / 1.548
   * - ss_hot
     - 58.428 / 58.43
     - 0.722 / 0.722
     - 0.703 / 0.7029
     - 0.622 / 0.622
     - 1.663 / 1.663
   * - ff_cold
     - 76.316 / 76.32
     - 0.918 / 0.9182
     - 0.809 / 0.8087
     - 0.443 / 0.4425
     - 1.209 / 1.209
   * - ff_hot
     - 53.946 / 53.95
     - 0.669 / 0.6687
     - 0.700 / 0.7003
     - 0.475 / 0.475
     - 1.411 / 1.411
   * - sf_cold
     - 76.713 / 76.71
     - 0.922 / 0.9224
     - 0.808 / 0.8075
     - 0.352 / 0.3521
     - 1.071 / 1.071
   * - sf_hot
     - 50.830 / 50.83
     - 0.638 / 0.6382
     - 0.701 / 0.7008
     - 0.405 / 0.4052
     - 1.289 / 1.289
   * - fs_cold
     - 75.445 / 75.44
     - 0.924 / 0.9243
     - 0.817 / 0.817
     - 0.884 / 0.8838
     - 1.855 / 1.855
   * - fs_hot
     - 60.540 / 60.54
     - 0.740 / 0.7403
     - 0.703 / 0.7031
     - 0.739 / 0.7387
     - 1.860 / 1.86
   * - passive_high_hot
     - 57.484 / 57.48
     - 0.624 / 0.6238
     - 0.607 / 0.6066
     - 0.563 / 0.5625
     - 1.596 / 1.596
   * - passive_low_cold
     - 74.689 / 74.69
     - 1.060 / 1.06
     - 0.964 / 0.964
     - 0.518 / 0.5182
     - 1.287 / 1.287

On the schematic netlist the loss variation at passive_low_cold is
1.060 dB, over the row's 1.0 dB, so CACE fails that row. The schematic
netlist holds the devices and their drawn junctions but none of the
wiring, whose resistance at ``rf`` and ``gnd`` adds to the series loss
and balances the loss against Rp. On the restored extraction the loss
variation is at most 0.138 dB (passive_high_hot, ``make restored``), and
``signoff run`` signs the extracted block off. The row stays in
``signoff/pending`` as a figure of the schematic view until the wiring is
modelled in it or the datasheet runs the extracted netlist.

CACE's own faults
-----------------

CACE 2.13 ran the datasheet without a fault of its own. Its ngspice tool
takes only xschem templates (its source stops on a .spice template), which
is why the templates are schematics. Two faults met while setting it up
are avoided by the datasheet rather than worked round: ``jobs: max`` in a
tool section waits for more job slots than ``-j`` grants, and a failing
result of exactly 0.0 does not fail its parameter; the datasheet sets no
``jobs`` key, and ``make cace`` judges the figures itself.
