package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require punvar

set folder [file join $root build tests benches]
set stand_in [file join $root tests cases benches ideal_phase_term.sp]

# the bench deck with the ideal stand-in included after its title line
proc run_bench {name} {
    global root folder stand_in
    set run [file join $folder $name]
    file delete -force $run
    file mkdir $run
    set channel [open [file join $root benches phase_term_$name.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    set deck [file join $run deck.sp]
    set channel [open $deck w]
    puts $channel [join [linsert $lines 1 ".include $stand_in"] \n]
    close $channel
    set here [pwd]
    cd $run
    try {
        exec ngspice -b deck.sp > run.log 2>@1
    } finally {
        cd $here
    }
    return $run
}

# Gamma of the stand-in in closed form: Z = 1 / (G + j w C) with G = 1 mS + 10 mS/V
# times Vctl and C = 1 pF plus the bench's 50 fF, against 50 ohm
proc gamma {vctl} {
    set w [expr {2 * acos(-1) * 2.44e9}]
    set g [expr {1e-3 + 1e-2 * $vctl}]
    set b [expr {$w * 1.05e-12}]
    set d [expr {$g * $g + $b * $b}]
    set zr [expr {$g / $d}]
    set zi [expr {-$b / $d}]
    set nr [expr {$zr - 50.0}]
    set dr [expr {$zr + 50.0}]
    set dd [expr {$dr * $dr + $zi * $zi}]
    return [list [expr {($nr * $dr + $zi * $zi) / $dd}] [expr {($zi * $dr - $nr * $zi) / $dd}]]
}

# one run of each deck serves its tests
set rf_run [run_bench rf]
set leak_run [run_bench leak]

test bench-rf-points {each Gamma point of the rf bench equals the closed-form value} -body {
    set table [punvar::figures::read_table [file join $rf_run gamma.txt]]
    set worst 0.0
    foreach row $table {
        lassign $row vctl re im
        lassign [gamma $vctl] exact_re exact_im
        set worst [expr {max($worst, abs($re - $exact_re), abs($im - $exact_im))}]
    }
    list [llength $table] [expr {$worst < 1e-5}]
} -result {67 1}

test bench-rf-figures {the rf figures equal those of the closed-form table} -body {
    set table [punvar::figures::read_table [file join $rf_run gamma.txt]]
    set exact {}
    for {set k 0} {$k < 67} {incr k} {
        set vctl [expr {0.05 * $k}]
        lappend exact [list $vctl {*}[gamma $vctl]]
    }
    set simulated [punvar::figures::figures $table]
    set expected [punvar::figures::figures $exact]
    set result {}
    dict for {name value} $expected {
        lappend result $name [expr {abs([dict get $simulated $name] - $value) < 1e-3}]
    }
    set result
} -result {phase_range_deg 1 loss_variation_db 1 loss_mean_db 1 phase_error_deg 1 phase_span_mid_deg 1}

# 3.3 V across 1 Gohm is 3.3 nA at the top of the sweep
test bench-leak {the leak bench prints the largest ctl current in nA} -body {
    set channel [open [file join $leak_run run.log] r]
    set log [read $channel]
    close $channel
    regexp -line {^ctl_leakage_na = (\S+)$} $log -> value
    format %.4f $value
} -result 3.3000

cleanupTests
