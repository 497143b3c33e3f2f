namespace eval punvar::cli {
    namespace export figures
}

proc punvar::cli::figures {arguments} {
    set usage "usage: punvar figures TABLE"
    if {[llength $arguments] != 1} {
        error $usage
    }
    set path [lindex $arguments 0]
    if {[string match -* $path]} {
        error "unknown option $path\n$usage"
    }

    set values [punvar::figures::figures [punvar::figures::read_table $path]]
    dict for {name value} $values {
        puts [format "%s = %.6g" $name $value]
    }
}
