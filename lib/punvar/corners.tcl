namespace eval punvar::corners {
    # The corners of the acnqsmod = 1 runs and of the NQS rows: tt, the
    # coldest slow corner, and the two hot corners that hold the least
    # phase range (ff and the skewed sf, whose nfet threshold moves most).
    variable nqs {tt ss_cold ff_hot sf_hot}
    # the figures of the NQS rows
    variable nqs_figures {loss_variation_db loss_mean_db}

    namespace export tables read groups named grid specs binding_rf nqs_rows signoff_values limit
}

# The corners are read from the locked limits file, which is TOML. Only what
# that file uses is understood: comments, [table] and [[array]] headers, and
# key = value with a quoted string, a number, a boolean, or a one-line array
# or table.
# Any other line is an error, so a changed file is never half read.
proc punvar::corners::value {text where} {
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> string]} {
        return [string map {\\\" \" \\\\ \\} $string]
    }
    if {[punvar::rtps::finite $text]} {
        return $text
    }
    if {$text in {true false}} {
        return $text
    }
    if {[regexp {^\[.*\]$} $text] || [regexp {^\{.*\}$} $text]} {
        return $text
    }
    error "$where: can't read the value $text"
}

# every [[name]] table of a TOML file, in order, each with the line it
# starts on under the key line
proc punvar::corners::tables {path name} {
    if {![file readable $path]} {
        error "limits file $path can't be read"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    set tables {}
    set current ""
    set number 0
    foreach line $lines {
        incr number
        set where "$path line $number"
        # a # outside quotes starts a comment
        regsub {^((?:[^"#]|"(?:[^"\\]|\\.)*")*)#.*$} $line {\1} line
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z_][\w.-]*)\s*\]\]$} $line -> table]} {
            if {$current ne ""} {
                lappend tables $current
            }
            set current [expr {$table eq $name ? [dict create line $number] : ""}]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z_][\w.-]*)\s*\]$} $line]} {
            if {$current ne ""} {
                lappend tables $current
            }
            set current ""
            continue
        }
        if {![regexp {^([A-Za-z_][\w-]*)\s*=\s*(.+)$} $line -> key text]} {
            error "$where: can't read \"$line\""
        }
        set text [value [string trim $text] $where]
        if {$current ne ""} {
            if {[dict exists $current $key]} {
                error "$where: $key is given twice in one \[\[$name\]\]"
            }
            dict set current $key $text
        }
    }
    if {$current ne ""} {
        lappend tables $current
    }
    return $tables
}

proc punvar::corners::read {path} {
    set corners [tables $path corner]
    if {[llength $corners] == 0} {
        error "limits file $path has no \[\[corner\]\]"
    }
    set names {}
    set checked {}
    foreach corner $corners {
        set where "$path corner at line [dict get $corner line]"
        foreach key {name process temp} {
            if {![dict exists $corner $key]} {
                error "$where has no $key"
            }
        }
        set name [dict get $corner name]
        if {$name in $names} {
            error "$where: corner $name is given twice"
        }
        lappend names $name
        if {[dict get $corner process] ni {tt ss ff sf fs}} {
            error "$where: process [dict get $corner process] is not one of tt ss ff sf fs"
        }
        punvar::rtps::real "temp of corner $name" [dict get $corner temp]
        foreach key {res cap} {
            if {![dict exists $corner $key]} {
                dict set corner $key typ
            }
            if {[dict get $corner $key] ni {typ low high}} {
                error "$where: $key [dict get $corner $key] is not one of typ low high"
            }
        }
        # The kit moves its passives together. It pairs them with typical
        # transistors only, and the model lines swap them into any section.
        if {([dict get $corner res] eq "typ") != ([dict get $corner cap] eq "typ")} {
            error "$where: res and cap must both be typ or both be low or high"
        }
        dict unset corner line
        lappend checked $corner
    }
    return $checked
}

