package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require punvar

set cases [file join $root tests cases sections]
set runs [file join $root build tests sections]
set design_path [file join $root design phase_term.tcl]
set nfet sky130_fd_pr__nfet_g5v0d10v5

source [file join $root tests command.tcl]

proc within {tolerance expected actual} {
    expr {abs($expected - $actual) <= $tolerance}
}

proc case_log {name} {
    return [file join $::cases $name.out]
}

# results of two cases with the given Re(Z) at 3.3 V
proc results {nqs sections} {
    dict create nqs [dict create 3.30 [dict create r $nqs]] sections [dict create 3.30 [dict create r $sections]]
}

# section length

test length-quarter {a finger of L 2 um is cut into sections of 0.5 um} -body {
    punvar::sections::section_length 2
} -result 0.5

test length-short {sections below 0.5 um are an error} -body {
    punvar::sections::section_length 1.5
} -returnCodes error -result "a finger of L 1.5 um cut into 4 sections gives L 0.375 um, below the shortest gate length 0.5 um of $nfet"

test length-word {a gate length that is not a number is an error} -body {
    punvar::sections::section_length 2um
} -returnCodes error -result {gate length "2um" is not a positive number}

test run-short {a design whose sections would be too short fails before any run} -body {
    punvar::sections::run [file join $cases short_design.tcl] [file join $runs short] "" 1
} -returnCodes error -match glob -result {a finger of L 1.5 um cut into 4 sections*}

test run-short-folder {the failed design leaves no run folder} -body {
    catch {punvar::sections::run [file join $cases short_design.tcl] [file join $runs short] "" 1}
    file exists [file join $runs short sections]
} -result 0

# decks

test deck-sections {four instances of L/4 in series from source to drain, gates and bodies joined} -body {
    set text [punvar::sections::deck sections 5 2 [punvar::ngspice::kit_library]]
    regexp -all -inline -line {^X\S+ .*$} $text
} -result [list \
    "XS1 0 g c1 0 $nfet w=5 l=0.5 nf=1 ad=0 as=0 pd=0 ps=0 nrs=0" \
    "XS2 c1 g c2 0 $nfet w=5 l=0.5 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0" \
    "XS3 c2 g c3 0 $nfet w=5 l=0.5 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0" \
    "XS4 c3 g 0 0 $nfet w=5 l=0.5 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0"]

test deck-whole {the kit and acnqsmod = 1 decks hold the whole finger with no junctions} -body {
    set library [punvar::ngspice::kit_library]
    set card [punvar::ngspice::nqs_card $library [file join $runs card]]
    set kit [punvar::sections::deck kit 5 2 $library]
    set nqs [punvar::sections::deck nqs 5 2 $library $card]
    list [regexp -all -inline -line {^X\S+ .*$} $kit] [regexp -all -inline -line {^X\S+ .*$} $nqs] \
        [string match "*.include $card\n*" $nqs] [string match */continuous/models_fet.spice* $nqs] \
        [string match */continuous/models_fet.spice* $kit]
} -result [list [list "XF 0 g 0 0 $nfet w=5 l=2 nf=1 ad=0 as=0 pd=0 ps=0"] \
    [list "XF 0 g 0 0 $nfet w=5 l=2 nf=1 ad=0 as=0 pd=0 ps=0"] 1 0 1]

test deck-no-multiplier {no deck carries a multiplier} -body {
    set library [punvar::ngspice::kit_library]
    set card [punvar::ngspice::nqs_card $library [file join $runs card]]
    lmap case {nqs kit sections} {
        set text [punvar::sections::deck $case 5 2 $library [expr {$case eq "nqs" ? $card : ""}]]
        regexp -nocase -line {^X.*\mm\s*=} $text
    }
} -result {0 0 0}

test deck-tt {the decks run at 27 C on section tt with the gate source at both biases} -body {
    set text [punvar::sections::deck kit 5 2 [punvar::ngspice::kit_library]]
    list [regexp -line {^\.temp 27$} $text] [string match *parameters_fet_tt.spice* $text] \
        [regexp -line {^VG g 0 dc 0 ac 1$} $text] [regexp -line {^foreach vctl 0.9 3.3$} $text] \
        [regexp -line {^ac lin 1 2.44e9 2.44e9$} $text]
} -result {1 1 1 1 1}

test deck-card-mismatch {the acnqsmod = 1 case without the card copy is an error} -body {
    punvar::sections::deck nqs 5 2 [punvar::ngspice::kit_library]
} -returnCodes error -result {the acnqsmod = 1 card copy goes with the case nqs alone}

test deck-unknown {an unknown case is an error} -body {
    punvar::sections::deck whole 5 2 [punvar::ngspice::kit_library]
} -returnCodes error -result {unknown case "whole", not one of nqs, kit, sections}

# reading the runs

test read-finished {a finished log gives R, C and Q at both biases} -body {
    set result [punvar::sections::read_case test [case_log finished]]
    set low [dict get $result 0.90]
    set high [dict get $result 3.30]
    list [within 1e-3 1000.0 [dict get $low r]] [within 1e-18 43.4850e-15 [dict get $low c]] \
        [within 1e-5 1.5 [dict get $low q]] [within 1e-3 100.0 [dict get $high r]] \
        [within 1e-18 32.6137e-15 [dict get $high c]] [within 1e-4 20.0 [dict get $high q]]
} -result {1 1 1 1 1 1}

