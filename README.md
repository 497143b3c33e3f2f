# punvar

punvar designs `phase_term`, the phase-modulating termination of a 2.44 GHz backscatter tag on SKY130. The termination is a one-port between the antenna pad net `rf` and ground, whose reflection phase is set by the control voltage on `ctl` (0 to 3.3 V). It follows Design of Compact Broadband Phase Shifter with Constant Loss Variation (Section 2): a varactor of series loss Rs and capacitance C(Vctl), shunted by a resistor Rp that keeps the reflected amplitude nearly constant, without the paper's inductor.

The block as designed is the form single_n: one thick-oxide nFET varactor with source and drain on `rf` and its gates on the internal net `tune`, which a MIM bypass stacked over the array holds at RF ground while the bias resistor feeds it from `ctl`. Its parameters, in the keys of `design/phase_term.tcl` (written by `punvar size`), are:

| Keys | Value | Part |
|---|---|---|
| form | single_n | varactor from `rf` to `tune`, `tune` bypassed to `gnd` |
| device, w, l | sky130_fd_pr__nfet_g5v0d10v5, 5 um, 2 um | the varactor's fingers |
| fingers, rows | 56, 4 | the array |
| mim_model, mim_w, mim_l | sky130_fd_pr__cap_mim_m3_2, 32.31 um, 25.53 um | bypass from `tune` to `gnd`, once the fingers' oxide capacitance |
| rp_model, rp_w, rp_l | sky130_fd_pr__res_high_po_2p85, 2.85 um, 3.33 um | Rp from `rf` to `gnd`, about 523 ohm at tt on the Rp table of `punvar size` |
| rbias_model, rbias_w, rbias_l | sky130_fd_pr__res_xhigh_po_0p69, 0.69 um, 10 um | bias resistor from `ctl` to `tune` |
| nqs_kept | none | NQS rows that the trim of Rp held |

The floorplan model of `punvar size` gives a bounding box of 1727 um2, and the drawn abstract (`lef/phase_term.lef`) is 48.41 by 35.66 um.

punvar is a Tcl program run by tclsh. It writes the schematic, netlist, layout and abstract of the block from the design file, and the block is judged by `signoff`.

## Commands

| Command | Does |
|---|---|
| `make` | builds every view from source into `build/` |
| `make test` | runs the project's tests, ending with a line 'N passed, N failed' |

`.ci/run` installs what it uses, runs both commands, then `signoff run signoff/phase_term.toml`, `make restored`, `make model-check`, `make detector`, `make cace`, `make datasheet-check`, `make largesignal`, `make compare`, `make benchmark` and the NQS study (`make build/study/nqs_study_tables.rst`, whose summary table it prints), and prints `signoff/pending`. The other targets:

