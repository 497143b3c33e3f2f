namespace eval punvar::benchmark {
    variable form pair_n
    variable w 5
    variable l 2
    variable rows 4
    variable corner ff_hot
    variable rp_ohm 1000.0
    # the phase row's 45 deg with its 3 deg guard band
    variable goal_deg 48.0
    variable agreement_deg 1.0
    variable most 64
    variable wiring {rf 0 gnd 0 gate 0 body 0 shared 0 rf_gnd 0 rf_tune 0 tune_gnd 0}

    namespace export run netlist
}

# One evaluation per side and unit count; later asks return the first
# answer and are not counted.
proc punvar::benchmark::cached {side units script} {
    variable memo
    variable asked
    if {![info exists memo($side,$units)]} {
        set memo($side,$units) [uplevel 1 $script]
        lappend asked($side) $units
    }
    return $memo($side,$units)
}

proc punvar::benchmark::forget {} {
    variable memo
    variable asked
    array unset memo
    array unset asked
    array set asked {table {} ngspice {}}
}

proc punvar::benchmark::table_figures {terms omega count} {
    variable wiring
    variable rp_ohm
    return [punvar::figures::figures [punvar::predict::gamma $terms $count $wiring $rp_ohm $omega 1.0]]
}

proc punvar::benchmark::table_phase {terms omega count} {
    return [dict get [table_figures $terms $omega $count] phase_range_deg]
}

# A phase_term subcircuit of count pair_n cells on one bias resistor with
# the ideal Rp, for the rf bench
proc punvar::benchmark::netlist {count} {
    variable w
    variable l
    variable rp_ohm
    set device sky130_fd_pr__nfet_g5v0d10v5
    set bias $punvar::characterise::bias
    set finger "w=$w l=$l nf=1"
    foreach {name value} [punvar::characterise::junction_values $w] {
        set other [string map {ad as pd ps nrd nrs} $name]
        append finger " $name=$value $other=$value"
    }
    set text "* benchmark: $count pair_n cells, W $w um, L $l um, Rp [format %g $rp_ohm] ohm\n"
    append text ".subckt phase_term rf ctl gnd\n"
    append text "RP rf gnd $rp_ohm\n"
    append text "XR ctl tune gnd [dict get $bias model] l=[dict get $bias l]\n"
    for {set j 1} {$j <= $count} {incr j} {
        append text "XA$j rf tune rf gnd $device $finger\n"
        append text "XB$j gnd tune gnd gnd $device $finger\n"
    }
    append text ".ends phase_term\n"
    return $text
}

proc punvar::benchmark::simulate {root runs library corner count workers} {
    set name benchmark_$count
    set folder [file join $runs $name]
    # the pool empties a run's folder first, so the netlist lies beside it
    file mkdir $runs
    set path [file join $runs $name.spice]
    set channel [open $path w]
    puts -nonewline $channel [netlist $count]
    close $channel
    set bench [file join $root benches phase_term_rf.sp]
    punvar::ngspice::run_pool [list [dict create name $name folder $folder \
        deck [punvar::restore::deck $bench $library $corner $path]]] $workers
    return [punvar::figures::figures [punvar::characterise::read_gamma [file join $folder gamma.txt]]]
}

proc punvar::benchmark::corner_of {limits name} {
    foreach corner [punvar::corners::read $limits] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "limits file $limits has no corner named $name"
}

# whether two phase ranges agree within the benchmark's bound
proc punvar::benchmark::agrees {one other} {
    variable agreement_deg
    expr {abs($one - $other) <= $agreement_deg}
}

proc punvar::benchmark::phase_text {figures} {
    if {$figures eq ""} {
        return -
    }
    return [format %.3f [dict get $figures phase_range_deg]]
}