test read-missing {a run that left no output fails} -body {
    punvar::sections::read_case test [case_log none]
} -returnCodes error -match glob -result {ngspice run test left no output */none.out}

test read-garbled {a garbled value fails} -body {
    punvar::sections::read_case test [case_log garbled]
} -returnCodes error -result {ngspice run test line 8: b is "4.98x75312e-04", not a number}

test read-unparsed {a value line that can't be read leaves its value missing, which fails} -body {
    punvar::sections::read_case test [case_log unparsed]
} -returnCodes error -result {ngspice run test printed no b at Vctl 3.30 V}

test read-bad-point {a point that is not a number fails} -body {
    punvar::sections::read_case test [case_log bad_point]
} -returnCodes error -result {ngspice run test: can't read the point "0.9 V"}

test read-nan {a NaN value fails} -body {
    punvar::sections::read_case test [case_log nan]
} -returnCodes error -result {ngspice run test line 7: g is "nan", not a number}

test read-inf {an Inf value fails} -body {
    punvar::sections::read_case test [case_log inf]
} -returnCodes error -result {ngspice run test line 5: b is "inf", not a number}

test read-unfinished {a run that did not finish fails} -body {
    punvar::sections::read_case test [case_log unfinished]
} -returnCodes error -result {ngspice run test stopped before its end}

test read-error {a run that reports an error fails} -body {
    punvar::sections::read_case test [case_log error]
} -returnCodes error -result {ngspice run test reports: Error: unknown subckt: xs1 0 g c1 0 nofet}

test read-no-point {a run without the 3.3 V point fails} -body {
    punvar::sections::read_case test [case_log no_point]
} -returnCodes error -result {ngspice run test printed no g at Vctl 3.30 V}

test read-twice {a bias printed twice fails} -body {
    punvar::sections::read_case test [case_log twice]
} -returnCodes error -result {ngspice run test: Vctl 3.30 V is printed twice}

test read-inductive {a gate that is not capacitive fails} -body {
    punvar::sections::read_case test [case_log inductive]
} -returnCodes error -result {ngspice run test: the gate is not capacitive at Vctl 0.90 V}

# the ratio and its bounds

test bound-low-past {a ratio just below 0.5 fails} -body {
    punvar::sections::judge 0.4999
} -result 0

test bound-low-on {a ratio of exactly 0.5 holds} -body {
    punvar::sections::judge [punvar::sections::ratio [results 50.0 100.0]]
} -result 1

test bound-high-on {a ratio of exactly 1.0 holds} -body {
    punvar::sections::judge [punvar::sections::ratio [results 100.0 100.0]]
} -result 1

test bound-high-past {a ratio just above 1.0, sections less lossy than acnqsmod = 1, fails} -body {
    punvar::sections::judge 1.0001
} -result 0

test bound-probe {the review probe's 0.65 holds and a factor of 2 either way fails} -body {
    lmap ratio {0.65 0.325 1.3} {punvar::sections::judge $ratio}
} -result {1 0 0}

test ratio-nan {a ratio that is NaN is an error} -body {
    punvar::sections::judge NaN
} -returnCodes error -result {the ratio "NaN" is not a number}

test ratio-inf {a ratio that is Inf is an error} -body {
    punvar::sections::judge Inf
} -returnCodes error -result {the ratio "Inf" is not a number}

test ratio-empty {an empty ratio is an error} -body {
    punvar::sections::judge ""
} -returnCodes error -result {the ratio "" is not a number}

test ratio-missing {results without the sections case are an error} -body {
    punvar::sections::ratio [dict create nqs [dict create 3.30 [dict create r 100.0]]]
} -returnCodes error -result {the case sections has no Re(Z) at Vctl 3.30 V}

test ratio-nan-value {a Re(Z) that is NaN is an error} -body {
    punvar::sections::ratio [results 100.0 NaN]
} -returnCodes error -result {Re(Z) of the case sections at Vctl 3.30 V is "NaN"}

test ratio-zero {a Re(Z) of zero is an error} -body {
    punvar::sections::ratio [results 100.0 0.0]
} -returnCodes error -result {Re(Z) of the case sections at Vctl 3.30 V is "0.0"}

# the command

test command-nokit {punvar sections on the kit nokit exits with its reason} -body {
    lassign [punvar_command sections --kit nokit --runs [file join $runs nokit]] status stdout stderr
    list $status [string match {*kit nokit is not installed*} $stderr]
} -result {1 1}

test command-short {punvar sections on a design with too short sections exits with its reason} -body {
    lassign [punvar_command sections --design [file join $cases short_design.tcl] \
        --runs [file join $runs short_command]] status stdout stderr
    list $status [string match {*below the shortest gate length 0.5 um*} $stderr]
} -result {1 1}

# the design's finger in ngspice

test sections-design {the design's finger: acnqsmod = 1 against four sections on the kit card at tt} -body {
    lassign [punvar::sections::run $design_path $runs "" 2] text results ratio holds
    puts $text
    list $holds [punvar::sections::judge [expr {$ratio / 2}]] [punvar::sections::judge [expr {$ratio * 2}]]
} -result {1 0 0}

test sections-command {punvar sections prints the table and ends with the verdict} -body {
    lassign [punvar_command sections --runs [file join $runs command] --workers 2] status stdout stderr
    list $status [llength [split $stdout \n]] [string match {*: holds} [lindex [split $stdout \n] end]] $stderr
} -result {0 9 1 {}}

cleanupTests
