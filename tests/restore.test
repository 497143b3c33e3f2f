package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require punvar

set cases [file join $root tests cases restore]
set limits [file join $root signoff phase_term.limits.toml]
set runs [file join $root build tests restore]
set design {device sky130_fd_pr__nfet_g5v0d10v5 w 5 fingers 56 rows 4}

source [file join $root tests command.tcl]

proc card {lines name} {
    lsearch -inline -glob $lines "$name *"
}

proc restored {path} {
    lassign [punvar::restore::netlist $path $::design] text restored left
    return [list [split [string trim $text] \n] $restored $left]
}

# netlist

test restore-split {fingers with drain and source on one net get the drawn junctions} -body {
    lassign [restored [file join $cases split.spice]] lines restored left
    list $restored $left [card $lines X0] [card $lines X1]
} -result {2 1 {X0 rf__a tune__a rf__a gnd__a sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=0.7767857143 as=0.7767857143 pd=5.667857143 ps=5.667857143} {X1 rf__b tune__b rf__c gnd__a sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=0.7767857143 as=0.7767857143 pd=5.667857143 ps=5.667857143}}

test restore-other-nets {a finger with drain and source on different nets is left as it is} -body {
    lassign [restored [file join $cases split.spice]] lines restored left
    card $lines X2
} -result {X2 rf__d tune__c gnd__b gnd__b sky130_fd_pr__nfet_g5v0d10v5 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2}

test restore-wiring {the wiring is kept} -body {
    lassign [restored [file join $cases split.spice]] lines restored left
    list [card $lines Rw0] [card $lines C0] [lindex $lines end]
} -result {{Rw0 rf__a rf__b 0.25} {C0 rf__a gnd 1e-15} .ends}