# The same bisection on the cell tables and on ngspice for one geometry.
# Returns the text to print and whether the two answers agree.
proc punvar::benchmark::run {root workers} {
    variable form
    variable w
    variable l
    variable rows
    variable corner
    variable rp_ohm
    variable goal_deg
    variable agreement_deg
    variable most
    variable memo
    variable asked

    # setup
    set limits [file join $root signoff phase_term.limits.toml]
    set runs [file join $root build runs benchmark]
    file delete -force $runs
    set fits [punvar::fits::folder [file join $root build fits] $form]
    set terms [punvar::predict::terms [dict get $fits form] [dict get $fits device] $w $l $corner]
    set omega [punvar::fits::omega [dict get $fits form]]
    set library [punvar::ngspice::kit_library ""]
    set kit_corner [corner_of $limits $corner]

    # With a fixed Rp the phase range rises with the count and falls again
    # past a peak, so the bisection stops at the table's peak to keep its
    # test false below one point and true from it on.
    set high [punvar::size::peak 1 $most [list apply {{terms omega rows units} {
        punvar::benchmark::table_phase $terms $omega [expr {$units * $rows}]
    }} $terms $omega $rows]]

    forget
    set table_test [list apply {{terms omega rows goal units} {
        set figures [punvar::benchmark::cached table $units \
            [list punvar::benchmark::table_figures $terms $omega [expr {$units * $rows}]]]
        expr {[dict get $figures phase_range_deg] >= $goal}
    }} $terms $omega $rows $goal_deg]
    set ngspice_test [list apply {{root runs library corner rows workers goal units} {
        set figures [punvar::benchmark::cached ngspice $units \
            [list punvar::benchmark::simulate $root $runs $library $corner [expr {$units * $rows}] $workers]]
        expr {[dict get $figures phase_range_deg] >= $goal}
    }} $root $runs $library $kit_corner $rows $workers $goal_deg]

    # the two bisections
    set found [dict create]
    set seconds [dict create]
    foreach side {table ngspice} test [list $table_test $ngspice_test] {
        set start [clock microseconds]
        dict set found $side [punvar::size::bisect 1 $high $test]
        dict set seconds $side [expr {([clock microseconds] - $start) / 1e6}]
    }

    # report
    set text [list "benchmark: $form W $w um, L $l um, $rows rows, $corner, Rp [format %g $rp_ohm] ohm, no wiring;\
        smallest count with a phase range of at least [format %g $goal_deg] deg\
        over $rows to [expr {$high * $rows}] fingers (the table's peak)"]
    lappend text [format "  %-8s %6s %12s %6s %16s" side asked "wall time s" count phase_range_deg]
    set phases [dict create]
    foreach side {table ngspice} {
        set units [dict get $found $side]
        set figures ""
        set count -
        if {$units ne ""} {
            set figures $memo($side,$units)
            set count [expr {$units * $rows}]
        }
        dict set phases $side $figures
        lappend text [format "  %-8s %6d %12.4f %6s %16s" $side [llength $asked($side)] \
            [dict get $seconds $side] $count [phase_text $figures]]
    }
    if {[dict get $seconds table] > 0} {
        lappend text [format "  ngspice/table wall time %.0f" \
            [expr {[dict get $seconds ngspice] / [dict get $seconds table]}]]
    } else {
        lappend text "  ngspice/table wall time not measurable, the table bisection took under 1 us"
    }

    lappend text "  counts asked of ngspice, table beside:"
    lappend text [format "    %6s %10s %10s %8s" count table ngspice diff]
    foreach units $asked(ngspice) {
        set count [expr {$units * $rows}]
        set on_table [table_phase $terms $omega $count]
        set on_ngspice [dict get $memo(ngspice,$units) phase_range_deg]
        lappend text [format "    %6d %10.3f %10.3f %+8.3f" $count $on_table $on_ngspice \
            [expr {$on_table - $on_ngspice}]]
    }

    set table_figures [dict get $phases table]
    set ngspice_figures [dict get $phases ngspice]
    if {$table_figures eq "" || $ngspice_figures eq ""} {
        set missing {}
        foreach side {table ngspice} {
            if {[dict get $phases $side] eq ""} {
                lappend missing $side
            }
        }
        lappend text "benchmark: MISS the [join $missing { and }] bisection found no count up to [expr {$high * $rows}] fingers"
        set agree 0
    } else {
        set difference [expr {[dict get $table_figures phase_range_deg] - [dict get $ngspice_figures phase_range_deg]}]
        set verdict [format "table and ngspice phase ranges at their found counts (%d and %d fingers, %.3f and %.3f deg)" \
            [expr {[dict get $found table] * $rows}] [expr {[dict get $found ngspice] * $rows}] \
            [dict get $table_figures phase_range_deg] [dict get $ngspice_figures phase_range_deg]]
        set agree [agrees [dict get $table_figures phase_range_deg] [dict get $ngspice_figures phase_range_deg]]
        if {$agree} {
            lappend text "benchmark: $verdict agree"
        } else {
            lappend text [format "benchmark: MISS %s differ by %.3f deg" $verdict [expr {abs($difference)}]]
        }
    }
    return [list [join $text \n] $agree]
}