| Target | Does |
|---|---|
| `make views` | copies the built schematic, symbol, testbench, netlist, LEF and CACE datasheet with its templates over `xschem/`, `netlist/`, `lef/` and `cace/` after a design change |
| `make fits` | copies the built fit tables and their report over `data/fits/` and `doc/characterisation_tables.rst` |
| `make size` | copies the sized design, the trade table and the form comparison over `design/phase_term.tcl`, `doc/sizing_tables.rst` and `doc/forms_tables.rst` |
| `make model-check` | after `make restored`: compiles the committed model, runs it through OSDI at every locked corner and, with nqs = 1, at the NQS corners against the restored runs (within 0.1 deg and 0.01 dB at every point), and holds its own Rp, Rs and C through Eq. (4) and (5) against its OSDI run at tt and 1.65 V (within 0.01 deg and 0.001 dB) |
| `make cace` | after `make restored`: CACE's figures on the schematic netlist, from the CACE run that `make` makes, held against the rf and leak decks on the same netlist within 0.05 deg, 0.005 dB and 0.001 nA (doc/cace.rst) |
| `make datasheet` | copies the datasheet's part from committed inputs over `doc/phase_term_design.rst` |
| `make datasheet-runs` | after `signoff run` and `make restored`: writes the datasheet's part from the runs over `doc/phase_term_runs.rst` and its plots over `doc/plots/` |
| `make datasheet-check` | after `signoff run` and `make restored`: writes that part again from the fresh runs and holds it against the committed one within 0.05 deg, 0.005 dB, 0.001 nA, 0.5 fF and 0.5 ns; runs the rf deck with the least extra capacitance at rf, where the phase range must come out at 45 deg; and holds the simulated control step within 25 % of the hand calculation |
| `make build/cace/venv/bin/cace` | installs CACE 2.13.0 into a virtual environment under `build/` |
| `make model` | after `make restored`, outside CI: writes the model from the restored runs over `models/phase_term.va` |
| `make restored` | after `signoff run`: extracts the layout with `signoff extract`, puts the drawn junctions back with `punvar restore`, and runs the rf and leak decks on that netlist at every locked corner and, at tt, ss_cold, ff_hot and sf_hot, with a run-time copy of the thick-oxide cards set to acnqsmod = 1, and the rf deck at the 30 crossings of the crossing grid, saving each rf run's Gamma table under `build/restored/gamma/`; fails on a binding rf row missed on the kit cards or an NQS row that the design file names as kept by the trim |
| `make compare` | after `make restored`: the design's predictions against the restored netlist and `signoff`'s figures, its NQS predictions against the restored NQS runs, and the floorplan check on two extracted floorplans of the first block and on the drawn test design of each form (tests/cases/forms) at three Rp values; a difference beyond its goal is printed as a miss, a missing or garbled input fails |
| `make benchmark` | one bisection on the fit tables against the same bisection on ngspice, timed; fails when they differ by more than 1 deg |
| `make study` | the NQS study, its tables copied over `doc/nqs_study_tables.rst` |
| `make detector` | after `make restored`: the detector's benches at every locked corner with the restored netlist at `rf` (`RESTORED=FILE` names another), held against its targets, its hand calculation (within 30 %) and the committed `doc/detector_tables.rst` (within 0.05 mV, 0.05 us, 0.5 nA and 0.5 fF) |
| `make detector-runs` | after `make restored`, outside CI: the same benches, their tables written over `doc/detector_tables.rst` |
| `make detector-views` | copies the built design file, schematic, netlist and search tables of the detector over the committed ones after a change |
| `make largesignal` | after `make restored`: the large-signal study's calibration, its comparison with the rf deck at tt and the largest available power at tt, sf_hot and the worst crossing, held against the committed study `data/largesignal.tcl` (`RESTORED=FILE` names another restored netlist) |
| `make largesignal-all` | after `make restored`, outside CI: the same with the comparison at every locked corner and the bisection at every locked corner and every crossing of the crossing grid, its figures copied over `data/largesignal.tcl`, from which `punvar datasheet-runs` takes the datasheet's largest input power |
| `make largesignal-forms` | after `make`, outside CI: the study at every locked corner on the lumped schematic of each form's candidate, the form comparison's large-signal column copied over `doc/forms_large_tables.rst` |
| `make crossings` | outside CI: the restored netlist at the 30 crossings and with the control cut to 0 to 3.0 V at the worst crossing of each rf row, its tables copied over `doc/crossings_tables.rst` |
| `make clean` | removes `build/` |

The NQS rows (loss variation at most 1.0 dB and mean loss at most 3.0 dB at the NQS corners) are the project's own; the kit cards gate sign-off.

## Equations

`punvar rp`, `punvar loss` and `punvar range` evaluate Section 2 of Design of Compact Broadband Phase Shifter with Constant Loss Variation for a series branch Rs + jX shunted by Rp, with X = omega L - 1/(omega C). Values are given in ohm, farad, henry and hertz. Z0 defaults to 50 ohm and the frequency to 2.44 GHz.

