package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require punvar

set cases [file join $root tests cases datasheet]
set limits [file join $root signoff phase_term.limits.toml]
set committed [punvar::ngspice::read_text [file join $root doc phase_term_runs.rst]]
set omega [expr {2.0 * acos(-1.0) * 2.44e9}]

# a control-grid table of one Gamma value
proc flat {re im} {
    lmap vctl [punvar::characterise::grid] {list $vctl $re $im}
}

# Gamma of an ideal series R and C into 50 ohm at each control point, the
# capacitance stepping from low to high
proc swept {r low high} {
    global omega
    set rows {}
    set grid [punvar::characterise::grid]
    set last [expr {[llength $grid] - 1}]
    set i 0
    foreach vctl $grid {
        set c [expr {$low + ($high - $low) * $i / double($last)}]
        set x [expr {-1.0 / ($omega * $c)}]
        lappend rows [list $vctl {*}[punvar::rtps::gamma_type1 $r $x]]
        incr i
    }
    return $rows
}

# the extra capacitance against a hand evaluation

test datasheet-capacitance-equal {the hand value and the procedure agree} -body {
    lassign [lindex [punvar::datasheet::with_capacitance [flat 0.0 0.0] 1e-12] 0] - re im
    set x [expr {$omega * 1e-12 * 50.0}]
    set d [expr {4.0 + $x * $x}]
    expr {abs($re + $x * $x / $d) < 1e-12 && abs($im + 2.0 * $x / $d) < 1e-12}
} -result 1

test datasheet-capacitance-none {no extra capacitance leaves Gamma as it is} -body {
    lassign [lindex [punvar::datasheet::with_capacitance [flat 0.3 -0.4] 0.0] 0] - re im
    list [format %.9f $re] [format %.9f $im]
} -result {0.300000000 -0.400000000}

# the bisection: the answer just holds the limit, a little more does not

set table [swept 2.0 0.3e-12 3e-12]

test datasheet-headroom-edge {the phase range holds at the headroom and not 0.02 fF above it} -body {
    set limit [expr {[punvar::figures::phase_range_deg $table] - 10.0}]
    set extra [punvar::datasheet::headroom $table $limit 5e-12]
    list [expr {[punvar::figures::phase_range_deg [punvar::datasheet::with_capacitance $table $extra]] >= $limit}] \
        [expr {[punvar::figures::phase_range_deg [punvar::datasheet::with_capacitance $table [expr {$extra + 2e-17}]]] < $limit}]
} -result {1 1}

test datasheet-headroom-below {a corner already under the limit has none} -body {
    punvar::datasheet::headroom $table [expr {[punvar::figures::phase_range_deg $table] + 0.01}] 5e-12
} -result 0.0

test datasheet-headroom-above {a corner that holds the limit at the span's end reports the span} -body {
    punvar::datasheet::headroom $table 1.0 5e-12
} -result 5e-12

test datasheet-headrooms-least-first {the least headroom is named when it comes first} -body {
    set limit [expr {[punvar::figures::phase_range_deg $table] - 10.0}]
    lindex [punvar::datasheet::headrooms [dict create hot [swept 2.0 0.3e-12 2.5e-12] cold $table] 67 $limit] 1
} -result hot

test datasheet-headrooms-least-last {the least headroom is named when it comes last} -body {
    set limit [expr {[punvar::figures::phase_range_deg $table] - 10.0}]
    lindex [punvar::datasheet::headrooms [dict create cold $table hot [swept 2.0 0.3e-12 2.5e-12]] 67 $limit] 1
} -result hot

test datasheet-headrooms-cut {the cut takes the first points of the control range} -body {
    set cut [lrange $table 0 60]
    dict get [lindex [punvar::datasheet::headrooms [dict create tt $table] 61 10.0] 0] tt range
} -result [punvar::figures::phase_range_deg [lrange [swept 2.0 0.3e-12 3e-12] 0 60]]

# the control's time constant

