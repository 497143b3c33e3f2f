package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require punvar

set cases [file join $root tests cases study]
set scratch [file join $root build tests study]
set limits [file join $root signoff phase_term.limits.toml]
set margins [punvar::design::margins [file join $root design margins.tcl]]
set rows [punvar::size::rows [punvar::corners::specs $limits] $margins]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# how many sections

test sections-of {a finger is cut into as many sections of at least 0.5 um as fit, at most four} -body {
    lmap l {0.5 0.75 1 1.49 1.5 2 3} {punvar::study::sections_of $l}
} -result {1 1 2 2 3 4 4}

test sections-of-garbled {a gate length that is not a positive number fails} -body {
    punvar::study::sections_of abc
} -returnCodes error -result {gate length "abc" is not a positive number}

# the sectioned netlist

set finger "XM_A\[0\] rf g rf b sky130_fd_pr__nfet_g5v0d10v5 L=2 W=5 nf=1 ad=0.78 as=0.78 pd=5.7 ps=5.7"

# by hand: four sections of 0.5 um from rf through three nodes inside the
# channel back to rf, the drain's junction on the first, the source's on
# the last and none inside
test sectioned-hand {one finger cut into four sections, against the hand-written cards} -body {
    split [punvar::study::sectioned "* netlist\n$finger\n.ends" 4] \n
} -result [list {* netlist} \
    "XM_A\[0\]_s1 rf g XM_A\[0\]_c1 b sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=0.78 as=0 pd=5.7 ps=0 nrs=0" \
    "XM_A\[0\]_s2 XM_A\[0\]_c1 g XM_A\[0\]_c2 b sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0" \
    "XM_A\[0\]_s3 XM_A\[0\]_c2 g XM_A\[0\]_c3 b sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0" \
    "XM_A\[0\]_s4 XM_A\[0\]_c3 g rf b sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=0 as=0.78 pd=0 ps=5.7 nrd=0" \
    .ends]

test sectioned-one {a count below two fails} -body {
    punvar::study::sectioned $finger 1
} -returnCodes error -result {a finger is cut into at least 2 sections, not "1"}

test sectioned-no-length {a finger without L fails} -body {
    punvar::study::sectioned [string map {L=2 {}} $finger] 2
} -returnCodes error -match glob -result {a finger without a number for L: *}

