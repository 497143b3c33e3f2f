namespace eval punvar::design {
    namespace export load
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
