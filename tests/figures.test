package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases figures]
source [file join $root lib punvar rtps.tcl]
source [file join $root lib punvar figures.tcl]

proc case {name} {
    return [file join $::cases $name]
}

proc figures_of {name} {
    return [punvar::figures::figures [punvar::figures::read_table [case $name]]]
}

# numbers, or dictionaries and lists of numbers, equal to within 1e-4
proc approx {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {[string is double -strict $e]} {
            if {![string is double -strict $a] || abs($e - $a) > 1e-4} {
                return 0
            }
        } elseif {$e ne $a} {
            return 0
        }
    }
    return 1
}
customMatch approx approx

source [file join $root tests command.tcl]

# reading

test figures-read-1 {a table reads as vctl, Re and Im triples} -body {
    lindex [punvar::figures::read_table [case rising.txt]] 1
} -match approx -result {0.5 0.433012702 -0.25}

test figures-read-2 {a full 67-point grid reads} -body {
    set table [punvar::figures::read_table [case grid.txt]]
    list [llength $table] [lindex $table 0 0] [lindex $table end 0]
} -match approx -result {67 0.0 3.3}

# known answers

test figures-known-1 {rising phase, loss largest at the last point} -body {
    figures_of rising.txt
} -match approx -result {phase_range_deg 80.0 loss_variation_db 6.0206 loss_mean_db 6.8807 phase_error_deg 6.6667 phase_span_mid_deg 40.0}

test figures-known-2 {falling phase, loss largest at the first point} -body {
    figures_of falling.txt
} -match approx -result {phase_range_deg 80.0 loss_variation_db 6.0206 loss_mean_db 6.8807 phase_error_deg 6.6667 phase_span_mid_deg 40.0}

test figures-known-3 {phase maximum before minimum, loss minimum before maximum, both inside} -body {
    figures_of interior.txt
} -match approx -result {phase_range_deg 40.0 loss_variation_db 9.0309 loss_mean_db 6.7732 phase_error_deg 0.0 phase_span_mid_deg 40.0}

test figures-known-4 {phase minimum before maximum, loss maximum before minimum, both inside} -body {
    figures_of interior_swapped.txt
} -match approx -result {phase_range_deg 40.0 loss_variation_db 9.0309 loss_mean_db 6.7732 phase_error_deg 0.0 phase_span_mid_deg 40.0}

test figures-known-5 {a straight phase over the 67-point grid through 180 deg} -body {
    figures_of grid.txt
} -match approx -result {phase_range_deg 66.0 loss_variation_db 0.0 loss_mean_db 6.0206 phase_error_deg 0.0 phase_span_mid_deg 32.0}

test figures-loss-1 {loss per point from the magnitude} -body {
    punvar::figures::loss_db [punvar::figures::read_table [case interior.txt]]
} -match approx -result {6.0206 3.0103 12.0412 6.0206}

test figures-sign-1 {a falling phase has the range of the rising one} -body {
    set rising [punvar::figures::phase_range_deg [punvar::figures::read_table [case rising.txt]]]
    set falling [punvar::figures::phase_range_deg [punvar::figures::read_table [case falling.txt]]]
    list $rising $falling
} -match approx -result {80.0 80.0}

test figures-sign-2 {a falling phase is reported as falling} -body {
    punvar::figures::phase_deg [punvar::figures::read_table [case falling.txt]]
} -match approx -result {40.0 30.0 20.0 -10.0 -20.0 -30.0 -40.0}

# unwrapping

test figures-wrap-1 {a rising phase through 180 deg is unwrapped} -body {
    punvar::figures::phase_deg [punvar::figures::read_table [case wrap_rising.txt]]
} -match approx -result {170.0 179.0 181.0 190.0}

test figures-wrap-2 {a rising phase through 180 deg spans 20 deg} -body {
    punvar::figures::phase_range_deg [punvar::figures::read_table [case wrap_rising.txt]]
} -match approx -result 20.0

test figures-wrap-3 {a falling phase through -180 deg is unwrapped} -body {
    punvar::figures::phase_deg [punvar::figures::read_table [case wrap_falling.txt]]
} -match approx -result {-170.0 -179.0 -181.0 -190.0}

