package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require punvar

set cases [file join $root tests cases cace]
set limits [file join $root signoff phase_term.limits.toml]
set yaml [punvar::datasheet::yaml $limits test]

# the lines of yaml under a key's line, up to the next line as little indented
proc block {text key} {
    set lines [split $text \n]
    set start [lsearch -exact $lines $key]
    if {$start < 0} {
        error "no line \"$key\""
    }
    set indent [expr {[string length $key] - [string length [string trimleft $key]]}]
    set block {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string length $line] - [string length [string trimleft $line]] <= $indent} {
            break
        }
        lappend block [string trim $line]
    }
    return $block
}

# the datasheet

test cace-yaml-corners {the datasheet runs every locked corner} -body {
    set names [lmap corner [punvar::corners::read $limits] {dict get $corner name}]
    expr {[lmap line [lrange [block $yaml "  corner:"] 3 end] {string range $line 2 end}] eq $names}
} -result 1

test cace-yaml-phase-range {the phase range row fails under 45 deg} -body {
    block $yaml "      phase_range_deg:"
} -result {{display: 'Phase range'} {unit: deg} minimum: {value: 45} {fail: true}}

test cace-yaml-stretch {the phase error row is the stretch row and only informs} -body {
    lrange [block $yaml "      phase_error_deg:"] 2 end
} -result {maximum: {value: 5} {fail: false}}

test cace-yaml-no-limit {the mid-half span has no limit} -body {
    lrange [block $yaml "      phase_span_mid_deg:"] 2 end
} -result {maximum: {value: any}}

test cace-yaml-leakage {the leakage row is at most 10 nA} -body {
    lrange [block $yaml "      ctl_leakage:"] 1 end
} -result {{unit: nA} maximum: {value: 10} {fail: true}}

test cace-yaml-paths {every folder that CACE writes lies under build} -body {
    set paths [block $yaml "paths:"]
    lmap key {netlist runs documentation} {lsearch -inline -glob $paths "$key: *"}
} -result {{netlist: build/cace/netlist} {runs: build/cace/runs} {documentation: build/cace/doc}}

test cace-yaml-no-limits {a missing limits file fails} -body {
    punvar::datasheet::yaml [file join $cases absent.toml] test
} -returnCodes error -match glob -result *

# the templates

test cace-template-rf {the rf template holds the deck's control section, the result line and the corner's models} -body {
    set text [punvar::datasheet::template_text rf [file join $root benches phase_term_rf.sp] test]
    list [string match {*\{name=s1 only_toplevel=false value=".control*wrdata gamma.txt gre gim*echo 0 > CACE\\\{filename\\\}_CACE\\\{N\\\}.data*.endc"\}*} $text] \
        [string match {*.lib CACE\\\{root\\\}/build/cace/phase_term_corners.spice CACE\\\{corner\\\}*.include CACE\\\{DUT_path\\\}*} $text] \
        [string match {*C \{phase_term.sym\} * \{name=x1\}*} $text]
} -result {1 1 1}

test cace-template-leak {the leak template writes the leakage in amperes} -body {
    set text [punvar::datasheet::template_text leak [file join $root benches phase_term_leak.sp] test]
    list [string match {*let ctl_leakage_a = ctl_leakage * 1e-9*echo $&ctl_leakage_a > CACE\\\{filename\\\}_CACE\\\{N\\\}.data*} $text] \
        [string match {*name=CL*} $text]
} -result {1 0}

test cace-template-unknown {a template of an unknown deck is refused} -body {
    punvar::datasheet::template_text noise [file join $root benches phase_term_rf.sp] test
} -returnCodes error -result {no template of the noise deck}

test cace-corner-library {each corner is a section with its models and temperature} -body {
    set lines [split [punvar::datasheet::corner_library_text $limits [punvar::ngspice::kit_library]] \n]
    set start [lsearch -exact $lines ".lib passive_low_cold"]
    set end [lsearch -exact $lines ".endl passive_low_cold"]
    set section [lrange $lines $start $end]
    list [llength [lsearch -all -regexp $lines {^\.lib }]] \
        [llength [lsearch -all -glob $section *parameters_res_low.spice]] [lindex $section end-1]
} -result {13 1 {.temp -40}}

# CACE's summary

test cace-summary {a summary is read by corner, the skipped column left out} -body {
    punvar::compare::cace_summary [file join $cases rf_summary.csv]
} -result {tt {phase_range_deg 71.912 loss_variation_db 0.873} sf_hot {phase_range_deg 50.830 loss_variation_db 0.638}}

