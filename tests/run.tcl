set tests_dir [file dirname [file normalize [info script]]]
set misses_path ""
switch -- [llength $argv] {
    0 {}
    1 {
        set tests_dir [file normalize [lindex $argv 0]]
    }
    2 {
        set tests_dir [file normalize [lindex $argv 0]]
        set misses_path [file normalize [lindex $argv 1]]
    }
    default {
        puts stderr "usage: tclsh tests/run.tcl ?TESTS_DIR|TEST_FILE? ?MISSES_FILE?"
        exit 2
    }
}
fconfigure stdout -buffering line

# The misses file is optional only where it is not named.
proc read_misses {path required} {
    set misses [dict create]
    if {![file exists $path]} {
        if {$required} {
            error "misses file $path does not exist"
        }
        return $misses
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            error "$path line $number: expected a test name and a reason"
        }
        dict set misses $name $reason
    }
    return $misses
}

# Each file runs in its own tclsh, so a crash or an exit in one file
# leaves the others running. tcltest takes its options from the
# environment, which also reaches files that never call configure.
proc run_file {path} {
    set ::env(TCLTEST_OPTIONS) {-verbose bpse}
    set pipe [open |[list [info nameofexecutable] $path 2>@1] r]
    set output [read $pipe]
    set status 0
    try {
        close $pipe
    } trap CHILDSTATUS {message options} {
        set status "exited with status [lindex [dict get $options -errorcode] 2]"
    } trap CHILDKILLED {message options} {
        set status "killed by [lindex [dict get $options -errorcode] 2]"
    } on error {message} {
        set status $message
    }
    return [list $status $output]
}

proc parse_output {output} {
    set summary {}
    set failed {}
    set passed {}
    foreach line [split $output \n] {
        if {[regexp {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} \
                $line -> total pass skip fail]} {
            set summary [list $total $pass $skip $fail]
        } elseif {[regexp {^==== (\S+) FAILED\s*$} $line -> name]} {
            if {$name ni $failed} {
                lappend failed $name
            }
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line -> name]} {
            if {$name ni $failed} {
                lappend failed $name
            }
        } elseif {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            lappend passed $name
        }
    }
    return [list $summary $failed $passed]
}

# one test file, with the misses file of its folder
if {[file isfile $tests_dir]} {
    set files [list $tests_dir]
    set tests_dir [file dirname $tests_dir]
} else {
    set files [lsort [glob -nocomplain -types f -directory $tests_dir *.test]]
    if {[llength $files] == 0} {
        puts stderr "no test files in $tests_dir"
        exit 2
    }
}

try {
    set misses [read_misses \
        [expr {$misses_path eq "" ? [file join $tests_dir misses.txt] : $misses_path}] \
        [expr {$misses_path ne ""}]]
} on error {message} {
    puts stderr $message
    exit 2
}

set total_passed 0
set total_failed 0
set unlisted 0
set listed {}
set all_passed {}
foreach path $files {
    set file [file tail $path]
    lassign [run_file $path] status output
    lassign [parse_output $output] summary names passed
    lappend all_passed {*}$passed

    # counts, with skipped tests and a broken file as failures
    set notes {}
    if {[llength $summary] == 4} {
        lassign $summary total pass skip fail
        set failed [expr {$fail + $skip}]
    } else {
        set pass 0
        set failed 0
        lappend notes "no summary"
    }
    if {$status ne "0"} {
        lappend notes $status
    }
    if {[llength $notes] > 0} {
        incr failed
        lappend names $file
    }
    incr total_passed $pass
    incr total_failed $failed

    # Failures not named in the output can't be listed, so they count as
    # unlisted along with the named ones missing from the misses file.
    set file_listed 0
    foreach name $names {
        if {[dict exists $misses $name]} {
            lappend listed $name
            incr file_listed
        }
    }
    set file_unlisted [expr {$failed - $file_listed}]
    incr unlisted $file_unlisted

    if {$file_unlisted > 0} {
        foreach detail [split [string trimright $output] \n] {
            if {![regexp {^\+\+\+\+ \S+ PASSED} $detail]} {
                puts $detail
            }
        }
    }
    set line "$file: $pass passed, $failed failed"
    if {[llength $names] > 0} {
        append line " ([join $names {, }])"
    }
    if {[llength $notes] > 0} {
        append line ", [join $notes {, }]"
    }
    puts $line
}

# listed misses
if {[dict size $misses] > 0} {
    puts "listed misses:"
    dict for {name reason} $misses {
        if {$name in $listed} {
            set state failed
        } elseif {$name in $all_passed} {
            set state "now passes"
        } else {
            set state "not run"
        }
        puts "  $name ($state): $reason"
    }
}

puts "$total_passed passed, $total_failed failed"
exit [expr {$unlisted > 0 ? 1 : 0}]