test figures-wrap-4 {a falling phase through -180 deg spans 20 deg} -body {
    punvar::figures::phase_range_deg [punvar::figures::read_table [case wrap_falling.txt]]
} -match approx -result 20.0

test figures-wrap-5 {a phase turning more than once keeps counting} -body {
    punvar::figures::phase_deg [punvar::figures::read_table [case turns.txt]]
} -match approx -result {0.0 100.0 200.0 300.0 400.0}

test figures-wrap-6 {a phase turning more than once spans all of it} -body {
    punvar::figures::phase_range_deg [punvar::figures::read_table [case turns.txt]]
} -match approx -result 400.0

# phase span over the mid half

test figures-span-1 {the span is taken over the mid half only} -body {
    punvar::figures::phase_span_mid_deg [punvar::figures::read_table [case span_known.txt]]
} -match approx -result 20.0

test figures-span-2 {a phase through 180 deg inside the window spans 20 deg} -body {
    punvar::figures::phase_span_mid_deg [punvar::figures::read_table [case span_wrap.txt]]
} -match approx -result 20.0

test figures-span-3 {least before greatest} -body {
    punvar::figures::phase_span_mid_deg [punvar::figures::read_table [case span_rising.txt]]
} -match approx -result 30.0

test figures-span-4 {greatest before least} -body {
    punvar::figures::phase_span_mid_deg [punvar::figures::read_table [case span_falling.txt]]
} -match approx -result 30.0

test figures-span-5 {one point in the window is too few} -body {
    punvar::figures::phase_span_mid_deg [punvar::figures::read_table [case window_short.txt]]
} -returnCodes error -result {phase span needs at least 2 points with vctl from 0.825 to 2.475 V, found 1}

# phase error window

test figures-window-1 {one raised point among five on a line} -body {
    punvar::figures::phase_error_deg [punvar::figures::read_table [case window.txt]]
} -match approx -result 40.0

test figures-window-2 {outliers outside the window are ignored} -body {
    punvar::figures::phase_error_deg [punvar::figures::read_table [case window_outside.txt]]
} -match approx -result 40.0

test figures-window-3 {an outlier inside the window counts} -body {
    punvar::figures::phase_error_deg [punvar::figures::read_table [case window_inside.txt]]
} -match approx -result 34.0

test figures-window-4 {points at 0.825 and 2.475 V are inside, points just beyond are not} -body {
    punvar::figures::phase_error_deg [punvar::figures::read_table [case edges.txt]]
} -match approx -result 6.6667

test figures-window-5 {one point in the window is too few} -body {
    punvar::figures::phase_error_deg [punvar::figures::read_table [case window_short.txt]]
} -returnCodes error -match glob -result {phase error needs at least 2 points *found 1}

test figures-window-6 {no point in the window is too few} -body {
    punvar::figures::figures [punvar::figures::read_table [case turns.txt]]
} -returnCodes error -match glob -result {phase error needs at least 2 points *found 0}

# bad tables

test figures-bad-1 {a missing file} -body {
    punvar::figures::read_table [case absent.txt]
} -returnCodes error -match glob -result {table */absent.txt does not exist}

