# status, standard output and standard error of one bin/punvar run
proc punvar_command {args} {
    set script [file join $::root bin punvar]
    close [file tempfile error_path]
    set pipe [open |[list [info nameofexecutable] $script {*}$args 2> $error_path] r]
    set stdout [string trimright [read $pipe] \n]
    set status 0
    try {
        close $pipe
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set channel [open $error_path]
    set stderr [string trim [read $channel]]
    close $channel
    file delete $error_path
    return [list $status $stdout $stderr]
}