test restore-missing {a netlist that is not there is an error} -body {
    restored [file join $cases none.spice]
} -returnCodes error -match glob -result {netlist * can't be read}

test restore-garbled {a garbled junction value is an error} -body {
    restored [file join $cases garbled.spice]
} -returnCodes error -match glob -result {*garbled.spice line 2: ad=0.7x5 is not a number}

test restore-no-ps {a finger without ps is an error} -body {
    restored [file join $cases no_ps.spice]
} -returnCodes error -match glob -result {*no_ps.spice line 2: sky130_fd_pr__nfet_g5v0d10v5 instance has no ps}

test restore-three-nets {a finger with three nets is an error} -body {
    restored [file join $cases three_nets.spice]
} -returnCodes error -match glob -result {*three_nets.spice line 2: sky130_fd_pr__nfet_g5v0d10v5 instance without four nets}

test restore-no-fingers {a netlist without fingers is an error} -body {
    restored [file join $cases no_fingers.spice]
} -returnCodes error -match glob -result {* holds no sky130_fd_pr__nfet_g5v0d10v5 instance}

test restore-no-control {a bench without a control section is an error} -body {
    punvar::restore::deck [file join $cases no_control.sp] [punvar::ngspice::kit_library] \
        {name tt process tt res typ cap typ temp 27} [file join $cases split.spice]
} -returnCodes error -match glob -result {bench * has no control section}

test save-gamma {each rf run's Gamma table is saved by model and corner} -body {
    set runs_folder [makeDirectory save_gamma]
    foreach {tag job} {restored restored_rf_tt restored restored_rf_ff_hot restored restored_nqs_rf_tt crossing crossing_rf_sf_low_hot} {
        file mkdir [file join $runs_folder $tag $job]
        makeFile "table of $job" gamma.txt [file join $runs_folder $tag $job]
    }
    set folder [file join $runs_folder saved]
    punvar::restore::save_gamma $runs_folder $folder {{kit restored {{name tt} {name ff_hot}}} {nqs restored {{name tt}}}
        {crossing crossing {{name sf_low_hot}}}}
    lsort [glob -tails -directory $folder *.txt]
} -result {crossing_sf_low_hot.txt kit_ff_hot.txt kit_tt.txt nqs_tt.txt}

test save-gamma-missing {an rf run without its Gamma table is an error} -body {
    set runs_folder [makeDirectory save_gamma_missing]
    file mkdir [file join $runs_folder restored restored_rf_tt]
    punvar::restore::save_gamma $runs_folder [file join $runs_folder saved] {{kit restored {{name tt}}}}
} -returnCodes error -match glob -result {the rf run at tt wrote no Gamma table *}

test restore-nokit {punvar restore on the kit nokit exits with its reason} -body {
    lassign [punvar_command restore --extracted [file join $cases split.spice] --kit nokit \
        --out [file join $runs nokit] --runs [file join $runs nokit_runs] --workers 1] status stdout stderr
    list $status [string match {*kit nokit is not installed*} $stderr]
} -result {1 1}

# rows and limits

test specs-binding {the binding rf rows at the corners are phase range, loss variation and mean loss} -body {
    lmap row [punvar::corners::binding_rf [punvar::corners::specs $limits]] {dict get $row name}
} -result {phase_range loss_variation loss_mean}

set phase_row {name phase_range figure rf.phase_range_deg min 45}
set loss_row {name loss_variation figure rf.loss_variation_db max 1.0}

test verdict-min-past {a phase range just under 45 deg fails, at its corner} -body {
    punvar::restore::verdict [list $phase_row] {a {phase_range_deg 45.01} b {phase_range_deg 44.99}}
} -result {{phase_range 44.99 b {at least 45} fail}}

test verdict-min-order {the least phase range is found in either order} -body {
    punvar::restore::verdict [list $phase_row] {a {phase_range_deg 44.99} b {phase_range_deg 45.01}}
} -result {{phase_range 44.99 a {at least 45} fail}}

test verdict-min-inside {a phase range of 45 deg passes} -body {
    punvar::restore::verdict [list $phase_row] {a {phase_range_deg 50.0} b {phase_range_deg 45.0}}
} -result {{phase_range 45.0 b {at least 45} pass}}

test verdict-max-past {a loss variation just over 1 dB fails, at its corner} -body {
    punvar::restore::verdict [list $loss_row] {a {loss_variation_db 0.99} b {loss_variation_db 1.01}}
} -result {{loss_variation 1.01 b {at most 1.0} fail}}

test verdict-max-order {the greatest loss variation is found in either order} -body {
    punvar::restore::verdict [list $loss_row] {a {loss_variation_db 1.01} b {loss_variation_db 0.99}}
} -result {{loss_variation 1.01 a {at most 1.0} fail}}

test verdict-max-inside {a loss variation of 1 dB passes} -body {
    punvar::restore::verdict [list $loss_row] {a {loss_variation_db 1.0} b {loss_variation_db 0.5}}
} -result {{loss_variation 1.0 a {at most 1.0} pass}}

test verdict-missing {a corner without the figure is an error} -body {
    punvar::restore::verdict [list $loss_row] {a {phase_range_deg 50}}
} -returnCodes error -result {corner a has no figure loss_variation_db for row loss_variation}

test verdict-garbled {a figure that is not a number is an error} -body {
    punvar::restore::verdict [list $loss_row] {a {loss_variation_db 0.5x}}
} -returnCodes error -result {corner a: loss_variation_db is "0.5x", not a number}

test named-missing {a corner that the limits lack is an error} -body {
    punvar::corners::named [punvar::corners::read $limits] {tt nocorner}
} -returnCodes error -result {no corner named nocorner}

test verdict-not-finite {a figure of NaN or Inf is an error, not a pass} -body {
    list [catch {punvar::restore::verdict [list $loss_row] {a {loss_variation_db NaN}}} message] $message \
        [catch {punvar::restore::verdict [list $phase_row] {a {phase_range_deg Inf}}} message] $message
} -result {1 {corner a: loss_variation_db is "NaN", not a number} 1 {corner a: phase_range_deg is "Inf", not a number}}

test leak-nan {a leak figure of nan is an error} -body {
    punvar::restore::leak_figures leak_tt "ctl_leakage_na = nan\n"
} -returnCodes error -result {ngspice run leak_tt: ctl_leakage_na is "nan", not a number}

test leak-missing {a leak run that printed no figure is an error} -body {
    punvar::restore::leak_figures leak_tt "ctl_current = 1\n"
} -returnCodes error -result {ngspice run leak_tt printed no ctl_leakage_na}

# the NQS rows and the rows that the sizing's trim kept

set nqs_specs [punvar::corners::nqs_rows [punvar::corners::specs $limits]]

test nqs-rows-limits {the NQS rows are the loss variation and mean loss rows at their limits} -body {
    lmap spec $nqs_specs {list [dict get $spec figure] [dict get $spec max]}
} -result {{rf.loss_variation_db 1.0} {rf.loss_mean_db 3.0}}

test nqs-rows-missing {limits without the mean loss row are an error} -body {
    punvar::corners::nqs_rows [lrange [punvar::corners::specs $limits] 0 0]
} -returnCodes error -result {the limits give 0 of the NQS rows on loss_variation_db, loss_mean_db}

proc nqs_verdict {lv mean} {
    punvar::restore::verdict $::nqs_specs [dict create tt [dict create loss_variation_db $lv loss_mean_db $mean]]
}

test kept-missed-just-past {a kept mean loss just over 3.0 dB is missed} -body {
    punvar::restore::kept_missed [nqs_verdict 3.5 3.001] $nqs_specs loss_mean_db
} -result {{loss_mean 3.001 tt {at most 3.0} fail}}

test kept-held-on-limit {a kept mean loss of 3.0 dB holds} -body {
    punvar::restore::kept_missed [nqs_verdict 3.5 3.0] $nqs_specs loss_mean_db
} -result {}

test kept-none {a failing row that was not kept is not missed} -body {
    punvar::restore::kept_missed [nqs_verdict 3.5 3.2] $nqs_specs {}
} -result {}

test kept-both {both rows kept, the loss variation just over 1.0 dB} -body {
    punvar::restore::kept_missed [nqs_verdict 1.001 2.9] $nqs_specs {loss_variation_db loss_mean_db}
} -result {{loss_variation 1.001 tt {at most 1.0} fail}}

test kept-unknown {a kept figure that is no NQS row is an error} -body {
    punvar::restore::kept_missed [nqs_verdict 0.5 2.0] $nqs_specs phase_range_deg
} -returnCodes error -result {the design keeps "phase_range_deg", which is not an NQS row}

# the crossing run's pieces

proc rf_bench {} {
    set channel [open [file join $::root benches phase_term_rf.sp] r]
    set text [read $channel]
    close $channel
    return $text
}

test cut-bench {the rf bench cut to 61 points runs its vector and its loop to 3.0 V} -body {
    set text [punvar::restore::cut_bench [rf_bench] 61]
    list [regexp -all {vector\(61\)} $text] [regexp -all {while i < 61\M} $text] [regexp -all {67} $text]
} -result {3 1 0}

test cut-bench-garbled {a bench whose loop does not name its points is refused} -body {
    punvar::restore::cut_bench [string map {"while i < 67" "while i < count"} [rf_bench]] 61
} -returnCodes error -result {the rf bench names its 67 control points in 3 vectors and 0 loops, not in vectors and one loop}

test cut-bench-past {a cut past the grid is refused} -body {
    punvar::restore::cut_bench [rf_bench] 68
} -returnCodes error -result {the control grid can't be cut to 68 points}

test binding-benches {the binding rows of both benches are the rf rows and the control leakage} -body {
    lmap spec [punvar::restore::binding_benches [punvar::corners::specs $limits]] {dict get $spec name}
} -result {phase_range loss_variation loss_mean ctl_leakage}

test crossings-cut-off-grid {a control cut off the 0.05 V grid is refused before any run} -body {
    punvar::restore::crossings [dict create root $root extracted none.spice design_path none.tcl limits $limits \
        cut_volts 3.02 table_path [file join $runs none.rst] out $runs runs $runs kit "" workers 1]
} -returnCodes error -result {the control cut 3.02 V is not on the grid of 0.05 V}

test crossings-nokit {punvar crossings on the kit nokit exits with its reason} -body {
    lassign [punvar_command crossings --kit nokit --extracted [file join $cases split.spice] \
        --out [file join $runs crossings_nokit] --runs [file join $runs nokit]] status stdout stderr
    list $status [string match {*nokit is not installed*} $stderr]
} -result {1 1}

test crossings-no-netlist {punvar crossings without an extracted netlist exits} -body {
    lassign [punvar_command crossings --extracted [file join $cases none.spice] \
        --out [file join $runs crossings_none] --runs [file join $runs none]] status stdout stderr
    list $status [string match {*none.spice*} $stderr]
} -result {1 1}

# the first block's restored netlist under the acnqsmod = 1 card

set block ""
proc block {} {
    global block root runs limits
    if {$block ne ""} {
        return $block
    }
    cd $root
    exec signoff extract signoff/phase_term.toml 2>@1
    set design [punvar::design::load [file join $root design phase_term.tcl]]
    lassign [punvar::restore::netlist [file join $root build extracted phase_term.spice] $design] text
    file mkdir $runs
    set path [file join $runs phase_term.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set corners [punvar::corners::read $limits]
    set block [punvar::restore::simulate $path [punvar::corners::named $corners tt] \
        [punvar::corners::named $corners $punvar::corners::nqs] $root $runs \
        [punvar::ngspice::kit_library] [punvar::characterise::workers] block]
    return $block
}

foreach {name figure} {nqs-loss-variation loss_variation_db nqs-loss-mean loss_mean_db} {
    test $name "the NQS row on $figure holds on the restored netlist with acnqsmod = 1 at [join $punvar::corners::nqs {, }]" -body {
        set rows [punvar::corners::nqs_rows [punvar::corners::specs $limits]]
        set rows [lsearch -all -inline -glob $rows "* rf.$figure *"]
        set verdict [punvar::restore::verdict $rows [dict get [block] nqs]]
        foreach row $verdict {
            puts [format "%s: worst %.4g at %s (%s), %s" {*}$row]
        }
        lsearch -all -inline -index 4 $verdict fail
    } -result {}
}

test mid-span {the phase over the mid half spans at least half of the phase range, restored netlist at tt} -body {
    set figures [dict get [block] kit tt]
    puts [format "phase span over 0.825 to 2.475 V: %.2f deg of a %.2f deg range" \
        [dict get $figures phase_span_mid_deg] [dict get $figures phase_range_deg]]
    expr {[dict get $figures phase_span_mid_deg] >= 0.5 * [dict get $figures phase_range_deg]}
} -result 1

cleanupTests
