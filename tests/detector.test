package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require punvar

set cases [file join $root tests cases detector]
set runs [file join $root build tests detector]
set committed [punvar::detector::load [file join $root design detector.tcl]]
set output_log [punvar::ngspice::read_text [file join $cases output_tt.txt]]
set input_log [punvar::ngspice::read_text [file join $cases input_tt.txt]]
set rectify_log [punvar::ngspice::read_text [file join $cases rectify_tt.txt]]

# the case logs read, and the figures of the case with the output and
# rectify results given
proc case_figures {output rectify {loose 0}} {
    global input_log
    return [punvar::detector::figures [punvar::detector::read_input case $input_log] $output $rectify 27 $loose]
}

proc case_output {} {
    global output_log
    return [punvar::detector::read_output case $output_log]
}

proc case_rectify {} {
    global rectify_log
    return [punvar::detector::read_rectify case $rectify_log]
}

# a figure of a worst dictionary moved to value
proc worst_with {figure value} {
    set worst [dict create cin_ff {20.0 tt 0} supply_na {60.0 ff_hot 0} step_mv {8.0 fs_hot 3.3} \
        rise_us {8.0 passive_high_hot 0}]
    dict set worst $figure [list $value tt 3.3]
    return $worst
}

proc passes {worst figure} {
    foreach row [punvar::detector::verdict $worst] {
        if {[lindex $row 0] eq $figure} {
            return [lindex $row end]
        }
    }
    error "no row of $figure"
}

# one control state's figures
proc state {cin supply step rise} {
    return [dict create cin_ff $cin supply_na $supply step_mv $step rise_us $rise]
}

# the case log with one printed line replaced
proc log_with {text from to} {
    if {[string first $from $text] < 0} {
        error "the case log has no \"$from\""
    }
    return [string map [list $from $to] $text]
}

# the targets, a case just past each

test detector-cin-past {51 fF at one corner misses the input capacitance target} -body {
    passes [worst_with cin_ff 50.01] cin_ff
} -result 0

test detector-cin-within {49.99 fF meets it} -body {
    passes [worst_with cin_ff 49.99] cin_ff
} -result 1

test detector-supply-past {100.01 nA misses the supply current target} -body {
    passes [worst_with supply_na 100.01] supply_na
} -result 0

test detector-supply-within {99.99 nA meets it} -body {
    passes [worst_with supply_na 99.99] supply_na
} -result 1

test detector-step-past {4.99 mV misses the output step target} -body {
    passes [worst_with step_mv 4.99] step_mv
} -result 0

test detector-step-within {5.01 mV meets it} -body {
    passes [worst_with step_mv 5.01] step_mv
} -result 1

test detector-rise-past {10.01 us misses the rise target} -body {
    passes [worst_with rise_us 10.01] rise_us
} -result 0

test detector-rise-within {9.99 us meets it} -body {
    passes [worst_with rise_us 9.99] rise_us
} -result 1

test detector-guarded {with the guard bands 8.6 us of rise and 5.9 mV of step miss, 8.4 us and 6.1 mV meet} -body {
    set rows {}
    foreach {figure value} {rise_us 8.6 step_mv 5.9 rise_us 8.4 step_mv 6.1} {
        foreach row [punvar::detector::verdict [worst_with $figure $value] 1] {
            if {[lindex $row 0] eq $figure} {
                lappend rows [lindex $row end]
            }
        }
    }
    set rows
} -result {0 0 1 1}

# the worse control state and the worst corner, both orders

test detector-worse-first {the smaller step and the larger of the rest, taken from the first state} -body {
    punvar::detector::worse [dict create 0 [state 18 60 4 9] 3.3 [state 17 59 6 8]]
} -result {cin_ff {18 0} supply_na {60 0} step_mv {4 0} rise_us {9 0}}

test detector-worse-last {the same taken from the last state} -body {
    punvar::detector::worse [dict create 0 [state 17 59 6 8] 3.3 [state 18 60 4 9]]
} -result {cin_ff {18 3.3} supply_na {60 3.3} step_mv {4 3.3} rise_us {9 3.3}}

