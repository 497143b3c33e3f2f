# appended to corners.tcl: a lower module naming a higher one
proc punvar::corners::planted {} {
    return $punvar::size::forms
}