| Command | Prints |
|---|---|
| `punvar rp --rs OHM [--z0 OHM]` | the balancing Rp of Eq. (7) |
| `punvar loss --rs OHM [--z0 OHM]` | the constant loss of Eq. (8), -10 log10 \|Gamma\|^2 in dB |
| `punvar range --rs OHM --cmin F --cmax F [--rp OHM] [--l H] [--freq HZ] [--z0 OHM]` | the phase range of Eq. (9), from Eq. (5) with `--rp` and from Eq. (2) without |

For example, `punvar rp --rs 2.5` prints Rp = 1002.5 ohm and `punvar loss --rs 2.5` prints loss = 0.8671 dB. Eq. (2) and (5) give the phase of the transmission through a quadrature hybrid closed by two such terminations, which lags the phase of Gamma by 90 deg. Their arctangent form holds only while the real part of the numerator of Eq. (1) or (4) is negative (for Type 1, Rs below Z0), and the tool refuses values past that limit.

## Characterisation

`punvar characterise` simulates the unit cell of each form (pair_n, single_n, pair_p, single_p), a pair's as a one-port from `rf` and a single's as a two-port from `rf` and `tune` without its bypass and bias resistor, at every corner of `signoff/phase_term.limits.toml`, over the control grid, for finger widths of 2, 3, 5 and 7 um and gate lengths of 0.5 to 2 um. It makes one ngspice run per device and model section, and one per device at each NQS corner (tt, ss_cold, ff_hot and sf_hot) with a run-time copy of the cards set to acnqsmod = 1, in a pool of `nproc` workers, and prints the run count and the wall time. The nfet runs on the kit cards also measure the kit's res_high_po widths at three lengths for the Rp table. The tables go to `build/fits/`, and `punvar report characterisation` writes their summary. `doc/characterisation.rst` describes the cells, the kit and physical loss models and their checks.

| Command | Does |
|---|---|
| `punvar characterise [--limits FILE] [--out DIR] [--runs DIR] [--kit NAME] [--workers N]` | the fit tables, from the kit under `$PDK_ROOT` |
| `punvar report characterisation [--fits DIR] --out FILE` | the tables of the characterisation report |
| `punvar restore [--extracted FILE] [--design FILE] [--workers N] ...` | the restored netlist, its figures at every corner and the NQS figures |
| `punvar crossings [--extracted FILE] [--design FILE] [--cut VOLTS] [--workers N] ...` | the restored netlist at the 30 crossings of the five transistor sections with typical, high and low passives at -40 and 125 C, and with the control cut to 0 to 3.0 V at the worst crossing of each rf row |
| `punvar sections [--design FILE] [--runs DIR] [--kit NAME] [--workers N]` | the design's finger with acnqsmod = 1 against four series sections of L/4 on the kit card, at tt |

## Sizing

`punvar size` searches the four forms (pair_n, pair_p, single_n and single_p) over six gate lengths, four finger widths and, for the singles, seven bypass ratios (0.5 to 4.5 times the fingers' oxide capacitance, taken lower while the winner sits at the least) for the smallest finger count that meets every binding rf row at every locked corner with the guard bands of `design/margins.tcl`, predicting each candidate from the fit tables with the floorplan wiring and, for a single, its cap_mim_m3_2 bypass added. It runs no simulation. The searches are shared among `--workers` processes. The least block area (the floorplan's bounding box with Rp and any bypass) wins, the smaller NQS loss variation breaks a tie. The design file gets the least block of the forms that the layout script draws (all four), and the winner over all four forms is printed beside it. The design's Rp is trimmed over the kit's res_high_po widths and lengths. The trim keeps every kit row and every NQS row that the untrimmed Rp meets, each with the guard band of its kit row, and the design file names the NQS rows it kept (`nqs_kept`). It prints the predicted loss variation of the rp_quarter fault and its wall time, and writes the design, the trade table and every search result under `build/size/`. `punvar forms` then writes each form's smallest passing candidate (or best failing one) as an xschem schematic, netlists it, gives it the floorplan model's lumps and runs it at every corner beside its prediction, and writes the form comparison under `build/forms/`. The Sizing and Device forms documents describe the method, the floorplan models and their checks.

