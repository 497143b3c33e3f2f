namespace eval punvar::ngspice {
    variable library {libs.tech combined sky130.lib.spice}
    variable devices {sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5}
    variable done "punvar: run complete"

    namespace export kit_library model_lines nqs_card run_pool check_log read_prints deck
}

# The kit named by PDK (sky130A unless set) under PDK_ROOT.
proc punvar::ngspice::kit_library {{kit ""}} {
    global env
    variable library
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the kit can't be found"
    }
    if {$kit eq ""} {
        set kit [expr {[info exists env(PDK)] && $env(PDK) ne "" ? $env(PDK) : "sky130A"}]
    }
    set folder [file join $env(PDK_ROOT) $kit]
    if {![file isdirectory $folder]} {
        error "kit $kit is not installed: $folder is not a folder"
    }
    set path [file join $folder {*}$library]
    if {![file readable $path]} {
        error "kit $kit has no model library $path"
    }
    return [file normalize $path]
}

proc punvar::ngspice::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The lines of one section of a model library, with include paths made
# absolute and the sections it calls written out.
proc punvar::ngspice::section_lines {path section} {
    set lines [split [read_text $path] \n]
    set start [lsearch -regexp $lines "^\\.lib\\s+$section\\s*$"]
    if {$start < 0} {
        error "model library $path has no section $section"
    }
    set folder [file dirname $path]
    set result {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[regexp {^\.endl} $line]} {
            return $result
        }
        if {[regexp {^\.include\s+["']?([^"'\s]+)["']?} $line -> file]} {
            lappend result ".include [file normalize [file join $folder $file]]"
        } elseif {[regexp {^\.lib\s+["']?([^"'\s]+)["']?\s+(\S+)} $line -> file called]} {
            lappend result {*}[section_lines [file join $folder $file] $called]
        } elseif {[regexp {^[.+]} $line]} {
            lappend result $line
        }
    }
    error "section $section of $path has no .endl"
}

# A bench's deck with the head lines after its title and the end of the
# run echoed before its last .endc
proc punvar::ngspice::deck {bench head} {
    variable done
    set lines [split [read_text $bench] \n]
    set end [lsearch -regexp -all $lines {^\.endc}]
    if {[llength $end] == 0} {
        error "bench $bench has no control section"
    }
    set lines [linsert $lines [lindex $end end] "echo $done"]
    set text "[lindex $lines 0]\n"
    append text [join $head \n]\n
    append text [join [lrange $lines 1 end] \n]
    return $text
}

# The model lines of one corner. The kit pairs its passive corners with
# typical transistors only, so they are swapped into the tt section here.
# A card copy given as nqs replaces the kit's transistor cards.
proc punvar::ngspice::model_lines {library corner {nqs ""}} {
    set process [dict get $corner process]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    set lines [section_lines $library $process]
    if {$res ne "typ"} {
        set text [join $lines \n]
        if {![string match *res_nom* $text] || ![string match *res_typical__cap_typical* $text]} {
            error "section $process of $library names no passive corner to replace"
        }
        set text [string map [list res_nom res_$res cap_nom cap_$cap \
            res_typical__cap_typical res_${res}__cap_$cap] $text]
        set lines [split $text \n]
    }
    if {$nqs ne ""} {
        set cards [file normalize [file join [file dirname $library] continuous models_fet.spice]]
        set index [lsearch -exact $lines ".include $cards"]
        if {$index < 0} {
            error "section $process of $library does not include $cards"
        }
        lset lines $index ".include [file normalize $nqs]"
    }
    return $lines
}

# A copy of the kit's transistor cards with acnqsmod = 1 in every bin of the
# two thick-oxide devices, written under the given folder.
proc punvar::ngspice::nqs_card {library folder} {
    variable devices
    set source [file join [file dirname $library] continuous models_fet.spice]
    if {![file readable $source]} {
        error "the kit has no transistor cards $source"
    }
    set lines [split [read_text $source] \n]
    foreach device $devices {
        set first [lsearch -regexp $lines "^\\.subckt\\s+$device\\s"]
        set last [lsearch -regexp $lines "^\\.ends\\s+$device\\s*$"]
        if {$first < 0 || $last < $first} {
            error "the kit's cards $source have no subcircuit $device"
        }
        set changed 0
        for {set i $first} {$i <= $last} {incr i} {
            set line [lindex $lines $i]
            if {[regsub {\macnqsmod\s*=\s*0\M} $line {acnqsmod = 1} line]} {
                lset lines $i $line
                incr changed
            }
        }
        if {$changed == 0} {
            error "the cards of $device in $source set no acnqsmod = 0"
        }
    }
    file mkdir $folder
    set path [file join $folder models_fet_acnqsmod.spice]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return [file normalize $path]
}

proc punvar::ngspice::check_log {name text} {
    variable done
    foreach line [split $text \n] {
        if {[regexp -nocase {\merror\M|\mfatal\M|timestep too small|singular matrix|aborted|no convergence|iteration limit} $line]} {
            error "ngspice run $name reports: [string trim $line]"
        }
    }
    if {[string first $done $text] < 0} {
        error "ngspice run $name stopped before its end"
    }
}

