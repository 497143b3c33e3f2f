package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases modules]

# The package's modules, lowest first: the numbers and readers, the device
# data, the models, the searches, the writers, the runs on drawn layouts
# and the command line. A module may name only the modules before it.
set order {
    complex rtps corners figures ngspice junctions geometry design
    characterise fits report
    floorplan capacitance predict
    forms size detector
    schematic model datasheet
    restore compare sections study largesignal benchmark
    cli
}

# Every reference of a module's file to a later module, as "file line:
# module names other". A reference is any punvar::name outside a comment
# line, so a procedure defined in another module's namespace counts too. A
# file whose module is not in the order, a namespace that is no module, an
# unreadable or empty folder are errors.
proc order_breaks {folder order} {
    if {![file isdirectory $folder]} {
        error "package folder $folder can't be read"
    }
    set files [lsort [glob -nocomplain -directory $folder *.tcl]]
    set files [lsearch -all -inline -not $files */pkgIndex.tcl]
    if {[llength $files] == 0} {
        error "package folder $folder holds no module"
    }
    set breaks {}
    foreach path $files {
        set module [file rootname [file tail $path]]
        set rank [lsearch -exact $order $module]
        if {$rank < 0} {
            error "module $module is not in the declared order"
        }
        set channel [open $path]
        set lines [split [read $channel] \n]
        close $channel
        set number 0
        foreach line $lines {
            incr number
            if {[regexp {^\s*#} $line]} {
                continue
            }
            foreach {- name} [regexp -all -inline {\mpunvar::(\w+)} $line] {
                set other [lsearch -exact $order $name]
                if {$other < 0} {
                    error "[file tail $path] line $number names punvar::$name, which is no module"
                }
                if {$other > $rank} {
                    lappend breaks "[file tail $path] $number: $module names $name"
                }
            }
        }
    }
    return $breaks
}

# a copy of the package with the named case appended to one module
proc planted {module case} {
    global root cases
    set folder [makeDirectory planted_[file rootname $case]]
    foreach path [glob -directory [file join $root lib punvar] *.tcl] {
        file copy -force $path $folder
    }
    set channel [open [file join $folder $module.tcl] a]
    puts -nonewline $channel "\n[tcltest::viewFile [file join $cases $case]]\n"
    close $channel
    return $folder
}

test modules-package {the package's modules name only the modules before them} -body {
    order_breaks [file join $root lib punvar] $order
} -result {}

test modules-lower-names-higher {corners naming size breaks the order} -body {
    llength [order_breaks [planted corners corners_names_size.tcl] $order]
} -result 1

test modules-higher-names-lower {size naming corners keeps the order} -body {
    order_breaks [planted size size_names_corners.tcl] $order
} -result {}

test modules-defined-elsewhere {a procedure of cli defined in schematic.tcl breaks the order} -body {
    llength [order_breaks [planted schematic schematic_defines_cli.tcl] $order]
} -result 1

test modules-comment {a comment naming later modules is no reference} -body {
    order_breaks [planted corners comment_names_cli.tcl] $order
} -result {}

test modules-no-module {a namespace that is no module fails} -body {
    order_breaks [planted size names_nokit.tcl] $order
} -returnCodes error -match glob -result {size.tcl line * names punvar::nokit, which is no module}

test modules-outside-order {a module file that the order does not hold fails} -body {
    set folder [makeDirectory outside]
    file copy -force [file join $cases nokit.tcl] $folder
    order_breaks $folder $order
} -returnCodes error -result {module nokit is not in the declared order}

test modules-empty {a folder without modules fails} -body {
    order_breaks [makeDirectory empty] $order
} -returnCodes error -match glob -result {package folder * holds no module}

test modules-missing {a missing folder fails} -body {
    order_breaks [file join $cases absent] $order
} -returnCodes error -match glob -result {package folder * can't be read}

cleanupTests
