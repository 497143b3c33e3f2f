namespace eval punvar::design {
    # Goals of the design's predictions: without wiring against its
    # schematic netlist, which holds the fits and the junctions, and with
    # the floorplan wiring against the restored netlist on the kit cards.
    # The NQS predictions and each form's lumped schematic keep the wider
    # goal.
    variable schematic_goal {phase_range_deg 0.3 loss_variation_db 0.02 loss_mean_db 0.02}
    variable restored_goal {phase_range_deg 1.0 loss_variation_db 0.05 loss_mean_db 0.05}
    variable goal {phase_range_deg 2.0 loss_variation_db 0.1 loss_mean_db 0.1}

    namespace export load margins read_data
}

# The dictionary that a Tcl data file sets in name, read in a safe
# interpreter. what names the file in messages.
proc punvar::design::read_data {path what name} {
    set value [read_value $path $what $name]
    if {[catch {dict size $value}]} {
        error "$what $path holds no dictionary"
    }
    return $value
}

# the value that a Tcl file sets to name, read in a safe interpreter
proc punvar::design::read_value {path what name} {
    if {![file readable $path]} {
        error "$what $path can't be read"
    }
    set interp [interp create -safe]
    try {
        if {[catch {$interp invokehidden source $path} message]} {
            error "$what $path can't be read as Tcl: $message"
        }
        if {[catch {$interp eval [list set $name]} value]} {
            error "$what $path sets no $name"
        }
    } finally {
        interp delete $interp
    }
    return $value
}

proc punvar::design::load {path} {
    set design [read_data $path "design file" design]
    foreach key {form device w l fingers rows rp_model rp_w rp_l rbias_model rbias_w rbias_l} {
        if {![dict exists $design $key]} {
            error "design file $path has no $key"
        }
    }
    if {[string match single_* [dict get $design form]]} {
        foreach key {mim_model mim_w mim_l} {
            if {![dict exists $design $key]} {
                error "design file $path is a [dict get $design form] and has no $key"
            }
        }
    }
    return $design
}

# the guard bands of the binding rf rows
proc punvar::design::margins {path} {
    set margins [read_data $path "margins file" margins]
    foreach key {phase_range_deg loss_variation_db loss_mean_db} {
        if {![dict exists $margins $key]} {
            error "margins file $path has no $key"
        }
        set value [dict get $margins $key]
        if {![punvar::rtps::finite $value] || $value < 0} {
            error "margins file $path: $key is \"$value\", not a number of at least 0"
        }
    }
    return $margins
}