test figures-bad-2 {a folder in place of a file} -body {
    punvar::figures::read_table $cases
} -returnCodes error -match glob -result {table */figures can't be read}

test figures-bad-3 {an empty table} -body {
    punvar::figures::read_table [case empty.txt]
} -returnCodes error -match glob -result {table */empty.txt is empty}

test figures-bad-4 {a header only} -body {
    punvar::figures::read_table [case header_only.txt]
} -returnCodes error -match glob -result {table */header_only.txt has no data rows}

test figures-bad-5 {a single data row} -body {
    punvar::figures::read_table [case one_row.txt]
} -returnCodes error -match glob -result {table */one_row.txt has one data row, at least 2 are needed}

test figures-bad-6 {a header with other names} -body {
    punvar::figures::read_table [case bad_header.txt]
} -returnCodes error -match glob -result {*/bad_header.txt line 1: header must be "vctl gre gim", found "v-sweep *"}

test figures-bad-7 {nan as ngspice prints it} -body {
    punvar::figures::read_table [case nan.txt]
} -returnCodes error -match glob -result {*/nan.txt line 3: gre is nan, not a finite number}

test figures-bad-8 {-nan as ngspice prints it} -body {
    punvar::figures::read_table [case minus_nan.txt]
} -returnCodes error -match glob -result {*/minus_nan.txt line 3: gim is -nan, not a finite number}

test figures-bad-9 {NaN as Tcl prints it} -body {
    punvar::figures::read_table [case tcl_nan.txt]
} -returnCodes error -match glob -result {*/tcl_nan.txt line 3: gre is NaN, not a finite number}

test figures-bad-10 {inf} -body {
    punvar::figures::read_table [case inf.txt]
} -returnCodes error -match glob -result {*/inf.txt line 3: gre is inf, not a finite number}

test figures-bad-11 {-Inf} -body {
    punvar::figures::read_table [case minus_inf.txt]
} -returnCodes error -match glob -result {*/minus_inf.txt line 3: gim is -Inf, not a finite number}

test figures-bad-12 {a number too large for a double} -body {
    punvar::figures::read_table [case overflow.txt]
} -returnCodes error -match glob -result {*/overflow.txt line 3: gim 1.00000000e+999 is out of range}

test figures-bad-13 {text in a number column} -body {
    punvar::figures::read_table [case text.txt]
} -returnCodes error -match glob -result {*/text.txt line 3: gre "gre" is not a number}

test figures-bad-14 {a row with two columns} -body {
    punvar::figures::read_table [case two_columns.txt]
} -returnCodes error -match glob -result {*/two_columns.txt line 3: expected 3 numbers (vctl gre gim), found 2}

test figures-bad-15 {a row with four columns} -body {
    punvar::figures::read_table [case four_columns.txt]
} -returnCodes error -match glob -result {*/four_columns.txt line 3: expected 3 numbers (vctl gre gim), found 4}

test figures-bad-16 {descending vctl} -body {
    punvar::figures::read_table [case descending.txt]
} -returnCodes error -match glob -result {*/descending.txt line 3: vctl 0.05 does not exceed the previous point 0.1}

test figures-bad-17 {a repeated vctl} -body {
    punvar::figures::read_table [case repeated.txt]
} -returnCodes error -match glob -result {*/repeated.txt line 3: vctl 0.0 does not exceed the previous point 0.0}

test figures-bad-18 {Gamma of zero} -body {
    punvar::figures::read_table [case zero_gamma.txt]
} -returnCodes error -match glob -result {*/zero_gamma.txt line 3: Gamma is zero at vctl 0.05, so the loss is undefined}

test figures-bad-19 {a figure of a single point} -body {
    punvar::figures::phase_range_deg {{0.0 0.5 0.0}}
} -returnCodes error -match glob -result {table has 1 points, at least 2 are needed}

test figures-bad-20 {loss of a zero Gamma given directly} -body {
    punvar::figures::loss_db {{0.0 0.5 0.0} {0.05 0.0 0.0}}
} -returnCodes error -match glob -result {Gamma is zero at vctl 0.05, so the loss is undefined}

# command line

test figures-command-1 {the five figures, one per line} -body {
    punvar_command figures [case rising.txt]
} -result [list 0 "phase_range_deg = 80\nloss_variation_db = 6.0206\nloss_mean_db = 6.88069\nphase_error_deg = 6.66667\nphase_span_mid_deg = 40" ""]

test figures-command-2 {a missing table} -body {
    punvar_command figures [case absent.txt]
} -match glob -result {1 {} {punvar figures: table */absent.txt does not exist}}

test figures-command-3 {a bad table} -body {
    punvar_command figures [case nan.txt]
} -match glob -result {1 {} {punvar figures: */nan.txt line 3: gre is nan, not a finite number}}

test figures-command-4 {no table} -body {
    punvar_command figures
} -match glob -result {1 {} {punvar figures: usage: punvar figures TABLE}}

test figures-command-5 {two tables} -body {
    punvar_command figures [case rising.txt] [case falling.txt]
} -match glob -result {1 {} {punvar figures: usage: punvar figures TABLE}}

test figures-command-6 {an unknown option} -body {
    punvar_command figures -digits
} -match glob -result {1 {} {punvar figures: unknown option -digits*usage: punvar figures TABLE}}

cleanupTests