# Values printed as "name = number" after each "point KEY..." line, as a
# list of {key values} pairs. A value that is not a number is an error.
proc punvar::ngspice::read_prints {name text} {
    set points {}
    set key ""
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^point\s+(\S.*)$} $line -> next]} {
            if {$key ne ""} {
                lappend points $key $values
            }
            set key [string trim $next]
            set values [dict create]
            continue
        }
        if {![regexp {^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$} $line -> item value]} {
            continue
        }
        if {$key eq ""} {
            continue
        }
        if {![punvar::rtps::finite $value]} {
            error "ngspice run $name line $number: $item is \"$value\", not a number"
        }
        if {[dict exists $values $item]} {
            error "ngspice run $name line $number: $item is printed twice for point $key"
        }
        dict set values $item $value
    }
    if {$key ne ""} {
        lappend points $key $values
    }
    return $points
}

# Runs every job in its own folder, at most workers at a time, one thread
# each. A job is a name, a folder and the deck text. Returns the log text of
# each job by name; any failed job is an error after all have ended. follow,
# where given, is called with the name and log of each job that ends well
# and returns the jobs that follow it, which join the back of the queue, so
# that more chains of runs than workers share them and the pool ends with
# its work spread evenly. An error of follow empties the queue and fails
# the pool once the running jobs end.
proc punvar::ngspice::run_pool {jobs workers {follow ""}} {
    variable pool
    set program [auto_execok ngspice]
    if {$program eq ""} {
        error "ngspice was not found on PATH"
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        error "the pool needs at least one worker, not $workers"
    }
    set pool [dict create queue $jobs running 0 logs {} failures {}]
    set here [pwd]
    set followed {}
    while {1} {
        while {[dict get $pool running] < $workers && [llength [dict get $pool queue]] > 0} {
            set queue [dict get $pool queue]
            set job [lindex $queue 0]
            dict set pool queue [lrange $queue 1 end]
            start $program $job $here
        }
        if {[dict get $pool running] == 0} {
            break
        }
        vwait punvar::ngspice::pool
        if {$follow eq ""} {
            continue
        }
        foreach name [dict keys [dict get $pool logs]] {
            if {$name in $followed} {
                continue
            }
            lappend followed $name
            if {[catch {{*}$follow $name [dict get $pool logs $name]} more]} {
                dict lappend pool failures "after ngspice run $name: $more"
                dict set pool queue {}
                set follow ""
                break
            }
            dict set pool queue [concat [dict get $pool queue] $more]
        }
    }
    if {[llength [dict get $pool failures]] > 0} {
        error [join [dict get $pool failures] \n]
    }
    return [dict get $pool logs]
}

proc punvar::ngspice::start {program job here} {
    global env
    variable pool
    set name [dict get $job name]
    set folder [file normalize [dict get $job folder]]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel [dict get $job deck]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=7"
    close $channel

    set env(SPICE_USERINIT_DIR) $folder
    cd $folder
    try {
        set pipe [open |[list {*}$program -b deck.sp 2>@1] r]
    } finally {
        cd $here
    }
    fconfigure $pipe -blocking 0
    dict set pool running [expr {[dict get $pool running] + 1}]
    variable texts
    set texts($name) ""
    fileevent $pipe readable [list punvar::ngspice::collect $pipe $name $folder]
}

proc punvar::ngspice::collect {pipe name folder} {
    variable pool
    variable texts
    # an error here would end in the event loop and leave the pool waiting
    try {
        append texts($name) [read $pipe]
        if {![eof $pipe]} {
            return
        }
        finish $pipe $name $folder
    } on error {message} {
        catch {close $pipe}
        dict lappend pool failures "ngspice run $name: $message"
        dict set pool running [expr {[dict get $pool running] - 1}]
    }
}

proc punvar::ngspice::finish {pipe name folder} {
    variable pool
    variable texts
    fconfigure $pipe -blocking 1
    set text $texts($name)
    unset texts($name)
    set status ""
    try {
        close $pipe
    } trap CHILDSTATUS {message options} {
        set status "exited with status [lindex [dict get $options -errorcode] 2]"
    } trap CHILDKILLED {message options} {
        set status "was killed by [lindex [dict get $options -errorcode] 2]"
    } on error {message} {
        set status "failed: $message"
    }
    set channel [open [file join $folder run.log] w]
    puts -nonewline $channel $text
    close $channel

    if {$status ne ""} {
        set reason ""
        foreach line [split $text \n] {
            if {[regexp -nocase {\merror\M|\mfatal\M} $line]} {
                set reason ": [string trim $line]"
                break
            }
        }
        dict lappend pool failures "ngspice run $name $status$reason (log in $folder/run.log)"
    } elseif {[catch {check_log $name $text} message]} {
        dict lappend pool failures "$message (log in $folder/run.log)"
    } else {
        dict set pool logs $name $text
    }
    dict set pool running [expr {[dict get $pool running] - 1}]
}
