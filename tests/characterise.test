package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require punvar

set cases [file join $root tests cases characterise]
set limits [file join $root signoff phase_term.limits.toml]
set fits_folder [file join $root build fits]
set runs [file join $root build tests characterise]
set omega [expr {2 * acos(-1) * 2.44e9}]
set nfet sky130_fd_pr__nfet_g5v0d10v5
set pfet sky130_fd_pr__pfet_g5v0d10v5

source [file join $root tests command.tcl]

proc within {tolerance expected actual} {
    expr {abs($expected - $actual) <= $tolerance}
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc corner_named {name} {
    foreach corner [punvar::corners::read $::limits] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner $name"
}

# corners

test corners-locked {the locked limits give thirteen corners in seven model sections} -body {
    set groups [punvar::corners::groups [punvar::corners::read $limits]]
    set sizes {}
    dict for {section members} $groups {
        lappend sizes $section [llength $members]
    }
    set sizes
} -result {tt 3 ss 2 ff 2 sf 2 fs 2 tt_res_high_cap_high 1 tt_res_low_cap_low 1}

test corners-nqs {every NQS corner is a locked corner} -body {
    lmap corner [punvar::corners::named [punvar::corners::read $limits] $punvar::corners::nqs] {dict get $corner name}
} -result {tt ss_cold ff_hot sf_hot}

# the least ratio of the report, in both orders

test report-least-orders {the least value and its corner, whichever comes first} -body {
    list [punvar::report::least {sf_hot 2.07 tt 2.5}] [punvar::report::least {tt 2.5 sf_hot 2.07}]
} -result {{2.07 sf_hot} {2.07 sf_hot}}

test report-least-tie {on a tie the earlier corner is named} -body {
    punvar::report::least {ff_hot 2.1 sf_hot 2.1}
} -result {2.1 ff_hot}

test report-least-garbled {a ratio that is no number fails} -body {
    punvar::report::least {tt 2.5 sf_hot NaN}
} -returnCodes error -result {the value at sf_hot is "NaN", not a number}

test report-least-empty {no corner fails} -body {
    punvar::report::least {}
} -returnCodes error -result {no value to take the least of}

test corners-passive {a passive corner keeps its res and cap} -body {
    set corner [corner_named passive_low_cold]
    list [dict get $corner process] [dict get $corner res] [dict get $corner cap] [dict get $corner temp]
} -result {tt low low -40}

test corners-missing {a limits file that is not there is an error} -body {
    punvar::corners::read [file join $cases none.toml]
} -returnCodes error -match glob -result {limits file * can't be read}

test corners-garbled {a line that is no key = value is an error naming the line} -body {
    punvar::corners::read [file join $cases garbled.toml]
} -returnCodes error -match glob -result {*garbled.toml line 6: can't read "temp 27"}

test corners-none {a limits file without corners is an error} -body {
    punvar::corners::read [file join $cases no_corner.toml]
} -returnCodes error -match glob -result {*has no \[\[corner\]\]}

test corners-no-process {a corner without its process is an error} -body {
    punvar::corners::read [file join $cases no_process.toml]
} -returnCodes error -match glob -result {*has no process}

test corners-res-only {res moved without cap is an error} -body {
    punvar::corners::read [file join $cases res_only.toml]
} -returnCodes error -match glob -result {*res and cap must both be typ*}

test corners-passive-slow {a passive corner on slow transistors is read with its section and passives} -body {
    set corner [lindex [punvar::corners::read [file join $cases passive_slow.toml]] 0]
    list [dict get $corner name] [dict get $corner process] [dict get $corner res] [dict get $corner cap]
} -result {ss_high_hot ss high high}

test kit-section-passive-slow {passives on slow transistors swap into the ss section} -body {
    set corner [lindex [punvar::corners::read [file join $cases passive_slow.toml]] 0]
    set text [join [punvar::ngspice::model_lines [punvar::ngspice::kit_library] $corner] \n]
    list [string match *parameters_fet_ss.spice* $text] [string match *parameters_res_high.spice* $text] \
        [string match *res_high__cap_high.spice* $text] [string match *res_nom* $text] [string match *fet_tt* $text]
} -result {1 1 1 0 0}

test corners-grid {the crossing grid holds five sections with three passive corners at -40 and 125 C} -body {
    set grid [punvar::corners::grid [punvar::corners::read $limits]]
    list [llength $grid] [lsort -unique [lmap corner $grid {dict get $corner process}]] \
        [lsort -unique [lmap corner $grid {dict get $corner temp}]] \
        [dict get [lindex $grid 0] name] [dict get [lindex $grid end] name] \
        [llength [lsort -unique [lmap corner $grid {dict get $corner name}]]]
} -result {30 {ff fs sf ss tt} {-40 125} tt_typ_cold fs_low_hot 30}

test corners-grid-passives {a crossing's res and cap move together} -body {
    set corner [lindex [punvar::corners::grid [punvar::corners::read $limits]] 17]
    list [dict get $corner name] [dict get $corner res] [dict get $corner cap] [dict get $corner temp]
} -result {ff_low_hot low low 125}

test corners-grid-one-temperature {corners at one temperature besides 27 C give no grid} -body {
    punvar::corners::grid [list {name a process tt res typ cap typ temp 27} {name b process ss res typ cap typ temp -40}]
} -returnCodes error -result {the crossing grid needs one cold and one hot temperature beside 27 C, not 1}

test corners-no-typical {limits without a corner named tt leave the acnqsmod = 1 runs without a corner} -body {
    punvar::characterise::run [file join $cases no_tt.toml] [file join $runs no_tt_fits] [file join $runs no_tt_runs]
} -returnCodes error -match glob -result {limits file *no_tt.toml has no corner named tt, ff_hot, sf_hot for the acnqsmod = 1 runs}

# kit

test kit-nokit {a kit that is not installed is an error} -body {
    punvar::ngspice::kit_library nokit
} -returnCodes error -match glob -result {kit nokit is not installed: */nokit is not a folder}

test kit-no-root {a PDK_ROOT without the kit is an error} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $cases]
} -body {
    punvar::ngspice::kit_library sky130A
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {kit sky130A is not installed*}

test kit-unset {an unset PDK_ROOT is an error} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    punvar::ngspice::kit_library sky130A
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is not set, so the kit can't be found}

test kit-command-nokit {punvar characterise on the kit nokit exits with its reason} -body {
    lassign [punvar_command characterise --kit nokit --out [file join $runs nokit_fits] \
        --runs [file join $runs nokit_runs]] status stdout stderr
    list $status [string match {*kit nokit is not installed*} $stderr]
} -result {1 1}

test kit-command-missing {punvar characterise without the kit's folder exits with its reason} -body {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) $cases
    try {
        lassign [punvar_command characterise --out [file join $runs missing_fits] \
            --runs [file join $runs missing_runs]] status stdout stderr
    } finally {
        set env(PDK_ROOT) $saved
    }
    list $status [string match {*is not installed*} $stderr]
} -result {1 1}

test kit-section {the typical section has absolute includes of the kit's cards} -body {
    set lines [punvar::ngspice::model_lines [punvar::ngspice::kit_library] [corner_named tt]]
    set text [join $lines \n]
    list [string match "*.include [file normalize $env(PDK_ROOT)]/*models_fet.spice*" $text] \
        [regexp {\.include [^/]} $text] [string match *res_nom* $text]
} -result {1 0 1}

test kit-section-passive {a passive corner swaps the nominal passives for its own} -body {
    set text [join [punvar::ngspice::model_lines [punvar::ngspice::kit_library] [corner_named passive_high_hot]] \n]
    list [string match *parameters_res_high.spice* $text] [string match *parameters_cap_high.spice* $text] \
        [string match *res_high__cap_high.spice* $text] [string match *res_nom* $text]
} -result {1 1 1 0}

test kit-section-unknown {a section the library lacks is an error} -body {
    punvar::ngspice::section_lines [punvar::ngspice::kit_library] nosection
} -returnCodes error -match glob -result {model library * has no section nosection}

test junctions-characterisation {the cells carry the junctions of the characterised array, which the prediction rescales} -body {
    set array [dict merge {w 5} $punvar::characterise::array]
    set drawn [punvar::geometry::junctions $array]
    set cell [punvar::characterise::junction_values 5]
    set design [punvar::design::load [file join $root design phase_term.tcl]]
    set scale [punvar::predict::junction_scale [dict replace $design w 5]]
    set schematic [punvar::geometry::junctions [dict replace $design w 5]]
    # the cells are written with six digits
    list [within 1e-6 [dict get $drawn ad] [dict get $cell ad]] [within 1e-5 [dict get $drawn pd] [dict get $cell pd]] \
        [within 1e-6 [expr {[dict get $drawn ad] * $scale}] [dict get $schematic ad]]
} -result {1 1 1}

# the acnqsmod = 1 copy

test nqs-card-lines {the copy differs from the kit's cards exactly in acnqsmod of the two thick-oxide devices} -body {
    set library [punvar::ngspice::kit_library]
    set copy [punvar::ngspice::nqs_card $library [file join $runs card]]
    set kit [split [read_file [file join [file dirname $library] continuous models_fet.spice]] \n]
    set new [split [read_file $copy] \n]
    set subckt ""
    set bad {}
    set changed 0
    foreach old $kit line $new {
        if {[regexp {^\.subckt\s+(\S+)} $old -> name]} {
            set subckt $name
        }
        if {$old ne $line} {
            incr changed
            if {$subckt ni [list $nfet $pfet] || [string map {{acnqsmod = 0} {acnqsmod = 1}} $old] ne $line} {
                lappend bad $old
            }
        }
    }
    # no bin of the two devices keeps acnqsmod = 0
    set kept 0
    set subckt ""
    foreach line $new {
        if {[regexp {^\.subckt\s+(\S+)} $line -> name]} {
            set subckt $name
        }
        if {$subckt in [list $nfet $pfet] && [regexp {\macnqsmod\s*=\s*0\M} $line]} {
            incr kept
        }
    }
    list [expr {[llength $kit] == [llength $new]}] [expr {$changed > 0}] $bad $kept
} -result {1 1 {} 0}

test nqs-card-deck {the nqs model lines include the copy in place of the kit's cards} -body {
    set library [punvar::ngspice::kit_library]
    set copy [punvar::ngspice::nqs_card $library [file join $runs card]]
    set text [join [punvar::ngspice::model_lines $library [corner_named tt] $copy] \n]
    list [string match "*.include $copy*" $text] [string match */continuous/models_fet.spice* $text]
} -result {1 0}

test nqs-card-nokit {a kit nokit without the thick-oxide cards fails with a clear message} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) $cases
} -body {
    punvar::ngspice::nqs_card [punvar::ngspice::kit_library nokit] [file join $runs nokit_card]
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {the kit's cards * have no subcircuit sky130_fd_pr__nfet_g5v0d10v5}

# ngspice output

test prints-read {printed values are read by point} -body {
    punvar::ngspice::read_prints test [read_file [file join $cases prints.out]]
} -result {{27 0} {g1 1.5000000e-06 b1 2.0000000e-04} {27 1} {g1 1.6000000e-06 b1 2.1000000e-04}}

test prints-garbled {a garbled value is an error naming its line} -body {
    punvar::ngspice::read_prints test [read_file [file join $cases garbled.out]]
} -returnCodes error -result {ngspice run test line 3: b1 is "2.00x0000e-04", not a number}

test prints-nan {a value that is not a number is an error} -body {
    punvar::ngspice::read_prints test [read_file [file join $cases nan.out]]
} -returnCodes error -result {ngspice run test line 2: g1 is "nan", not a number}

test prints-twice {a value printed twice for one point is an error} -body {
    punvar::ngspice::read_prints test [read_file [file join $cases twice.out]]
} -returnCodes error -match glob -result {*g1 is printed twice for point 27 0}

test log-error {a log that reports an error fails with the line} -body {
    punvar::ngspice::check_log test [read_file [file join $cases error.out]]
} -returnCodes error -result {ngspice run test reports: Error: unknown subckt: x1 rf1 tune1 0 nocell}

test log-unfinished {a log without its last line fails} -body {
    punvar::ngspice::check_log test [read_file [file join $cases unfinished.out]]
} -returnCodes error -result {ngspice run test stopped before its end}

test log-clean {a finished log passes} -body {
    punvar::ngspice::check_log test [read_file [file join $cases prints.out]]
} -result {}

test parse-garbled {a run whose printed value is garbled fails the characterisation} -body {
    set fits [punvar::characterise::empty_fits kit]
    punvar::characterise::parse $nfet tt [list [corner_named tt]] \
        "share 27 1.7e6\n[read_file [file join $cases garbled.out]]" $fits
} -returnCodes error -match glob -result {*b1 is "2.00x0000e-04", not a number}

test parse-short {a run that printed too few points fails the characterisation} -body {
    set fits [punvar::characterise::empty_fits kit]
    punvar::characterise::parse $nfet tt [list [corner_named tt]] \
        "share 27 1.7e6\n[read_file [file join $cases prints.out]]" $fits
} -returnCodes error -match glob -result {*printed no * at point 0, 27 C}

test parse-no-share {a run that printed no bias share fails the characterisation} -body {
    set fits [punvar::characterise::empty_fits kit]
    punvar::characterise::parse $nfet tt [list [corner_named tt]] \
        [read_file [file join $cases prints.out]] $fits
} -returnCodes error -result "ngspice run $nfet tt printed no bias share at 27 C"

test parse-share-inf {a bias share printed as Inf fails the characterisation} -body {
    set fits [punvar::characterise::empty_fits kit]
    punvar::characterise::parse $nfet tt [list [corner_named tt]] \
        "share 27 Inf\n[read_file [file join $cases prints.out]]" $fits
} -returnCodes error -result "ngspice run $nfet tt: the bias share at 27 C is \"Inf\""

# Rp candidates in the nfet runs on the kit cards

proc rp_lines {skip value} {
    set lines {}
    foreach {suffix w} $punvar::characterise::resistor_widths {
        foreach l $punvar::characterise::resistor_lengths {
            if {"$w $l" ne $skip} {
                lappend lines "rp 27 $w $l $value"
            }
        }
    }
    return [join $lines \n]
}

test parse-rp-table {every Rp candidate printed at a corner's temperature enters the table} -body {
    set resistances [dict create]
    foreach line [split [rp_lines {} 950.0] \n] {
        lassign $line - temp w l value
        dict set resistances [punvar::characterise::key $temp] [punvar::characterise::key $w] \
            [punvar::characterise::key $l] $value
    }
    set fits [punvar::characterise::resistor_fit test [dict create 27 tt] $resistances {}]
    list [dict size [dict get $fits sky130_fd_pr__res_high_po cells]] \
        [dict get $fits sky130_fd_pr__res_high_po cells 1.41 3 tt]
} -result {5 950}

test parse-rp-missing {an Rp candidate left unprinted fails the characterisation} -body {
    set fits [punvar::characterise::empty_fits kit]
    punvar::characterise::parse $nfet tt [list [corner_named tt]] \
        "share 27 1.7e6\n[rp_lines {1.41 3} 950.0]\n" $fits 1
} -returnCodes error -result "ngspice run $nfet tt printed no Rp of w 1.41, l 3 at 27 C"

test parse-rp-nan {an Rp printed as nan fails the characterisation} -body {
    set fits [punvar::characterise::empty_fits kit]
    punvar::characterise::parse $nfet tt [list [corner_named tt]] \
        "share 27 1.7e6\n[rp_lines {} nan]\n" $fits 1
} -returnCodes error -result "ngspice run $nfet tt: Rp of w 0.35, l 1 at 27 C is \"nan\""

test parse-rp-unasked {Rp values in a run that was not asked for them fail} -body {
    set fits [punvar::characterise::empty_fits kit]
    punvar::characterise::parse $nfet tt [list [corner_named tt]] \
        "share 27 1.7e6\n[rp_lines {} 950.0]\n" $fits 0
} -returnCodes error -result "ngspice run $nfet tt printed Rp or MIM values it was not asked for"

test deck-rp {the nfet deck on the kit cards measures every Rp candidate, the NQS deck none} -body {
    set library [punvar::ngspice::kit_library]
    set kit [punvar::characterise::deck $nfet tt [list [corner_named tt]] $library]
    set nqs [punvar::characterise::deck $nfet tt [list [corner_named tt]] $library /dev/null]
    list [llength [regexp -all -inline -line {^XRP\d+ rp\d+ 0 0 sky130_fd_pr__res_high_po_\dp\d\d l=\d+$} $kit]] \
        [llength [regexp -all -inline -line {^XRP} $nqs]]
} -result {15 0}

test parse-one-temperature {two corners of one section at one temperature are an error} -body {
    set fits [punvar::characterise::empty_fits kit]
    punvar::characterise::parse $nfet tt [punvar::corners::read [file join $cases one_temp.toml]] \
        "share 27 1.7e6\n" $fits
} -returnCodes error -result {corners tt and tt_again of section tt have one temperature}

test run-error {a run that reports an error fails with its message} -body {
    punvar::ngspice::run_pool [list [dict create name error folder [file join $runs error] \
        deck [read_file [file join $cases error.sp]]]] 1
} -returnCodes error -match glob -result {ngspice run error exited with status 1: Error*nocell*}

test run-no-ngspice {a missing ngspice is an error} -setup {
    array unset ::auto_execs
    set saved $env(PATH)
    set env(PATH) [file join $cases]
} -body {
    punvar::ngspice::run_pool {} 1
} -cleanup {
    set env(PATH) $saved
    array unset ::auto_execs
} -returnCodes error -result {ngspice was not found on PATH}

# fit tables

test fit-missing {a fit file that is not there is an error} -body {
    punvar::fits::load [file join $cases none.tcl]
} -returnCodes error -match glob -result {fit file * can't be read}

test fit-not-tcl {a fit file that is not Tcl is an error} -body {
    punvar::fits::load [file join $cases not_tcl.tcl]
} -returnCodes error -match glob -result {fit file * can't be read as Tcl*}

test fit-short-column {a column shorter than the grid is an error} -body {
    punvar::fits::load [file join $cases bad_values.tcl]
} -returnCodes error -match glob -result {*g of w 2, l 0.5, tt has 2 values for 3 grid points}

test fit-word {a word among the values is an error} -body {
    punvar::fits::load [file join $cases text_value.tcl]
} -returnCodes error -match glob -result {*g of w 2, l 0.5, tt holds "x"}

test fit-interpolate {values between grid points are interpolated linearly} -body {
    list [punvar::fits::at {0.0 0.05 0.1} {1.0 3.0 2.0} 0.025] \
        [punvar::fits::at {0.0 0.05 0.1} {1.0 3.0 2.0} 0.075] \
        [punvar::fits::at {0.0 0.05 0.1} {1.0 3.0 2.0} 0.1]
} -result {2.0 2.5 2.0}

test fit-outside {a point outside the grid is an error} -body {
    punvar::fits::at {0.0 0.05 0.1} {1.0 3.0 2.0} 0.11
} -returnCodes error -result {Vctl 0.11 V is outside the grid 0.0 to 0.1 V}

test fit-steepest-early {the steepest point is found where the change is greatest, early} -body {
    punvar::fits::steepest_of {0 1 2 3 4} {1.0 5.0 6.0 6.5 7.0}
} -result 0

test fit-steepest-late {the steepest point is found where the change is greatest, late} -body {
    punvar::fits::steepest_of {0 1 2 3 4} {7.0 6.5 6.0 5.0 1.0}
} -result 4

test fit-steepest-tie {the lower Vctl wins a tie} -body {
    punvar::fits::steepest_of {0 1 2 3} {0.0 1.0 2.0 3.0}
} -result 0

test fit-admittance-count {N cells are the cell admittance times N} -body {
    set fit [punvar::fits::load [file join $fits_folder pair_n.tcl]]
    set one [punvar::fits::admittance $fit 5 2 tt 1.0]
    set many [punvar::fits::admittance $fit 5 2 tt 1.0 56]
    list [within 1e-12 1.0 [expr {56 * [lindex $one 0] / [lindex $many 0]}]] \
        [within 1e-12 1.0 [expr {56 * [lindex $one 1] / [lindex $many 1]}]]
} -result {1 1}

# physical model against closed-form values

test channel-strong {a short RC line adds R/12, 83.33 ohm for 1 kohm and 1 fF} -body {
    set z [punvar::fits::channel_z $omega 1e-3 1e-15]
    list [within 0.001 83.3333 [lindex $z 0]] [within 0.0005 -0.0213 [lindex $z 1]]
} -result {1 1}

test channel-long {a line with omega R C = 4 adds 2160.58 - j143.58 ohm} -body {
    set gds [expr {$omega * 10e-15 / 4}]
    set z [punvar::fits::channel_z $omega $gds 10e-15]
    list [within 0.05 2160.581 [lindex $z 0]] [within 0.05 -143.583 [lindex $z 1]]
} -result {1 1}

test channel-very-long {a line with omega R C = 400 adds 46122.7 - j39600.1 ohm} -body {
    set gds [expr {$omega * 10e-15 / 400}]
    set z [punvar::fits::channel_z $omega $gds 10e-15]
    list [within 1.0 46122.70 [lindex $z 0]] [within 1.0 -39600.08 [lindex $z 1]]
} -result {1 1}

test channel-none {a channel without capacitance adds nothing} -body {
    punvar::fits::channel_z $omega 1e-3 -1e-18
} -result {0.0 0.0}

test gate-poly {a 5 um finger of 2 um, contacted at one end, has 40.17 ohm of poly} -body {
    format %.2f [punvar::fits::gate_ohm 5 2]
} -result 40.17

set capacitor_op {cgc 10e-15 cbc 0.0 cgb 0.0 cj 0.0 cgt 10e-15 gds 1e-3}

test network-pair {two 10 fF gate capacitances in series give 5 fF} -body {
    set y [punvar::fits::network pair_n $capacitor_op $omega 1e30 "" 0 0 5 2]
    list [within 1e-12 0.0 [lindex $y 0]] [within 1e-19 5e-15 [expr {[lindex $y 1] / $omega}]]
} -result {1 1}

test network-pair-p {the pFET pair gives the same 5 fF} -body {
    set y [punvar::fits::network pair_p $capacitor_op $omega 1e30 "" 0 0 5 2]
    within 1e-19 5e-15 [expr {[lindex $y 1] / $omega}]
} -result 1

test network-single {10 fF over a 40 fF bypass gives 8 fF} -body {
    set y [punvar::fits::network single_n $capacitor_op $omega 1e30 40e-15 0 0 5 2]
    within 1e-19 8e-15 [expr {[lindex $y 1] / $omega}]
} -result 1

test network-share {the bias share loads tune: 2.4973e-6 + j7.6736e-5 S for 10 uS} -body {
    set y [punvar::fits::network pair_n $capacitor_op $omega 1e5 "" 0 0 5 2]
    list [within 1e-10 2.4973437e-06 [lindex $y 0]] [within 1e-9 7.6736308e-05 [lindex $y 1]]
} -result {1 1}

test network-distributed {with tune at ground the line and the poly add in series} -body {
    set quasi [punvar::fits::network single_n $capacitor_op $omega 1e30 1.0 0 0 5 2]
    set full [punvar::fits::network single_n $capacitor_op $omega 1e30 1.0 1 1 5 2]
    set added [punvar::complex::sub [punvar::complex::div {1 0} $full] [punvar::complex::div {1 0} $quasi]]
    set expected [punvar::complex::add [punvar::fits::channel_z $omega 1e-3 10e-15] [list [punvar::fits::gate_ohm 5 2] 0]]
    list [within 1e-6 [lindex $expected 0] [lindex $added 0]] [within 1e-6 [lindex $expected 1] [lindex $added 1]]
} -result {1 1}

test solve-known {a 2 by 2 complex system} -body {
    set x [punvar::complex::solve {{{0 0} {1 0}} {{2 0} {0 1}}} {{3 0} {2 3}}]
    list [within 1e-12 1.0 [lindex $x 0 0]] [within 1e-12 0.0 [lindex $x 0 1]] \
        [within 1e-12 3.0 [lindex $x 1 0]] [within 1e-12 0.0 [lindex $x 1 1]]
} -result {1 1 1 1}

test solve-singular {a singular network is an error} -body {
    punvar::complex::solve {{{1 0} {1 0}} {{1 0} {1 0}}} {{1 0} {1 0}}
} -returnCodes error -result {the network is singular}

# limits of the checks

test limit-direct {a fit just inside 1 % in C passes, just past fails, in both senses} -body {
    set rows [list \
        {pair_n 5 2 0.00 100.99 100.0 10.0 10.0} {pair_n 5 2 0.05 99.01 100.0 10.0 10.0} \
        {pair_n 5 2 0.10 101.01 100.0 10.0 10.0} {pair_n 5 2 0.15 98.99 100.0 10.0 10.0}]
    lmap row [punvar::fits::beyond $rows 0.01 0.05] {lindex $row 3}
} -result {0.10 0.15}

test limit-direct-rs {a fit just inside 5 % in Rs passes, just past fails, in both senses} -body {
    set rows [list \
        {pair_n 5 2 0.00 100.0 100.0 10.499 10.0} {pair_n 5 2 0.05 100.0 100.0 9.501 10.0} \
        {pair_n 5 2 0.10 100.0 100.0 10.501 10.0} {pair_n 5 2 0.15 100.0 100.0 9.499 10.0}]
    lmap row [punvar::fits::beyond $rows 0.01 0.05] {lindex $row 3}
} -result {0.10 0.15}

test limit-nqs {the physical estimate may be 20 % off the NQS run, not more} -body {
    lmap {a b} {119.99 100.0 80.01 100.0 120.01 100.0 79.99 100.0} {
        expr {[punvar::fits::deviation $a $b] <= 0.2}
    }
} -result {1 1 0 0}

# fits against direct N-cell runs

set direct_checks {}
proc direct_checks {} {
    global direct_checks fits_folder runs nfet pfet
    if {$direct_checks ne ""} {
        return $direct_checks
    }
    set library [punvar::ngspice::kit_library]
    set fits [dict create]
    foreach name [list pair_n single_n pair_p single_p $nfet $pfet] {
        dict set fits $name [punvar::fits::load [file join $fits_folder $name.tcl]]
    }
    set jobs {}
    set meta {}
    foreach name {ff_hot ss_cold} {
        set corner [corner_named $name]
        foreach device [list $nfet $pfet] {
            set points [punvar::fits::check_points $device $fits $name]
            set values [lsort -real -unique [concat {*}[dict values $points]]]
            set run direct_[dict get $punvar::characterise::short $device]_$name
            lappend jobs [dict create name $run folder [file join $runs $run] \
                deck [punvar::characterise::direct_deck $device $corner $::library_path $values]]
            dict set meta $run [list $device $corner $points]
        }
    }
    set logs [punvar::ngspice::run_pool $jobs [punvar::characterise::workers]]
    set direct_checks [dict create]
    dict for {run entry} $meta {
        lassign $entry device corner points
        foreach row [punvar::fits::compare_direct $device $fits $corner [dict get $logs $run] $points] {
            dict lappend direct_checks "[lindex $row 0] [dict get $corner name]" $row
        }
    }
    return $direct_checks
}
set library_path [punvar::ngspice::kit_library]

foreach form {pair_n single_n pair_p single_p} {
    foreach corner {ff_hot ss_cold} {
        test fit-direct-$form-$corner "56 cells of every $form geometry at $corner, Vctl 0, steepest and 3.3 V, against the fit: 1 % in C, 5 % in Re(Z)" -body {
            set rows [dict get [direct_checks] "$form $corner"]
            set worst_c 0
            set worst_r 0
            foreach row $rows {
                set worst_c [expr {max($worst_c, [lindex $row 8])}]
                set worst_r [expr {max($worst_r, [lindex $row 9])}]
            }
            puts [format "%s %s: %d points, largest difference %.3f %% in C, %.3f %% in Re(Z)" \
                $form $corner [llength $rows] [expr {100 * $worst_c}] [expr {100 * $worst_r}]]
            list [expr {[llength $rows] >= 48}] [punvar::fits::beyond $rows 0.01 0.05]
        } -result {1 {}}
    }
}

# A single's two-port closed by a bypass that the characterisation never
# used, against a direct run of four fingers with their own MIMs. Both
# admittances are taken thirteen times, as 52 fingers, with 600 ohm of Rp
# and the bench's 50 fF, so the figures are those of a block near the
# design's size. A single characterised with its bypass and moved to
# another by a quasi-static network read such a block's phase range 1.1 to
# 1.6 deg high. The prediction with the reference bypass in place of the
# drawn one must miss, to show that the comparison sees the bypass.

proc gamma_figures {rows scale} {
    set z0 50.0
    set table {}
    foreach row $rows {
        lassign $row vctl g b
        set yr [expr {($scale * $g + 1.0 / 600.0) * $z0}]
        set yi [expr {($scale * $b + $::omega * 50e-15) * $z0}]
        set gamma [punvar::complex::div [list [expr {1.0 - $yr}] [expr {-$yi}]] [list [expr {1.0 + $yr}] $yi]]
        lappend table [list $vctl {*}$gamma]
    }
    return [punvar::figures::figures $table]
}

proc figure_differences {one two} {
    set differences {}
    foreach name {phase_range_deg loss_variation_db loss_mean_db} {
        lappend differences [expr {abs([dict get $one $name] - [dict get $two $name])}]
    }
    return $differences
}

foreach form {single_n single_p} {
    test two-port-$form "the $form two-port closed by a bypass of 0.6 times the oxide, four fingers at sf_hot, within 0.3 deg and 0.02 dB of a direct run" -body {
        set corner [corner_named sf_hot]
        set count 4
        lassign [punvar::characterise::single_deck $form 5 2 $corner $library_path $count 0.6] deck side
        set run two_port_$form
        set log [dict get [punvar::ngspice::run_pool [list [dict create name $run \
            folder [file join $runs $run] deck $deck]] 1] $run]
        set fit [punvar::fits::load [file join $fits_folder $form.tcl]]
        set bypass [punvar::fits::mim_y [dict get $fit mim] $side $side sf_hot [punvar::fits::omega $fit]]
        # one bias resistor for the four fingers
        set share [expr {[dict get $fit shares sf_hot] * $count / double([dict get $punvar::characterise::bias fingers])}]
        set direct {}
        set predicted {}
        set reference {}
        foreach {vctl values} [punvar::ngspice::read_prints $run $log] {
            lappend direct [list $vctl [dict get $values g] [dict get $values b]]
            lappend predicted [list $vctl {*}[punvar::fits::admittance $fit 5 2 sf_hot $vctl $count $bypass $share]]
            lappend reference [list $vctl {*}[punvar::fits::admittance $fit 5 2 sf_hot $vctl $count]]
        }
        set scale [expr {52.0 / $count}]
        set measured [gamma_figures $direct $scale]
        lassign [figure_differences [gamma_figures $predicted $scale] $measured] phase variation mean
        lassign [figure_differences [gamma_figures $reference $scale] $measured] wrong
        puts [format "%s: 52 fingers at sf_hot, phase range %.2f deg direct, two-port off by %.3f deg, %.4f and %.4f dB;\
            with the reference bypass off by %.2f deg" $form [dict get $measured phase_range_deg] $phase $variation $mean $wrong]
        list [llength $direct] [expr {$phase <= 0.3}] [expr {$variation <= 0.02}] [expr {$mean <= 0.02}] [expr {$wrong > 1.0}]
    } -result {67 1 1 1 1}
}

test two-port-pair {a pair is no two-port} -body {
    punvar::characterise::single_deck pair_n 5 2 [corner_named tt] $library_path 4 1.0
} -returnCodes error -result {pair_n is not a single}

test two-port-no-path {a single's tune without a path to ground is an error} -body {
    punvar::fits::port_y {{0 1e-3} {0 -1e-3} {0 -1e-3} {0 1e-3}} 1e300 {0.0 -1e-3}
} -returnCodes error -result {tune of the single's cell has no path to ground}

test two-port-hand {a two-port of a 10 fF capacitor from rf to tune, closed by 30 fF, is 7.5 fF} -body {
    set y [expr {$omega * 10e-15}]
    set ports [list [list 0.0 $y] [list 0.0 [expr {-$y}]] [list 0.0 [expr {-$y}]] [list 0.0 $y]]
    set port [punvar::fits::port_y $ports 1e30 [list 0.0 [expr {$omega * 30e-15}]]]
    list [within 1e-20 0.0 [lindex $port 0]] [within 1e-6 7.5 [expr {[lindex $port 1] / $omega * 1e15}]]
} -result {1 1}

test two-port-one-port-fit {a single's fit that holds a one-port, not the y parameters, fails} -body {
    punvar::fits::ports {path old.tcl grid {0 1} frequency 2.44e9 cells {5 {2 {tt {g {1 1} c {1 1}}}}}} 5 2 tt 0.5
} -returnCodes error -result {old.tcl has no g11}

test two-port-pair-bypass {a pair's one-port takes no bypass} -body {
    set fit [punvar::fits::load [file join $fits_folder pair_n.tcl]]
    punvar::fits::admittance $fit 5 2 tt 1.0 1 {0.0 1e-3}
} -returnCodes error -match glob -result {*pair_n.tcl is a one-port and takes no bypass or share}

# the physical estimate against the acnqsmod = 1 run

foreach form {pair_n single_n pair_p single_p} device [list $nfet $nfet $pfet $pfet] {
    test physical-nqs-$form "the physical Rs of a $form cell, W 5 um, L 2 um, at tt and 3.3 V is within 20 % of the acnqsmod = 1 run" -body {
        set kit [punvar::fits::load [file join $fits_folder $form.tcl]]
        set device_fit [punvar::fits::load [file join $fits_folder $device.tcl]]
        set nqs [punvar::fits::load [file join $fits_folder nqs $form.tcl]]
        # the NQS cards have no gate resistance (rgatemod = 0), so neither has the estimate here
        set physical [lindex [punvar::fits::physical $kit $device_fit 5 2 tt 3.3 1 0] 0]
        set reference [punvar::fits::kit_rs $nqs 5 2 tt 3.3]
        puts [format "%s: physical %.1f ohm, acnqsmod = 1 %.1f ohm, kit %.1f ohm" $form $physical $reference \
            [punvar::fits::kit_rs $kit 5 2 tt 3.3]]
        expr {[punvar::fits::deviation $physical $reference] <= 0.2}
    } -result 1
}

cleanupTests