| Command | Does |
|---|---|
| `punvar size [--margins FILE] [--fits DIR] [--limits FILE] [--design FILE] [--table FILE] [--results FILE] [--workers N]` | the sized design, the trade table and the search results |
| `punvar forms [--results FILE] [--fits DIR] [--limits FILE] [--table FILE] [--out DIR] [--runs DIR] [--kit NAME] [--workers N]` | each form's candidate as a lumped schematic run against its prediction, and the form comparison |
| `punvar compare [--design FILE] [--workers N] ...` | predictions against the restored netlist and signoff's figures, and the floorplan check |
| `punvar benchmark [--workers N]` | one bisection on the tables and on ngspice, timed |
| `punvar study [--attempts FILE] [--fits DIR] [--table FILE] [--out DIR] [--workers N] ...` | the NQS study: each attempt of `design/nqs_attempts.tcl` as `punvar size` searches its geometry, predicted and run as a lumped schematic on the kit cards at every corner, with acnqsmod = 1 and with its fingers cut into series sections at the NQS corners, and the best attempt drawn, extracted and restored; the tables go to `build/study/nqs_study_tables.rst` |

## Detector

The 3.3 V wake-up envelope detector shares `rf` with the termination and is sized and measured over the locked corners only; its layout is for the next release. The carrier reaches the source of a common-gate thick-oxide nFET in weak inversion through a MIM capacitor, and a pFET current-source load turns the rise of its mean drain current into a fall of `out`. Its targets are the project's own: input capacitance at 2.44 GHz at most 50 fF, supply current at most 100 nA, output step at least 5 mV for -40 dBm available at the pad and a 10 to 90 % rise of at most 10 us, each at the worse of Vctl = 0 and 3.3 V. The rise is that of `out` with nothing attached. A load on `out` lengthens it in proportion to the node's capacitance, so with an ordinary comparator input attached the rise misses its 10 us target. The Envelope detector document gives the circuit, its sizes, its figures and its open points, among them that the output step target is not met under mismatch and that the output noise is not characterised.

| Pin | Direction | Description |
|---|---|---|
| rf | inout | the antenna pad, shared with `phase_term` |
| out | output | falls by the output step when a carrier arrives |
| vdd | inout | 3.3 V |
| gnd | inout | ground and substrate |

| Command | Does |
|---|---|
| `punvar detector [--block FILE] [--limits FILE] [--design FILE] [--schematic FILE] [--table FILE] [--runs DIR] [--kit NAME] [--workers N]` | the search over load length and reference resistor on the block's schematic netlist at every locked corner; writes the design file, the schematic and the search's tables (by default under `build/views/`) |
| `punvar detector-runs [--restored FILE] [--netlist FILE] [--out FILE] ...` | the benches `benches/detector_input.sp`, `detector_output.sp` and `detector_rectify.sp` at every locked corner with the restored netlist at `rf`, and their tables |
| `punvar detector-check [--restored FILE] [--netlist FILE] [--committed FILE] ...` | the same, held against the targets, the hand calculation and the committed tables |
| `punvar detector-envelope [--corner NAME] [--vctl VOLTS] [--restored FILE] ...` | outside CI: the benches' output step at one corner and control state against a 25 us transient of the detector with the carrier at 2.44 GHz (about 12 minutes) |

`make` builds `design/detector.tcl`, `xschem/detector.sch`, `netlist/detector.spice` and `doc/detector_sizing.rst` under `build/views/` (the search takes about 95 s on 2 cores), `make detector-views` copies them over the committed ones, and `signoff`'s [[rebuilt]] entries hold the committed copies equal to them.

