namespace eval punvar::figures {
    variable columns {vctl gre gim}
    variable window_low 0.825
    variable window_high 2.475
    variable window_tolerance 1e-9
    variable degrees_per_radian [expr {180.0 / acos(-1.0)}]

    namespace export read_table phase_deg loss_db phase_range_deg \
        loss_variation_db loss_mean_db phase_error_deg phase_span_mid_deg figures \
        worst_at worst rst_table
}

# A plain decimal with an optional exponent. Anything else, including the
# nan, inf and 1.#IND spellings that ngspice or Tcl print, is refused here
# because [string is double] would let NaN and Inf through.
proc punvar::figures::number {token where column} {
    if {[regexp -nocase {nan|inf|#ind} $token]} {
        error "$where: $column is $token, not a finite number"
    }
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $token]} {
        error "$where: $column \"$token\" is not a number"
    }
    if {![punvar::rtps::finite $token]} {
        error "$where: $column $token is out of range"
    }
    return [expr {double($token)}]
}

proc punvar::figures::read_table {path} {
    variable columns

    if {![file exists $path]} {
        error "table $path does not exist"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "table $path can't be read"
    }
    try {
        set channel [open $path r]
        try {
            set text [read $channel]
        } finally {
            close $channel
        }
    } on error {message} {
        error "table $path can't be read: $message"
    }

    set table {}
    set header ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] == 0} {
            continue
        }
        set where "$path line $number"

        # header
        if {$header eq ""} {
            if {$tokens ne $columns} {
                error "$where: header must be \"$columns\", found \"[string trim $line]\""
            }
            set header $tokens
            continue
        }

        # data row
        if {[llength $tokens] != 3} {
            error "$where: expected 3 numbers (vctl gre gim), found [llength $tokens]"
        }
        set row {}
        foreach token $tokens column $columns {
            lappend row [number $token $where $column]
        }
        lassign $row vctl re im
        if {[llength $table] > 0} {
            set previous [lindex $table end 0]
            if {$vctl <= $previous} {
                error "$where: vctl $vctl does not exceed the previous point $previous"
            }
        }
        if {$re == 0.0 && $im == 0.0} {
            error "$where: Gamma is zero at vctl $vctl, so the loss is undefined"
        }
        lappend table $row
    }

    if {$header eq ""} {
        error "table $path is empty"
    }
    if {[llength $table] == 0} {
        error "table $path has no data rows"
    }
    if {[llength $table] < 2} {
        error "table $path has one data row, at least 2 are needed"
    }
    return $table
}

proc punvar::figures::require_points {table} {
    if {[llength $table] < 2} {
        error "table has [llength $table] points, at least 2 are needed"
    }
}

# Each phase is moved by whole turns to within 180 deg of the previous one.
proc punvar::figures::phase_deg {table} {
    variable degrees_per_radian
    set phases {}
    foreach row $table {
        lassign $row vctl re im
        set phase [expr {atan2($im, $re) * $degrees_per_radian}]
        if {[llength $phases] > 0} {
            set previous [lindex $phases end]
            while {$phase - $previous > 180.0} {
                set phase [expr {$phase - 360.0}]
            }
            while {$phase - $previous < -180.0} {
                set phase [expr {$phase + 360.0}]
            }
        }
        lappend phases $phase
    }
    return $phases
}

proc punvar::figures::loss_db {table} {
    set losses {}
    foreach row $table {
        lassign $row vctl re im
        set power [expr {$re * $re + $im * $im}]
        if {$power == 0.0} {
            error "Gamma is zero at vctl $vctl, so the loss is undefined"
        }
        lappend losses [expr {-10.0 * log10($power)}]
    }
    return $losses
}