test sectioned-garbled {a finger parameter that is not key=value fails} -body {
    punvar::study::sectioned [string map {nf=1 nf} $finger] 2
} -returnCodes error -match glob -result {a finger parameter that the sections can't read: "nf"*}

test sectioned-none {a netlist without a thick-oxide finger fails} -body {
    punvar::study::sectioned "* netlist\nR1 a b 10\n.ends" 2
} -returnCodes error -result {the netlist holds no thick-oxide finger to cut into sections}

# The second simulation: one finger (W 5 um, L 2 um, tt, no junctions) cut
# by punvar study into four sections gives the gate impedance of punvar
# sections' own deck of four sections at 0.9 and 3.3 V, and not the
# quasi-static kit finger's.
test sectioned-against-sections {the sectioned finger runs as punvar sections' deck of four sections} -body {
    set library [punvar::ngspice::kit_library]
    set kit [punvar::sections::deck kit 5 2 $library]
    set ours [string map [list "XF 0 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=0 as=0 pd=0 ps=0" \
        [punvar::study::sectioned "XF 0 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=0 as=0 pd=0 ps=0" 4]] $kit]
    if {$ours eq $kit} {
        error "the finger line of the kit deck was not found"
    }
    set jobs [list \
        [dict create name ours folder [file join $scratch ours] deck $ours] \
        [dict create name theirs folder [file join $scratch theirs] deck [punvar::sections::deck sections 5 2 $library]] \
        [dict create name kit folder [file join $scratch kit] deck $kit]]
    punvar::ngspice::run_pool $jobs 1
    set results [dict create]
    foreach name {ours theirs kit} {
        dict set results $name [punvar::sections::read_case $name [file join $scratch $name run.log]]
    }
    set out {}
    foreach key {0.90 3.30} {
        set r_ours [dict get $results ours $key r]
        lappend out [expr {abs($r_ours / [dict get $results theirs $key r] - 1.0) < 1e-3}] \
            [expr {$r_ours > 2.0 * [dict get $results kit $key r]}]
    }
    set out
} -result {1 1 1 1}

# verdicts and the best attempt

# kit figures at two corners and NQS figures at one; the guarded phase row
# is read from the rows
set guarded [lindex [lsearch -inline -index 0 $rows phase_range_deg] 2]
proc figures {phase lv nqs_lv {sections {}}} {
    set kit [dict create \
        tt [dict create phase_range_deg [expr {$phase + 10}] loss_variation_db 0.1 loss_mean_db 1.0] \
        sf_hot [dict create phase_range_deg $phase loss_variation_db $lv loss_mean_db 1.2]]
    set nqs [dict create tt [dict create phase_range_deg 50 loss_variation_db $nqs_lv loss_mean_db 2.0]]
    return [dict create kit $kit nqs $nqs sections $sections]
}

test verdicts-phase-edge {a kit phase range just under the guarded line misses, just over meets} -body {
    set below [punvar::study::verdicts [figures [expr {$guarded - 0.01}] 0.1 0.5] $rows]
    set above [punvar::study::verdicts [figures [expr {$guarded + 0.01}] 0.1 0.5] $rows]
    list [expr {"kit_phase_range_deg" in [dict get $below missed]}] \
        [expr {"kit_phase_range_deg" in [dict get $above met]}] [dict get $below worst kit_phase_range_deg]
} -result [list 1 1 [list [expr {$guarded - 0.01}] sf_hot]]

test verdicts-nqs-edge {an NQS loss variation just past 1.0 dB misses, at 1.0 dB meets} -body {
    set past [punvar::study::verdicts [figures 60 0.1 1.001] $rows]
    set at [punvar::study::verdicts [figures 60 0.1 1.0] $rows]
    list [expr {"nqs_loss_variation_db" in [dict get $past missed]}] [expr {"nqs_loss_variation_db" in [dict get $at met]}]
} -result {1 1}

test verdicts-no-sections {an attempt without sectioned runs has no sections verdict} -body {
    set verdicts [punvar::study::verdicts [figures 60 0.1 0.5] $rows]
    list [dict exists $verdicts worst sections_loss_variation_db] [punvar::study::worst_text $verdicts sections_loss_variation_db %.3f]
} -result {0 {not run}}

test verdicts-missing {kit figures without a binding figure fail} -body {
    punvar::study::verdicts [dict create kit {tt {phase_range_deg 50}} nqs {tt {loss_variation_db 0.5 loss_mean_db 2.0}}] $rows
} -returnCodes error -result {the kit figures at tt have no number for loss_variation_db}

test verdicts-no-nqs {an attempt without NQS figures fails} -body {
    punvar::study::verdicts [dict create kit {tt {phase_range_deg 50 loss_variation_db 0.1 loss_mean_db 1.0}}] $rows
} -returnCodes error -result {the attempt has no nqs figures}

test best-order {the attempt meeting more rows is best, in either order} -body {
    set more [punvar::study::verdicts [figures 40 0.1 0.5] $rows]
    set fewer [punvar::study::verdicts [figures 41 0.1 3.0] $rows]
    list [punvar::study::best [list a $more b $fewer]] [punvar::study::best [list b $fewer a $more]]
} -result {a a}

test best-tie {with as many rows met, the larger kit phase range is best, in either order} -body {
    set low [punvar::study::verdicts [figures 30 0.1 0.5] $rows]
    set high [punvar::study::verdicts [figures 35 0.1 0.5] $rows]
    list [punvar::study::best [list a $low b $high]] [punvar::study::best [list b $high a $low]]
} -result {b b}

test best-none {no attempt fails} -body {
    punvar::study::best {}
} -returnCodes error -result {no attempt to choose from}

# the attempts file

test attempts-file {the committed attempts file holds at least three attempts of the search's forms} -body {
    set attempts [punvar::study::attempts [file join $root design nqs_attempts.tcl]]
    expr {[dict size $attempts] >= 3}
} -result 1

test attempts-two {a file of two attempts fails} -body {
    punvar::study::attempts [write_file [file join $scratch two.tcl] \
        "set attempts {a {form single_n l 0.5 w 5 ratio 1 text x} b {form pair_n l 1 w 5 ratio {} text y}}"]
} -returnCodes error -match glob -result {*holds 2 attempts, the study needs at least 3}

test attempts-form {an attempt of a form the search does not have fails} -body {
    punvar::study::attempts [write_file [file join $scratch form.tcl] \
        "set attempts {a {form nokit_form l 0.5 w 5 ratio 1 text x} b {form pair_n l 1 w 5 ratio {} text y} c {form pair_n l 2 w 5 ratio {} text z}}"]
} -returnCodes error -match glob -result {attempt a of * has the form nokit_form, not one of pair_n, pair_p, single_n, single_p}

test attempts-key {an attempt without its gate length fails} -body {
    punvar::study::attempts [write_file [file join $scratch key.tcl] \
        "set attempts {a {form single_n w 5 ratio 1 text x} b {form pair_n l 1 w 5 ratio {} text y} c {form pair_n l 2 w 5 ratio {} text z}}"]
} -returnCodes error -match glob -result {attempt a of * has no l}

test attempts-garbled {an attempts file that sets no dictionary fails} -body {
    punvar::study::attempts [write_file [file join $scratch garbled.tcl] "set attempts {a b c}"]
} -returnCodes error -match glob -result {attempts file * holds no dictionary}

cleanupTests