## Large-signal study

`punvar largesignal` drives `rf` from the 50 ohm source of `benches/phase_term_large.sp` in a transient and takes Gamma = 2 V(rf) / V(src) - 1 from the 2.44 GHz fundamentals of both. The source's open-circuit amplitude is 2 sqrt(2 Z0 P) for an available power P, so a matched load sees sqrt(2 Z0 P). The transient's largest step is 1/64 of a period (6.4 ps), its waveforms are interpolated onto the same step, and the fundamental is the Fourier component of a window of 8 whole periods (512 samples). The 12 control points from 0 to 3.3 V in steps of 0.3 V are looped inside one ngspice run per corner and power.

Under drive the varactor's mean charge moves as the source starts and the block rectifies a little, so `tune` leaves its control point and comes back only with the time constant of the bias resistor and the capacitance on `tune`, about 260 carrier periods at tt. Two successive windows can then agree within a twentieth of a degree while the phase still has over a degree to go: on the restored netlist of the 56-finger block, a rule of two agreeing windows alone read the largest power at sf_hot and sf_low_hot 2 dB high against runs held for 1200 periods. So each control point first runs two probes of 6 periods, one from the point and one with the control 10 mV below it until 1 ps, and takes the drift of Gamma from periods 2 to 4 to periods 4 to 6 of each. The drift is near linear in the start and zero where `tune` starts where it settles, so a third probe runs where the line through the first two puts the drift at zero, and the transient starts where the line through the third and the nearer of the first two does (the start is moved only where the first two drifts differ by more than 1e-5, that is where Gamma follows `tune`). The first two probes also give the slow mode's time constant: the change of Gamma between them over the change of their drifts is q / (1 - q), q being what is left of the slow mode after a probe window, and after a window of 8 periods what is still to come is the change between two windows times q8 / (1 - q8), the spread, with q8 = q^4. A point has settled when two successive windows of 8 periods, counted after a lead of 2 periods that holds the source's switching on, agree within 0.05 deg and 0.005 dB over the spread (at least 1), and its Gamma is that of the later window of the first such pair. The bench leaves a point once its last two windows agree and stops it at the last whole window within 400 periods; `punvar largesignal` judges the settling again from the written waveform and probes.

A level at which a point has not settled by the limit does not hold, since its figures are not known, and is reported as missing `settling` with the points named; in the calibration and the comparison at -40 dBm such a point fails the run. A level holds when the phase range, loss variation and mean loss of the settled points meet the binding rows of the limits file over the whole control range and with the control cut to 3.0 V (the first 11 points), as the datasheet's figures are taken. The largest available power at which a level holds is found per corner by bisection on whole dBm between -20 and +10 dBm, five runs a corner, each started as the one before it ends and queued behind the runs already waiting, so that three corners share two workers. It is reported as at least +10 dBm where +10 dBm holds, and a corner that misses a row at -20 dBm fails the run. With `--committed` the largest power of each corner and the binding figures at it are held against the committed study: the same power and bound, and the figures within 0.05 deg and 0.005 dB.

`punvar largesignal-hold` holds the settling rule against a second simulation: the study's level run at one corner and power beside the same 12 points run for a fixed count of periods with no start moved and bounds that never agree, each point's Gamma taken from the last window. At sf_hot and -6 dBm, held for 1200 periods, the rule's points were within 0.03 deg of the held ones and its phase range 44.23 against 44.26 deg (review runs of the same decks before the command was written); the command's own runs and the study's figures are in the large-signal study's report (Large-signal study, Second simulation).

Two checks come with it. A 50 ohm resistor in place of the block must see 0.1 V of fundamental at `rf` at -10 dBm within 0.1 dB, and the figures at -40 dBm must agree with those of the rf deck, run on the same 12 points, within 0.3 deg and 0.02 dB. The checks, the figures of every run and the largest power per corner go to `build/largesignal/largest.tcl`.