test cace-summary-missing {a missing summary fails} -body {
    punvar::compare::cace_summary [file join $cases absent.csv]
} -returnCodes error -match glob -result {CACE summary * can't be read}

test cace-summary-header {a summary without run and corner first fails} -body {
    punvar::compare::cace_summary [file join $cases header.csv]
} -returnCodes error -match glob -result {CACE summary * starts "corner,phase_range_deg", not run,corner and its figures}

test cace-summary-short {a line short of a cell fails} -body {
    punvar::compare::cace_summary [file join $cases short_line.csv]
} -returnCodes error -match glob -result {CACE summary * line 2: 4 cells where the header has 5}

test cace-summary-twice {a second run at one corner fails} -body {
    punvar::compare::cace_summary [file join $cases twice.csv]
} -returnCodes error -match glob -result {CACE summary * line 3: a second run at tt}

test cace-summary-not-number {a figure that is not a number fails} -body {
    punvar::compare::cace_summary [file join $cases not_number.csv]
} -returnCodes error -match glob -result {CACE summary * line 2: loss_variation_db is "nan", not a number}

test cace-summary-empty {a summary without a run fails} -body {
    punvar::compare::cace_summary [file join $cases empty.csv]
} -returnCodes error -match glob -result {CACE summary * holds no run}

# the check: a case just past each goal and one within

set deck {tt {phase_range_deg 60.0 loss_variation_db 0.5 ctl_leakage_na 0.002}}

proc moved {name by} {
    set copy $::deck
    dict set copy tt $name [expr {[dict get $copy tt $name] + $by}]
    return $copy
}

proc misses {cace} {
    global deck
    lassign [punvar::compare::cace_check $cace $deck tt {phase_range_deg loss_variation_db ctl_leakage_na}] rows misses
    lmap row $misses {lindex $row 1}
}

test cace-check-equal {equal figures pass} -body {
    misses $deck
} -result {}

test cace-check-deg-past {a phase range 0.051 deg off is a miss} -body {
    misses [moved phase_range_deg 0.051]
} -result phase_range_deg

test cace-check-deg-within {a phase range 0.049 deg off passes} -body {
    misses [moved phase_range_deg -0.049]
} -result {}

test cace-check-db-past {a loss variation 0.0051 dB off is a miss} -body {
    misses [moved loss_variation_db -0.0051]
} -result loss_variation_db

test cace-check-db-within {a loss variation 0.0049 dB off passes} -body {
    misses [moved loss_variation_db 0.0049]
} -result {}

test cace-check-na-past {a leakage 0.0011 nA off is a miss} -body {
    misses [moved ctl_leakage_na 0.0011]
} -result ctl_leakage_na

test cace-check-na-within {a leakage 0.0009 nA off passes} -body {
    misses [moved ctl_leakage_na 0.0009]
} -result {}

test cace-check-missing-corner {a corner that CACE did not run fails} -body {
    punvar::compare::cace_check $deck $deck {tt sf_hot} phase_range_deg
} -returnCodes error -result {the CACE figures have no run at sf_hot}

test cace-check-missing-figure {a figure that the deck lacks fails} -body {
    set cace $deck
    dict set cace tt phase_error_deg 0.5
    punvar::compare::cace_check $cace $deck tt phase_error_deg
} -returnCodes error -result {the deck figures at tt have no phase_error_deg}

test cace-run-no-cace {punvar cace-run without CACE installed fails} -body {
    punvar::compare::cace_simulate [dict create root $root cace [file join $cases nocace] \
        limits $limits kit "" workers 1 out [file join [makeDirectory no_cace] figures.tcl]]
} -returnCodes error -match glob -result {CACE * can't be run*}

test cace-check-no-figures {punvar cace without CACE's figures fails} -body {
    punvar::compare::cace_run [dict create figures_path [file join $cases absent.tcl] restored $cases limits $limits]
} -returnCodes error -match glob -result *

# the per-run script of the rf figures

proc script {table} {
    global root
    set folder [makeDirectory script_run]
    file copy -force $table [file join $folder gamma.txt]
    set code "import sys; sys.path.insert(0, '[file join $root cace scripts]'); import rf_figures;\
        print(rf_figures.postprocess({}, {'simpath': '$folder'}))"
    set ::env(PYTHONDONTWRITEBYTECODE) 1
    return [exec python3 -c $code 2>@1]
}

test cace-script {the script gives punvar figures' values, to their six printed digits, on the same table} -body {
    set printed [script [file join $cases gamma_tt.txt]]
    set direct [punvar::figures::figures [punvar::figures::read_table [file join $cases gamma_tt.txt]]]
    set far {}
    foreach name {phase_range_deg loss_variation_db loss_mean_db phase_error_deg phase_span_mid_deg} {
        regexp "'$name': \\\[(\[^\\\]\]+)\\\]" $printed -> value
        if {abs($value / [dict get $direct $name] - 1.0) > 1e-5} {
            lappend far $name
        }
    }
    set far
} -result {}

test cace-script-garbled {the script fails on a table that punvar figures refuses} -body {
    script [file join $cases gamma_garbled.txt]
} -returnCodes error -match glob -result {*CalledProcessError*}

cleanupTests
