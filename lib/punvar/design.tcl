namespace eval punvar::design {
    namespace export load margins
}

proc punvar::design::load {path} {
    if {![file readable $path]} {
        error "design file $path can't be read"
    }
    set interp [interp create -safe]
    try {
        $interp invokehidden source $path
        set design [$interp eval {set design}]
    } finally {
        interp delete $interp
    }
    foreach key {form device w l fingers rows rp_model rp_w rp_l rbias_model rbias_w rbias_l} {
        if {![dict exists $design $key]} {
            error "design file $path has no $key"
        }
    }
    return $design
}

# the guard bands of the binding rf rows
proc punvar::design::margins {path} {
    if {![file readable $path]} {
        error "margins file $path can't be read"
    }
    set interp [interp create -safe]
    try {
        if {[catch {$interp invokehidden source $path} message]} {
            error "margins file $path can't be read as Tcl: $message"
        }
        if {[catch {$interp eval {set margins}} margins]} {
            error "margins file $path sets no margins"
        }
    } finally {
        interp delete $interp
    }
    if {[catch {dict size $margins}]} {
        error "margins file $path holds no dictionary"
    }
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
