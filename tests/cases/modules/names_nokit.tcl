# appended to size.tcl: a namespace that is no module
proc punvar::size::planted {} {
    return [punvar::nokit::cards]
}