test datasheet-settling-hand {the bias resistor, the capacitance on tune and their product at tt, by hand} -body {
    lassign [punvar::datasheet::settling_hand [punvar::design::load [file join $root design phase_term.tcl]]] ohm farads seconds
    # 2000 * 9.9408 / 0.634 + 2 * 188.2 / 2.044 ohm; 56 * 5 * 2 * 2.977 fF + 2 * 32.46 * 25.68 fF
    list [format %.0f $ohm] [format %.4f [expr {$farads * 1e12}]] [format %.2f [expr {$seconds * 1e9}]]
} -result {31543 3.3343 105.17}

test datasheet-settling-agrees {a step 20 % off the hand value agrees} -body {
    punvar::compare::settling_agrees 126e-9 105e-9
} -result 1

test datasheet-settling-past {a step 26 % off the hand value does not} -body {
    punvar::compare::settling_agrees 132.3e-9 105e-9
} -result 0

test datasheet-settling-double {a step twice the hand value does not} -body {
    punvar::compare::settling_agrees 210e-9 105e-9
} -result 0

test datasheet-settling-half {a step half the hand value does not} -body {
    punvar::compare::settling_agrees 52.5e-9 105e-9
} -result 0

# the limits

test datasheet-limit-min {the phase range row's limit is its min} -body {
    punvar::corners::limit [punvar::corners::specs $limits] rf.phase_range_deg min
} -result 45

test datasheet-limit-max {the loss variation row's limit is its max} -body {
    punvar::corners::limit [punvar::corners::specs $limits] rf.loss_variation_db max
} -result 1.0

test datasheet-limit-none {a figure without a binding row fails} -body {
    punvar::corners::limit [punvar::corners::specs $limits] rf.phase_error_deg max
} -returnCodes error -result {the limits have no binding row on rf.phase_error_deg with a max}

# the tables of a datasheet

test datasheet-rst-tables {two tables and the text around them are read} -body {
    lassign [punvar::compare::rst_tables [punvar::ngspice::read_text [file join $cases two_tables.rst]]] tables prose
    list [llength $tables] [lindex $tables 0] [llength $prose]
} -result {2 {{corner {phase range (deg)}} {tt 70.23} {sf_hot 49.65}} 4}

test datasheet-rst-open {a table without its closing rule fails} -body {
    punvar::compare::rst_tables [punvar::ngspice::read_text [file join $cases open_table.rst]]
} -returnCodes error -match glob -result {a table ends without its closing rule*}

# the committed after-run part against fresh runs: a planted stale figure
# just past and just within each goal, a missing table and an unparsed one

proc planted {from to} {
    global committed
    if {[string first $from $committed] < 0} {
        error "the datasheet has no \"$from\""
    }
    return [string map [list $from $to] $committed]
}

# the committed part with one figure of the signed-off table's tt row
# moved by delta, or replaced where delta is not a number
proc stale {column delta} {
    global committed
    set lines [split $committed \n]
    set index [lsearch -regexp $lines {^tt +[0-9]}]
    set cells [regexp -all -inline {\S+} [lindex $lines $index]]
    set old [lindex $cells $column]
    if {[string is double -strict $delta]} {
        set decimals [expr {[string length $old] - [string first . $old] - 1}]
        set new [format %.${decimals}f [expr {$old + $delta}]]
    } else {
        set new [format %-*s [string length $old] $delta]
    }
    lset lines $index [regsub "(\\s)[string map {. \\.} $old](\\s|\$)" [lindex $lines $index] "\\1$new\\2"]
    return [join $lines \n]
}

test datasheet-equal {the committed part equals itself} -body {
    punvar::compare::datasheet_differences $committed $committed
} -result {}

test datasheet-stale-deg-past {a phase range 0.06 deg off is stale} -body {
    llength [punvar::compare::datasheet_differences [stale 1 0.06] $committed]
} -result 1