| Command | Does |
|---|---|
| `punvar largesignal [--restored FILE] [--limits FILE] [--corners NAMES] [--check NAMES] [--committed FILE] [--out DIR] [--runs DIR] [--kit NAME] [--workers N]` | the calibration, the comparison at -40 dBm at the `--check` corners (tt unless given) and the bisection at the `--corners` corners (tt, sf_hot and worst unless given), held against `--committed` where given; names are separated by commas and are locked corners, crossings of the crossing grid, `locked` for every locked corner, `grid` for every crossing or `worst` for the crossing with the least extra capacitance at `rf`, found as the datasheet finds it from the Gamma tables beside the restored netlist |
| `punvar largesignal-forms [--forms NAMES] [--lumped DIR] [--limits FILE] [--table FILE] [--out DIR] [--runs DIR] [--kit NAME] [--workers N]` | the study at every locked corner on the lumped schematic of each named form (all four unless given) under `--lumped` (`build/forms/`), each form's figures or its study's failure under `--out`, then the table of every form's least largest power with the corners that set it, written from all four forms' studies there |
| `punvar largesignal-hold [--restored FILE] [--limits FILE] [--corner NAME] [--power DBM] [--periods N] [--runs DIR] [--kit NAME] [--workers N]` | the study's level run at one corner and power (sf_hot and -6 dBm unless given) beside the same points held for N periods (1200 unless given), point by point |

## Tools

The flow needs tclsh with tcltest, make, patch, ngspice, openvaf, Magic, xschem, KLayout, Netgen, Python 3 with venv (for CACE, which `.ci/run` installs) and `signoff`, with the sky130A kit under `$PDK_ROOT`. The equation tests also need Python 3 with sympy, which `.ci/run` installs. `signoff` runs DRC, LVS, extraction and the specification table over corners and mismatch on the extracted netlist. Its last line gives the verdict, and only a last line of SIGNOFF PASS means the block is signed off. SIGNOFF OPEN means every failing item is listed in `signoff/pending` with its reason.

## Pins

| Pin | Direction | Description |
|---|---|---|
| rf | inout | RF port, DC at ground through Rp, referenced to 50 ohm |
| ctl | input | control voltage, 0 to 3.3 V, high impedance |
| gnd | inout | ground and substrate |

## Views

