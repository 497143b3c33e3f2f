# appended to corners.tcl: only a comment names a higher module
# punvar::cli::size prints what punvar::size::run returns
proc punvar::corners::planted {} {
    return {}
}