test datasheet-stale-deg-within {a phase range 0.04 deg off passes} -body {
    punvar::compare::datasheet_differences [stale 1 -0.04] $committed
} -result {}

test datasheet-stale-db-past {a mean loss 0.006 dB off is stale} -body {
    llength [punvar::compare::datasheet_differences [stale 3 -0.006] $committed]
} -result 1

test datasheet-stale-db-within {a mean loss 0.004 dB off passes} -body {
    punvar::compare::datasheet_differences [stale 3 0.004] $committed
} -result {}

test datasheet-stale-unparsed {a figure that is no number is a difference} -body {
    lindex [punvar::compare::datasheet_differences [stale 1 oops] $committed] 0
} -match glob -result {table 1, tt, phase range (deg): "oops" is not a number}

test datasheet-stale-missing-table {a datasheet without its headroom table differs} -body {
    set start [string first "\n=========== " $committed]
    set end [string first "\nControl leakage" $committed]
    punvar::compare::datasheet_differences [string replace $committed $start [expr {$end - 1}] ""] $committed
} -match glob -result {*tables where the fresh runs give*}

test datasheet-stale-corner {a headroom set by another corner is a difference} -body {
    lindex [punvar::compare::datasheet_differences [planted "The least is set by" "The least is set by tt, not"] $committed] 0
} -match glob -result {text *}

# the largest input power from a committed large-signal study

test datasheet-largest-power {the least power and every corner that sets it, the least first} -body {
    set path [file join [makeDirectory datasheet_large] largest.tcl]
    set channel [open $path w]
    puts $channel {set largest {tt {dbm 3 bound found missed phase_range_deg} sf_hot {dbm -8 bound found missed phase_range_deg} sf_low_hot {dbm -10 bound found missed loss_variation_db} ff_cold {dbm -10 bound found missed phase_range_deg}}}
    puts $channel {set figures {tt {3 {phase_range_deg 45.9 loss_variation_db 0.64 loss_mean_db 1.74}} sf_hot {-8 {phase_range_deg 45.3 loss_variation_db 0.12 loss_mean_db 1.57}} sf_low_hot {-10 {phase_range_deg 45.1 loss_variation_db 0.13 loss_mean_db 1.58}} ff_cold {-10 {phase_range_deg 60.1 loss_variation_db 0.99 loss_mean_db 1.2}}}}
    close $channel
    lassign [punvar::datasheet::largest_power $path] table least setting count
    list $least $setting $count [lmap row [lrange $table 1 end] {lindex $row 0}] [lindex $table 2 3]
} -result {-10 {ff_cold sf_low_hot} 4 {ff_cold sf_low_hot sf_hot tt} 45.10}

test datasheet-largest-power-missing {a corner without its power fails} -body {
    set path [file join [makeDirectory datasheet_large_missing] largest.tcl]
    set channel [open $path w]
    puts $channel {set largest {tt {bound found}}}
    puts $channel {set figures {}}
    close $channel
    punvar::datasheet::largest_power $path
} -returnCodes error -match glob -result {the committed large-signal study * has no dbm at tt}

test datasheet-power-order-below {a corner below the span ranks under one at its lowest power, in either order} -body {
    set one {tt {dbm -20 bound found} ff_hot {dbm -20 bound below}}
    set other {ff_hot {dbm -20 bound below} tt {dbm -20 bound found}}
    list [punvar::datasheet::least_corners [punvar::datasheet::power_order $one study]] \
        [punvar::datasheet::least_corners [punvar::datasheet::power_order $other study]] \
        [punvar::datasheet::shown_power [dict get $one ff_hot]]
} -result {ff_hot ff_hot {below -20}}

test datasheet-runs-no-values {the after-run part without signoff's values fails} -body {
    punvar::datasheet::runs_text [file join $cases absent.csv] $cases [file join $cases absent.tcl] $limits {} $cases {}
} -returnCodes error -match glob -result {signoff's table * can't be read*}

cleanupTests