# The crossing grid: every transistor section with typical, high and low
# passives at the coldest and hottest temperature of the corners, named
# section_passives_cold or _hot (tt_low_cold, sf_high_hot). The two
# temperatures must be the only ones apart from 27 C.
proc punvar::corners::grid {corners} {
    set temps {}
    foreach corner $corners {
        set temp [dict get $corner temp]
        if {$temp != 27 && $temp ni $temps} {
            lappend temps $temp
        }
    }
    if {[llength $temps] != 2} {
        error "the crossing grid needs one cold and one hot temperature beside 27 C, not [llength $temps]"
    }
    set cold [tcl::mathfunc::min {*}$temps]
    set hot [tcl::mathfunc::max {*}$temps]
    set grid {}
    foreach process {tt ss ff sf fs} {
        foreach passives {typ high low} {
            foreach {word temp} [list cold $cold hot $hot] {
                lappend grid [dict create name ${process}_${passives}_$word process $process \
                    res $passives cap $passives temp $temp]
            }
        }
    }
    return $grid
}

# Corners that share a model section are simulated in one run, with the
# temperature looped inside it. Groups keep the order of the file.
proc punvar::corners::groups {corners} {
    set groups [dict create]
    foreach corner $corners {
        set section [dict get $corner process]
        if {[dict get $corner res] ne "typ"} {
            append section _res_[dict get $corner res]_cap_[dict get $corner cap]
        }
        dict lappend groups $section $corner
    }
    return $groups
}

# the corners of a list that are named in names, in the list's order
proc punvar::corners::named {corners names} {
    set found {}
    set known {}
    foreach corner $corners {
        lappend known [dict get $corner name]
        if {[dict get $corner name] in $names} {
            lappend found $corner
        }
    }
    set missing [lmap name $names {expr {$name in $known ? [continue] : $name}}]
    if {[llength $missing] > 0} {
        error "no corner named [join $missing {, }]"
    }
    return $found
}

# the [[spec]] rows of a limits file
proc punvar::corners::specs {path} {
    set rows {}
    foreach table [tables $path spec] {
        foreach key {name figure} {
            if {![dict exists $table $key]} {
                error "limits file $path has a \[\[spec\]\] without $key"
            }
        }
        if {![dict exists $table min] && ![dict exists $table max]} {
            error "limits file $path: spec [dict get $table name] has neither min nor max"
        }
        lappend rows $table
    }
    return $rows
}

# the rows that the restored netlist stands in for: binding rows of the
# rf bench at the corners, without the mismatch samples
proc punvar::corners::binding_rf {specs} {
    set rows {}
    foreach spec $specs {
        if {![string match rf.* [dict get $spec figure]]} {
            continue
        }
        if {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"} {
            continue
        }
        if {[dict exists $spec samples]} {
            continue
        }
        lappend rows $spec
    }
    return $rows
}

# The NQS rows: the binding rf rows whose figures the NQS study holds, with
# their limits as the specification gives them
proc punvar::corners::nqs_rows {specs} {
    variable nqs_figures
    set rows {}
    foreach spec [binding_rf $specs] {
        if {[lindex [split [dict get $spec figure] .] end] in $nqs_figures} {
            lappend rows $spec
        }
    }
    if {[llength $rows] != [llength $nqs_figures]} {
        error "the limits give [llength $rows] of the NQS rows on [join $nqs_figures {, }]"
    }
    return $rows
}

# signoff's own per-corner figures of the rf rows, from its values.csv.
# Returns {corner {figure value}} for the rows named in rows, which maps a
# spec row to a figure.
proc punvar::corners::signoff_values {path rows} {
    if {![file readable $path]} {
        error "signoff's table $path can't be read; run signoff run first"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not begin with the header row,where,value,unit,netlist"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path: can't read the line \"$line\""
        }
        lassign $fields row where value unit netlist
        if {![dict exists $rows $row] || $netlist ne "layout"} {
            continue
        }
        if {![punvar::rtps::finite $value]} {
            error "$path: $row at $where is \"$value\", not a number"
        }
        dict set values $where [dict get $rows $row] $value
    }
    if {[dict size $values] == 0} {
        error "$path holds none of the rows [join [dict keys $rows] {, }]"
    }
    return $values
}

# the limit of the binding row on a figure, min or max as bound
proc punvar::corners::limit {specs figure bound} {
    foreach spec [binding_rf $specs] {
        if {[dict get $spec figure] eq $figure && [dict exists $spec $bound]} {
            return [dict get $spec $bound]
        }
    }
    error "the limits have no binding row on $figure with a $bound"
}