test detector-worst-first {the worst corner of each figure, the first in the dictionary} -body {
    punvar::detector::worst [dict create \
        fs_hot {cin_ff {19 0} supply_na {70 0} step_mv {7 3.3} rise_us {9 0}} \
        tt {cin_ff {18 0} supply_na {60 0} step_mv {12 3.3} rise_us {8 0}}]
} -result {cin_ff {19 fs_hot 0} supply_na {70 fs_hot 0} step_mv {7 fs_hot 3.3} rise_us {9 fs_hot 0}}

test detector-worst-last {the same with the worst corner last} -body {
    punvar::detector::worst [dict create \
        tt {cin_ff {18 0} supply_na {60 0} step_mv {12 3.3} rise_us {8 0}} \
        fs_hot {cin_ff {19 0} supply_na {70 0} step_mv {7 3.3} rise_us {9 0}}]
} -result {cin_ff {19 fs_hot 0} supply_na {70 fs_hot 0} step_mv {7 fs_hot 3.3} rise_us {9 fs_hot 0}}

test detector-worse-empty {no control state is an error} -body {
    punvar::detector::worse {}
} -returnCodes error -result {no control state holds cin_ff}

test detector-worst-inf {an unsettled rise of Inf is the worst} -body {
    lindex [dict get [punvar::detector::worst [dict create \
        tt {cin_ff {18 0} supply_na {60 0} step_mv {12 3.3} rise_us {Inf 0}} \
        ff_hot {cin_ff {18 0} supply_na {60 0} step_mv {12 3.3} rise_us {9 0}}]] rise_us] 1
} -result tt

# the bench logs

test detector-read-output {the output bench's log holds the quiescent point, both states and the response} -body {
    set read [case_output]
    list [lsort [dict keys $read]] [lsort [dict keys [dict get $read 3.3]]]
} -result {{0 3.3 quiescent response} {drain_deg drain_mv gate_deg gate_mv pad_mv source_mv}}

test detector-read-rectify {the rectify bench's log holds the copy's current, its slopes and both states} -body {
    set read [case_rectify]
    list [lsort [dict keys $read]] [dict get $read 3.3]
} -result {{0 3.3 quiescent slope} {rectified_pa 6.6110000e+01}}

test detector-read-rectify-missing {a rectify log without the high state fails} -body {
    punvar::detector::read_rectify case [log_with $rectify_log "point high\n" ""]
} -returnCodes error -result {ngspice run case line 11: rectified_pa is printed twice for point low}

test detector-read-rectify-garbled {a garbled gate slope current fails} -body {
    punvar::detector::read_rectify case [log_with $rectify_log "gate_above_na = " "gate_above_na = 4.1x"]
} -returnCodes error -match glob -result {ngspice run case line *: gate_above_na is "4.1x*", not a number}

test detector-read-output-missing {a log without the pad's amplitude at Vctl = 3.3 V fails} -body {
    set text [split $output_log \n]
    set last [lsearch -all -glob $text {pad_mv = *}]
    punvar::detector::read_output case [join [lreplace $text [lindex $last end] [lindex $last end]] \n]
} -returnCodes error -result {run case printed no pad_mv at point "vctl 3.3"}

test detector-read-output-garbled {a value that is not a number fails} -body {
    punvar::detector::read_output case [log_with $output_log "supply_na = " "supply_na = nan"]
} -returnCodes error -match glob -result {ngspice run case line *: supply_na is "nan*", not a number}

test detector-read-output-state {a log without the point of Vctl = 0 fails} -body {
    punvar::detector::read_output case [log_with $output_log "point vctl 0\n" "point vctl 0.5\n"]
} -returnCodes error -result {run case printed no point "vctl 0"}

test detector-read-input {the input bench's log holds both states, the phase folded into one turn} -body {
    set read [punvar::detector::read_input case $input_log]
    list [lsort [dict keys $read]] [expr {abs([dict get $read 0 phase_deg]) < 180}]
} -result {{0 3.3} 1}

