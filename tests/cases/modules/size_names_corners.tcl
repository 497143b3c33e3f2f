# appended to size.tcl: a higher module naming a lower one
proc punvar::size::planted {} {
    return $punvar::corners::nqs
}
