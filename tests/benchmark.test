package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require punvar

set runs [file join $root build tests benchmark]
file mkdir $runs

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a Gamma table on the grid, as wrdata writes it
proc gamma_text {points} {
    set text " vctl           gre            gim\n"
    for {set i 0} {$i < $points} {incr i} {
        append text [format " %.7e  %.7e %.7e\n" [expr {$i * 0.05}] 0.7 [expr {-0.5 + 0.01 * $i}]]
    }
    return $text
}

# deck

test benchmark-netlist-cells {the subcircuit holds count pair_n cells on one bias resistor and one Rp} -body {
    set text [punvar::benchmark::netlist 12]
    list [llength [regexp -all -inline -line {^XA\d+ rf tune rf gnd sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 } $text]] \
        [llength [regexp -all -inline -line {^XB\d+ gnd tune gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 } $text]] \
        [llength [regexp -all -inline -line {^XR ctl tune gnd sky130_fd_pr__res_xhigh_po_0p69 l=10$} $text]] \
        [llength [regexp -all -inline -line {^RP rf gnd 1000\.0$} $text]] \
        [regexp -line {^\.subckt phase_term rf ctl gnd$} $text] [regexp -line {^\.ends phase_term$} $text]
} -result {12 12 1 1 1 1}

test benchmark-deck-bench {the run is the rf bench with the subcircuit, the corner's models and its temperature} -body {
    set path [write_file [file join $runs cells.spice] [punvar::benchmark::netlist 4]]
    set corner {name ff_hot process ff res typ cap typ temp 125}
    set text [punvar::restore::deck [file join $root benches phase_term_rf.sp] \
        [punvar::ngspice::kit_library] $corner $path]
    list [regexp -line {^wrdata gamma.txt gre gim$} $text] \
        [regexp -line "^echo $punvar::ngspice::done\$" $text] \
        [regexp -line {^\.temp 125$} $text] [regexp -line "^\\.include [file normalize $path]\$" $text] \
        [regexp -line {^CL rf 0 50f$} $text]
} -result {1 1 1 1 1}

# gamma reader

test benchmark-gamma-grid {a table on the grid is read whole} -body {
    llength [punvar::characterise::read_gamma [write_file [file join $runs grid.txt] [gamma_text 67]]]
} -result 67

test benchmark-gamma-garbled {a garbled line of the table is an error naming the line} -body {
    set text [gamma_text 67]
    set text [string map {"1.0000000e-01  7.0000000e-01" "1.0000000e-01  7.0000000e-01 oops"} $text]
    punvar::characterise::read_gamma [write_file [file join $runs garbled.txt] $text]
} -returnCodes error -match glob -result {*garbled.txt line 4: expected 3 numbers*}

test benchmark-gamma-nan {a NaN in the table is an error} -body {
    set text [string map {"-4.9000000e-01" "nan"} [gamma_text 67]]
    punvar::characterise::read_gamma [write_file [file join $runs nan.txt] $text]
} -returnCodes error -match glob -result {*gim is nan, not a finite number}

test benchmark-gamma-short {a run that stopped short of the grid is an error} -body {
    punvar::characterise::read_gamma [write_file [file join $runs short.txt] [gamma_text 66]]
} -returnCodes error -match glob -result {*holds 66 points, not 67}

test benchmark-gamma-missing {a run that wrote no table is an error} -body {
    punvar::characterise::read_gamma [file join $runs none.txt]
} -returnCodes error -match glob -result {table * does not exist}

# cache

test benchmark-cache-once {a count is evaluated once however often it is asked} -body {
    punvar::benchmark::forget
    set ::evaluations 0
    foreach units {8 4 8 8 4} {
        punvar::benchmark::cached ngspice $units {incr ::evaluations}
    }
    list $::evaluations $punvar::benchmark::asked(ngspice) $punvar::benchmark::asked(table)
} -result {2 {8 4} {}}

# the verdict

test benchmark-agree-bound {phase ranges 1 deg apart agree and 1.001 deg apart do not, in both orders} -body {
    list [punvar::benchmark::agrees 49.0 50.0] [punvar::benchmark::agrees 50.0 49.0] \
        [punvar::benchmark::agrees 49.0 50.001] [punvar::benchmark::agrees 50.001 49.0]
} -result {1 1 0 0}

cleanupTests