test detector-read-input-missing {an input log without the capacitance fails} -body {
    punvar::detector::read_input case [regsub -line {^cin_ff = .*$} $input_log ""]
} -returnCodes error -result {run case printed no cin_ff at point "vctl 0"}

test detector-read-empty {an empty log fails} -body {
    punvar::detector::read_output case ""
} -returnCodes error -result {run case printed no point "quiescent"}

# the figures of one corner

test detector-figures-case {the case logs give every target's figure at both states} -body {
    lsort [dict keys [dict get [case_figures [case_output] [case_rectify]] 0]]
} -result {cin_ff current_na degeneration drain_mv gate_slope gin_us loss_db pad_mv phase_deg rectified_pa rise_us rout_mohm slope source_mv step_mv supply_na}

test detector-figures-step {the case's step at Vctl = 3.3 V is the rectified current over the degeneration through the output resistance} -body {
    set state [dict get [case_figures [case_output] [case_rectify]] 3.3]
    format %.4f [expr {[dict get $state rectified_pa] / [dict get $state degeneration] * [dict get $state rout_mohm] \
        * 1e-3 - [dict get $state step_mv]}]
} -result 0.0000

test detector-figures-unsettled {an output still moving at the end of its response fails} -body {
    set output [case_output]
    dict set output response middle_v 1.9
    case_figures $output [case_rectify]
} -returnCodes error -result {the output had not settled at the end of its response}

test detector-figures-unsettled-loose {in the search an unsettled output reads as a rise of Inf} -body {
    set output [case_output]
    dict set output response middle_v 1.9
    dict get [case_figures $output [case_rectify] 1] 0 rise_us
} -result Inf

test detector-figures-rising {an output that rises under the probe fails} -body {
    set output [case_output]
    dict set output response end_v [expr {[dict get $output response start_v] + 0.01}]
    case_figures $output [case_rectify]
} -returnCodes error -match glob -result {the output rose by * V when the probe drew current from it}

test detector-figures-order {a 90 % crossing before the 10 % one fails} -body {
    set output [case_output]
    dict set output response t90_us 0.05
    case_figures $output [case_rectify]
} -returnCodes error -match glob -result {the response crossed 90 % at 0.05 us, not after 10 % at * us}

