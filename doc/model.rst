Behavioural model
=================

``models/phase_term.va`` is a Verilog-A model of ``phase_term`` for a tag's
link simulation. Between ``rf`` and ``gnd`` it holds Rp in parallel with a
series branch of Rs(Vctl) and C(Vctl), the termination of Design of Compact
Broadband Phase Shifter with Constant Loss Variation (Section 2, Eq. (4))
without its inductor. ``ctl`` only sets Vctl = V(ctl, gnd) and draws no
current. openvaf compiles it in ``make`` into ``build/model/phase_term.osdi``,
which ngspice loads with ``pre_osdi``.

Ports and parameters
--------------------

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - Name
     - Kind
     - Description
   * - rf
     - inout
     - RF port, DC at ground through Rp
   * - ctl
     - input
     - control voltage, 0 to 3.3 V, no current
   * - gnd
     - inout
     - ground
   * - corner
     - string, "tt"
     - a locked corner of the limits (tt, tt_cold, tt_hot, ss_cold, ss_hot,
       ff_cold, ff_hot, sf_cold, sf_hot, fs_cold, fs_hot, passive_high_hot,
       passive_low_cold)
   * - nqs
     - integer, 0
     - 1 takes the tables of the acnqsmod = 1 copy of the thick-oxide cards,
       which exist at tt, ss_cold, ff_hot and sf_hot

A corner without a table, or nqs = 1 at a corner outside those four, stops
the simulation with a message. For example::

    .control
    pre_osdi build/model/phase_term.osdi
    .endc
    N1 rf ctl 0 phase_term_va
    .model phase_term_va phase_term corner="sf_hot" nqs=0

How it is made
--------------

``punvar model`` (``make model``, after ``make restored``) reads the Gamma
table that the rf deck gave on the restored netlist at every locked corner
on the kit cards and at the four NQS corners with the acnqsmod = 1 copy.
The restored netlist is ``signoff``'s rc extraction with each finger's drawn
junctions put back, the reference of every comparison after extraction. Rp
is the DC resistance from ``rf`` to ``gnd`` of the same netlist at each
corner, from an operating point with 1 V on ``rf``. At each of the 67
points of the control grid (0 to 3.3 V in 0.05 V steps), the admittance
into ``rf`` is taken from Gamma into 50 ohm, the rf deck's 50 fF detector
budget and 1/Rp are taken off, and the rest is written as Rs in series with
C at 2.44 GHz. Rp, Rs and C are rounded to four significant digits, and
the model interpolates Rs and C linearly between the grid points and holds
the end values outside 0 to 3.3 V.

Because the series form is fitted at 2.44 GHz, the model equals the
restored netlist at that frequency to the rounding, including the wiring
and junctions that the extraction holds. On the restored run of the
clean-clone ``.ci/run`` of the commit before the model, Rp is 541 ohm at
tt and 456.5 to 640.3 ohm over the corners (passive_low_cold and
passive_high_hot). At tt Rs is 4.13 to 4.87 ohm and C 0.42 to 1.70 pF
over the control range on the kit cards. With acnqsmod = 1, Rs reaches
59.5 ohm at tt where the channel forms, which is the channel loss that the
quasi-static kit cards do not show.

Validity
--------

The model holds at 2.44 GHz and small signal. Away from 2.44 GHz the
distributed channel and the wiring no longer reduce to one series branch,
and the figures drift from the block's. It does not model large-signal
behaviour (the varactor's capacitance moving with the RF swing and the
rectified drift of ``tune`` through the bias resistor), noise,
temperatures between the corners, mismatch, or the 50 fF detector budget,
which belongs to the bench and must be placed there, as the rf deck and
``xschem/phase_term_tb.sch`` do. The tables are those of the layout from
which they were fitted, so a new layout needs ``make restored`` and
``make model`` before the model is committed again.

Checks
------

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Check
     - Against
     - Result
   * - ``make model-check``, in ``.ci/run`` after ``make restored``
     - the committed model compiled by openvaf and run with the rf deck
       through OSDI at the 13 locked corners and, with nqs = 1, at the 4
       NQS corners, against the fresh restored runs at every point, within
       0.1 deg of phase and 0.01 dB of loss. A stale model, a missing
       corner, an unparsed line or an openvaf failure fails it.
     - In the clean-clone ``.ci/run`` of the commit that added the model,
       at most 0.0195 deg (ff_cold) and 0.00014 dB (passive_high_hot) on
       the kit cards and 0.0158 deg (sf_hot) and 0.00237 dB (ss_cold) with
       acnqsmod = 1, from the rounding to four digits.
   * - the second check of ``make model-check``
     - Gamma from the model's own Rp, Rs and C at tt and 1.65 V through
       Eq. (4) and Eq. (5) of ``punvar``, against the OSDI run of the model
       at that point with no load, within 0.01 deg and 0.001 dB.
     - In the same run, Rp 541 ohm, Rs 4.841 ohm, C 1.687 pF:
       -105.0455 deg and 1.64919 dB by the equations and -105.0455 deg and
       1.64920 dB by OSDI.

tests/model.test holds both checks' cases: a point turned by 0.101 and
0.099 deg and one moved by 0.0101 and 0.0099 dB, a model copy with one Rs
value of tt moved for 0.012 dB (a miss) and for 0.008 dB (a pass), a copy
without the sf_hot table (fails), a copy that openvaf can't compile
(fails), and for the second check copies with the branch's reactance sign
swapped or its capacitance taken at twice omega (both fail) and with C
moved in the contribution for 0.011 deg (fails) and 0.009 deg (passes).
The extraction of Rs and C is held against a direct evaluation of a known
Rp, Rs, C and load.