proc punvar::figures::spread {values} {
    set sorted [lsort -real $values]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

proc punvar::figures::phase_range_deg {table} {
    require_points $table
    return [spread [phase_deg $table]]
}

proc punvar::figures::loss_variation_db {table} {
    require_points $table
    return [spread [loss_db $table]]
}

proc punvar::figures::loss_mean_db {table} {
    require_points $table
    set losses [loss_db $table]
    return [expr {[tcl::mathop::+ {*}$losses] / double([llength $losses])}]
}

# The three figures of the binding rf rows, each phase and loss computed
# once, for a search that asks for them many times
proc punvar::figures::binding {table} {
    require_points $table
    set losses [loss_db $table]
    return [dict create phase_range_deg [spread [phase_deg $table]] loss_variation_db [spread $losses] \
        loss_mean_db [expr {[tcl::mathop::+ {*}$losses] / double([llength $losses])}]]
}

# The points of the mid half of the control range, as {vctl phase} pairs,
# with the phase unwrapped along the whole grid. The window bounds carry a
# small tolerance so that points written as 0.05 * k are not lost to
# rounding at either edge.
proc punvar::figures::window {table what} {
    variable window_low
    variable window_high
    variable window_tolerance
    require_points $table
    set points {}
    foreach row $table phase [phase_deg $table] {
        set vctl [lindex $row 0]
        if {$vctl >= $window_low - $window_tolerance
                && $vctl <= $window_high + $window_tolerance} {
            lappend points $vctl $phase
        }
    }
    set count [expr {[llength $points] / 2}]
    if {$count < 2} {
        error "$what needs at least 2 points with vctl from $window_low to $window_high V, found $count"
    }
    return $points
}

proc punvar::figures::phase_error_deg {table} {
    set xs {}
    set ys {}
    foreach {x y} [window $table "phase error"] {
        lappend xs $x
        lappend ys $y
    }
    set count [llength $xs]

    # least-squares line
    set x_mean [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set y_mean [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $x_mean) ** 2}]
        set sxy [expr {$sxy + ($x - $x_mean) * ($y - $y_mean)}]
    }
    set slope [expr {$sxy / $sxx}]

    # largest deviation
    set largest 0.0
    foreach x $xs y $ys {
        set deviation [expr {abs($y - $y_mean - $slope * ($x - $x_mean))}]
        if {$deviation > $largest} {
            set largest $deviation
        }
    }
    return $largest
}

# greatest minus least phase over the same window as the phase error
proc punvar::figures::phase_span_mid_deg {table} {
    set phases {}
    foreach {x y} [window $table "phase span"] {
        lappend phases $y
    }
    return [spread $phases]
}

proc punvar::figures::figures {table} {
    return [dict create \
        phase_range_deg [phase_range_deg $table] \
        loss_variation_db [loss_variation_db $table] \
        loss_mean_db [loss_mean_db $table] \
        phase_error_deg [phase_error_deg $table] \
        phase_span_mid_deg [phase_span_mid_deg $table]]
}

# the worst value of a figure over the corners, least for a min row, and
# the corner where it lies
proc punvar::figures::worst_at {figures figure bound} {
    set worst ""
    set where ""
    dict for {corner values} $figures {
        set value [dict get $values $figure]
        if {$worst eq "" || ($bound eq "min" && $value < $worst) || ($bound eq "max" && $value > $worst)} {
            set worst $value
            set where $corner
        }
    }
    return [list $worst $where]
}

proc punvar::figures::worst {figures figure bound} {
    return [lindex [worst_at $figures $figure $bound] 0]
}

# a reStructuredText simple table
proc punvar::figures::rst_table {rows} {
    set widths {}
    foreach row $rows {
        for {set i 0} {$i < [llength $row]} {incr i} {
            set length [string length [lindex $row $i]]
            if {$i >= [llength $widths]} {
                lappend widths $length
            } elseif {$length > [lindex $widths $i]} {
                lset widths $i $length
            }
        }
    }
    set rule {}
    foreach width $widths {
        lappend rule [string repeat = $width]
    }
    set lines [list [join $rule " "]]
    set first 1
    foreach row $rows {
        set cells {}
        for {set i 0} {$i < [llength $widths]} {incr i} {
            lappend cells [format "%-*s" [lindex $widths $i] [lindex $row $i]]
        }
        lappend lines [string trimright [join $cells " "]]
        if {$first} {
            lappend lines [join $rule " "]
            set first 0
        }
    }
    lappend lines [join $rule " "]
    return [join $lines \n]
}