test detector-figures-negative {a carrier that lowers the copy's current fails} -body {
    set rectify [case_rectify]
    dict set rectify 0 rectified_pa -3.0
    case_figures [case_output] $rectify
} -returnCodes error -result {the carrier at Vctl 0 lowered the copy's current by 3.0 pA}

test detector-figures-slope {a copy whose current rises with its source fails} -body {
    set rectify [case_rectify]
    dict set rectify slope above_na 50.0
    case_figures [case_output] $rectify
} -returnCodes error -result {the copy's currents 4.1962400e+01 and 50.0 nA do not fall as the terminal moves}

# the source slope and the hand calculation

test detector-slope {currents 2 mV apart in the ratio exp(4 mV / 1.5 Ut) give n = 1.5} -body {
    set ut [punvar::detector::thermal_volts 27]
    format %.6f [punvar::detector::slope 40.0 [expr {40.0 * exp(-4e-3 / (1.5 * $ut))}] 27]
} -result 1.500000

test detector-slope-rising {currents that rise with the source fail} -body {
    punvar::detector::slope 39.0 40.0 27
} -returnCodes error -result {the copy's currents 39.0 and 40.0 nA do not fall as the terminal moves}

test detector-slope-garbled {a zero current fails} -body {
    punvar::detector::slope 40.0 0 27
} -returnCodes error -result {the copy's currents 40.0 and 0 nA do not fall as the terminal moves}

test detector-hand {40 nA, 3 mV of swing and n = 1.5 at 27 C give 59.79 pA and, through 200 Mohm, 11.958 mV} -body {
    lassign [punvar::detector::hand 40.0 3.0 1.5 27 1.0 200.0] x pa mv
    list [format %.5f $x] [format %.2f $pa] [format %.3f $mv]
} -result {0.07732 59.79 11.958}

test detector-hand-degeneration {the drop through R_SRC divides the step} -body {
    format %.3f [lindex [punvar::detector::hand 40.0 3.0 1.5 27 1.06 200.0] 2]
} -result 11.281

test detector-agreement-past {a hand step 31 % over the bench's misses} -body {
    punvar::compare::detector_agrees {hand_mv 13.1 bench_mv 10.0}
} -result 0

test detector-agreement-within {29 % under passes} -body {
    punvar::compare::detector_agrees {hand_mv 7.1 bench_mv 10.0}
} -result 1

test detector-agreement-half {a factor of 2 misses} -body {
    punvar::compare::detector_agrees {hand_mv 5.0 bench_mv 10.0}
} -result 0

# the drive, the design file and the netlists

test detector-amplitude {-40 dBm available from 50 ohm is 6.3246 mV open circuit} -body {
    format %.4e [punvar::detector::source_amplitude -40]
} -result 6.3246e-03

test detector-bench-amplitude {the output bench drives the pad at -40 dBm available} -body {
    set text [punvar::ngspice::read_text [file join $root benches detector_output.sp]]
    regexp -line {^VS src 0 dc 0 ac (\S+)$} $text -> amplitude
    expr {abs($amplitude / [punvar::detector::source_amplitude $punvar::detector::power_dbm] - 1.0) < 1e-4}
} -result 1

test detector-design-round-trip {the design text read back is the design} -body {
    set path [makeFile [punvar::detector::design_text $committed "a test"] round_trip.tcl]
    expr {[punvar::detector::load $path] eq $committed}
} -result 1

test detector-design-missing-key {a design without the load length fails} -body {
    set path [makeFile [string map {"    p_l " "    q_l "} [punvar::detector::design_text $committed "a test"]] \
        no_load.tcl]
    punvar::detector::load $path
} -returnCodes error -match glob -result {detector design * has no p_l}

test detector-design-absent {a design file that is not there fails} -body {
    punvar::detector::load [file join $cases absent.tcl]
} -returnCodes error -match glob -result {detector design * can't be read}

test detector-design-first-line {the committed design says that punvar detector generated it} -body {
    string match "# generated by punvar detector *" \
        [lindex [split [punvar::ngspice::read_text [file join $root design detector.tcl]] \n] 0]
} -result 1

# the committed netlist's cards, continuation lines joined, as a sorted list
proc cards {text} {
    set cards {}
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            lset cards end "[lindex $cards end] [string trim [string range $line 1 end]]"
        } elseif {[string match X* $line]} {
            lappend cards [string trim $line]
        }
    }
    return [lsort $cards]
}

test detector-netlist-subckt {the committed netlist holds the instances of the design's subcircuit} -body {
    set netlisted [punvar::ngspice::read_text [file join $root netlist detector.spice]]
    expr {[cards $netlisted] eq [cards [punvar::detector::subckt $committed]]}
} -result 1

test detector-netlist-pins {the committed netlist's subcircuit has the pins rf, out, vdd and gnd} -body {
    regexp -line -inline {^\.subckt .*$} [punvar::ngspice::read_text [file join $root netlist detector.spice]]
} -result {{.subckt detector rf out vdd gnd}}

test detector-no-ideal {the committed netlist holds only kit devices} -body {
    set others {}
    foreach card [cards [punvar::ngspice::read_text [file join $root netlist detector.spice]]] {
        if {![regexp {\msky130_fd_pr__(nfet_g5v0d10v5|pfet_g5v0d10v5|res_xhigh_po_\w+|cap_mim_m3_1)\M} $card]} {
            lappend others $card
        }
    }
    set others
} -result {}

test detector-input-copy {the copy holds every input finger on the ports d g s b} -body {
    set copy [punvar::detector::input_copy [punvar::ngspice::read_text [file join $root netlist detector.spice]]]
    list [llength [regexp -all -line -inline {^XQ\d+ d g s b sky130_fd_pr__nfet_g5v0d10v5 } $copy]] \
        [dict get $committed input_fingers]
} -result {3 3}

test detector-input-copy-none {a netlist without input fingers fails} -body {
    punvar::detector::input_copy ".subckt detector rf out vdd gnd\n.ends\n"
} -returnCodes error -result {the detector netlist has no input finger XM_IN}

test detector-input-copy-nets {an input finger on other nets fails} -body {
    punvar::detector::input_copy "XM_IN\[0\] out gate rf gnd sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2\n"
} -returnCodes error -result {input finger 0 sits on out gate rf gnd, not out gate source gnd}

# the committed tables against fresh ones

set tables [punvar::ngspice::read_text [file join $root doc detector_tables.rst]]

# the tables with the first number of a column in the first table moved
proc moved {column by} {
    global tables
    lassign [punvar::compare::rst_tables $tables] parsed
    set row [lindex $parsed 0 1]
    set value [lindex $row $column]
    set lines [split $tables \n]
    set index [lsearch -glob $lines "[lindex $row 0] *"]
    set line [lindex $lines $index]
    set at [string first " $value " "$line "]
    set moved [format %.2f [expr {$value + $by}]]
    lset lines $index [string replace $line [expr {$at}] [expr {$at + [string length $value]}] " $moved"]
    return [join $lines \n]
}

test detector-tables-equal {the committed tables equal themselves} -body {
    punvar::compare::datasheet_differences $tables $tables $punvar::compare::detector_goal
} -result {}

test detector-tables-step-past {a step moved by 0.06 mV is stale} -body {
    llength [punvar::compare::datasheet_differences [moved 3 0.06] $tables $punvar::compare::detector_goal]
} -result 1

test detector-tables-step-within {a step moved by 0.04 mV is not} -body {
    punvar::compare::datasheet_differences [moved 3 -0.04] $tables $punvar::compare::detector_goal
} -result {}

test detector-tables-missing {tables with one table removed fail} -body {
    set start [string first "Hand calculation" $tables]
    lsearch -inline -glob [punvar::compare::datasheet_differences [string range $tables 0 [expr {$start - 1}]] $tables \
        $punvar::compare::detector_goal] {* tables where *}
} -result {4 tables where the fresh runs give 5}

test detector-tables-garbled {a figure that is not a number is stale} -body {
    lsearch -inline -glob [punvar::compare::datasheet_differences [string map {"tt               17.56" \
        "tt               17.5x"} $tables] $tables $punvar::compare::detector_goal] {*not a number}
} -result {table 1, tt, input capacitance (fF): "17.5x" is not a number}

# the benches at tt, on the block's schematic netlist

set tt [file join $cases tt.limits.toml]

test detector-measure-missing {a restored netlist that is not there fails} -body {
    punvar::compare::detector_measure [dict create restored [file join $cases absent.spice] \
        netlist [file join $root netlist detector.spice] limits $tt runs $runs kit "" workers 2]
} -returnCodes error -match glob -result {the restored netlist * can't be read}

test detector-measure-nokit {a kit that is not installed fails} -body {
    punvar::compare::detector_measure [dict create restored [file join $root netlist phase_term.spice] \
        netlist [file join $root netlist detector.spice] limits $tt runs $runs kit nokit workers 2]
} -returnCodes error -match glob -result {kit nokit is not installed*}

test detector-measure-tt {at tt every target is met and the hand calculation agrees with the bench} -body {
    lassign [punvar::compare::detector_measure [dict create restored [file join $root netlist phase_term.spice] \
        netlist [file join $root netlist detector.spice] limits $tt runs $runs kit "" workers 2]] \
        corners logs figures
    set hand [punvar::compare::detector_hand $corners $logs $figures]
    set worse [dict create tt [punvar::detector::worse [dict get $figures tt]]]
    list [lmap row [punvar::detector::verdict [punvar::detector::worst $worse]] {lindex $row end}] \
        [punvar::compare::detector_agrees $hand]
} -result {{1 1 1 1} 1}

cleanupTests