| View | Path | Made by |
|---|---|---|
| parameters | design/phase_term.tcl | `punvar size` |
| schematic | xschem/phase_term.sch | `punvar schematic` |
| symbol | xschem/phase_term.sym | `punvar schematic` |
| testbench through the symbol | xschem/phase_term_tb.sch | `punvar schematic` |
| netlist | netlist/phase_term.spice | `punvar netlist`, xschem in batch |
| layout | build/gds/phase_term.gds, not committed | layout/phase_term.tcl in Magic |
| abstract | lef/phase_term.lef | layout/phase_term.tcl, Magic's `lef write` |
| datasheet | doc/phase_term.rst with doc/phase_term_design.rst (rebuilt), doc/phase_term_runs.rst and doc/plots/*.svg (after the runs) | `punvar datasheet-design`, `punvar datasheet-runs` |
| CACE datasheet | cace/phase_term.yaml, cace/templates/*.sch, and cace/scripts/rf_figures.py, a committed source that CACE runs after each rf run | `punvar datasheet` |
| behavioural model | models/phase_term.va, compiled into build/model/phase_term.osdi | `punvar model` from the restored netlist, openvaf (doc/model.rst) |

`punvar schematic [DESIGN] [-o SCH]` writes the schematic and, beside it, the symbol and the testbench. The symbol has `rf` and `gnd` on the left and `ctl` on the right, in the pin order of the netlist's .subckt line, and names the form, the fingers and Rp. The testbench places it with the rf deck's 50 ohm source at `rf`, the 50 fF detector budget and the source on `ctl`, and holds the deck's control section as a code block; netlisted by xschem in batch and run at tt it gives the rf deck's figures (tests/schematic.test). `punvar netlist` puts the testbench's folder first on xschem's library path, so the symbol is found there; the xschem GUI finds it when started in `xschem/` or with that folder on its library path.

`signoff`'s [[rebuilt]] entries hold the committed schematic, symbol, testbench, netlist, LEF, CACE datasheet with its templates and the datasheet's part from committed inputs equal to the ones `make` builds. The datasheet's part from the runs is held by `make datasheet-check`. The model comes from the extracted layout, so it is not rebuilt; `make model-check` holds it against the fresh restored runs.

## Files

| Path | Contents |
|---|---|
| bin/punvar | the command (`figures`, `rp`, `loss`, `range`, `characterise`, `report`, `restore`, `crossings`, `compare`, `size`, `forms`, `model`, `model-check`, `datasheet`, `datasheet-design`, `datasheet-runs`, `datasheet-check`, `cace-run`, `cace`, `benchmark`, `sections`, `study`, `largesignal`, `schematic`, `netlist`, `detector`, `detector-runs`, `detector-check`, `detector-envelope`) |
| lib/punvar/ | the Tcl package, one module a file (see Package) |
| design/phase_term.tcl | the block's parameters, generated by `punvar size` |
| design/margins.tcl | the guard bands of the sizing |
| design/nqs_attempts.tcl | the attempts of the NQS study, each a geometry of the search |
| design/detector.tcl | the envelope detector's parameters, generated by `punvar detector` |
| layout/phase_term.tcl | the Magic script that draws the layout of any of the four forms from the design file and writes GDS and LEF |
| xschem/, netlist/, lef/, models/, cace/ | committed views, generated (see Views) |
| data/fits/ | the cell fit tables and the Rp table, generated |
| benches/ | the ngspice decks that `signoff` runs, and the large-signal deck of `punvar largesignal` |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet (phase_term.rst, with its two generated parts and plots/), the design review table (design_review.rst), the report on the first layout (first_layout.rst), the characterisation (characterisation.rst), the sizing (sizing.rst), the device forms (forms.rst, with its generated tables and the generated large-signal column forms_large_tables.rst), the NQS study (nqs_study.rst, with its generated tables), the crossing grid (crossings.rst, with its generated tables), the behavioural model (model.rst), the CACE datasheet (cace.rst), the envelope detector (detector.rst, with its generated tables), the large-signal study (largesignal.rst) and the stretch rows (stretch.rst) |
| data/largesignal.tcl | the large-signal study's figures at every locked corner and crossing, written by `make largesignal-all` |
| tests/ | tcltest files, own cases in tests/cases, fixtures in tests/fixtures |

## Package

The modules of `lib/punvar/` name each other in one direction, lower first, and a module may call only the modules before it. A reader, goal or table writer that two layers need lives in the lower one. `tests/modules.test` holds the order and fails on a reference against it.

| Layer | Modules |
|---|---|
| numbers and readers | complex, rtps, corners (the limits file, its corners and rows), figures (rf figures, worst values and reStructuredText tables), ngspice, junctions (netlist cards), geometry, design (design and margins files, the prediction goals) |
| device data | characterise, fits (the fit files and folders, and their direct check), report |
| models | floorplan, capacitance, predict |
| searches | forms, size, detector |
| writers | schematic (and the lumped netlists), model (the Verilog-A model and its checks), datasheet (the CACE datasheet, the datasheet's two parts and their plots) |
| runs on drawn layouts | restore, compare (and the form comparison's runs, the CACE run and the datasheet check), sections, study, largesignal, benchmark |
| command line | cli |

The detector module sizes the envelope detector; its schematic writer is in schematic and the runs of its benches with the restored block at `rf` are in compare.
