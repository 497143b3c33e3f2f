# appended to schematic.tcl: a procedure of the command line defined in a writer
proc punvar::cli::planted {arguments} {
    return $arguments
}
