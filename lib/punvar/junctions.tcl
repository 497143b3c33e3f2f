namespace eval punvar::junctions {
    variable keys {ad as pd ps}
    namespace export read_fingers totals compare
}

# SPICE lines with their continuations joined
proc punvar::junctions::cards {path} {
    if {![file readable $path] || [file isdirectory $path]} {
        error "netlist $path can't be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] == 0} {
                error "$path line $number: continuation with no card before it"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
        } else {
            lappend cards [list $number $line]
        }
    }
    return $cards
}

# Nets split by resistance extraction are named NET__piece; the part
# before the double underscore is the schematic's net.
proc punvar::junctions::net {name} {
    set index [string first __ $name]
    if {$index > 0} {
        set name [string range $name 0 [expr {$index - 1}]]
    }
    return [string tolower $name]
}

# The words of a card if it is an instance of the device model, else an
# empty list. The junction values must all be there and be numbers.
proc punvar::junctions::finger_words {path number line model} {
    variable keys
    set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
    set index [lsearch -exact -nocase $words $model]
    if {$index < 0 || ![string match -nocase x* [lindex $words 0]]} {
        return {}
    }
    if {$index != 5} {
        error "$path line $number: $model instance without four nets"
    }
    set found {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z_]+)=(.*)$} $word -> key value]} {
            error "$path line $number: '$word' is no parameter"
        }
        set key [string tolower $key]
        if {$key in $keys} {
            if {![punvar::rtps::finite $value]} {
                error "$path line $number: $key=$value is not a number"
            }
            lappend found $key
        }
    }
    foreach key $keys {
        if {$key ni $found} {
            error "$path line $number: $model instance has no $key"
        }
    }
    return $words
}

# every instance of the device model, with its nets and junction values
proc punvar::junctions::read_fingers {path model} {
    variable keys
    set fingers {}
    foreach card [cards $path] {
        lassign $card number line
        set words [finger_words $path $number $line $model]
        if {[llength $words] == 0} {
            continue
        }
        set finger [dict create drain [net [lindex $words 1]] source [net [lindex $words 3]]]
        foreach word [lrange $words 6 end] {
            regexp {^([A-Za-z_]+)=(.*)$} $word -> key value
            set key [string tolower $key]
            if {$key in $keys} {
                dict set finger $key $value
            }
        }
        lappend fingers $finger
    }
    if {[llength $fingers] == 0} {
        error "$path holds no $model instance"
    }
    return $fingers
}

proc punvar::junctions::sum_of {totals net key} {
    if {[dict exists $totals $net $key]} {
        return [dict get $totals $net $key]
    }
    return 0
}

# Junction area and perimeter summed over the fingers whose source and
# drain sit on each net; the split between fingers is the extractor's own.
proc punvar::junctions::totals {fingers} {
    set totals {}
    foreach finger $fingers {
        set drain [dict get $finger drain]
        if {$drain ne [dict get $finger source]} {
            error "finger with drain on $drain and source on [dict get $finger source]: pair_n fingers have both on one net"
        }
        foreach {key parts} {area {ad as} perimeter {pd ps}} {
            set sum 0.0
            foreach part $parts {
                set sum [expr {$sum + [dict get $finger $part]}]
            }
            dict set totals $drain $key [expr {[sum_of $totals $drain $key] + $sum}]
        }
        dict set totals $drain fingers [expr {[sum_of $totals $drain fingers] + 1}]
    }
    return $totals
}

# rows of net, quantity, schematic, extracted and deviation in percent,
# with the largest deviation last in the returned pair
proc punvar::junctions::compare {schematic extracted} {
    set nets [lsort [dict keys $schematic]]
    if {$nets ne [lsort [dict keys $extracted]]} {
        error "the schematic has fingers on [join $nets {, }] but the layout on [join [lsort [dict keys $extracted]] {, }]"
    }
    set rows {}
    set worst 0.0
    foreach net $nets {
        foreach key {fingers area perimeter} {
            set want [dict get $schematic $net $key]
            set got [dict get $extracted $net $key]
            if {$want <= 0} {
                error "schematic $key on $net is $want, not positive"
            }
            set deviation [expr {100.0 * ($got - $want) / $want}]
            lappend rows [list $net $key $want $got $deviation]
            if {abs($deviation) > $worst} {
                set worst [expr {abs($deviation)}]
            }
        }
    }
    return [list $rows $worst]
}

# the schematic's junctions against an extracted netlist, within tolerance percent
proc punvar::junctions::check {schematic extracted model tolerance} {
    set want [totals [read_fingers $schematic $model]]
    set got [totals [read_fingers $extracted $model]]
    lassign [compare $want $got] rows worst
    if {$worst > $tolerance} {
        set lines {}
        foreach row $rows {
            lassign $row net key expected found deviation
            if {abs($deviation) > $tolerance} {
                lappend lines [format "%s %s: schematic %.6g, extracted %.6g (%+.2f %%)" $net $key $expected $found $deviation]
            }
        }
        error "junctions differ by more than $tolerance %:\n[join $lines \n]"
    }
    return $rows
}

# Magic's own extraction with junctions shared out evenly over the
# terminals of each net (ext2spice -d), written to folder/cell.spice
proc punvar::junctions::extract_distributed {gds cell folder} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set magic [auto_execok magic]
    if {$magic eq ""} {
        error "magic was not found on PATH"
    }
    if {![file readable $gds]} {
        error "layout $gds can't be read"
    }
    file mkdir $folder
    set netlist [file join $folder $cell.spice]
    file delete $netlist
    set script [file join $folder extract.tcl]
    set channel [open $script w]
    puts $channel [join [list \
        "gds read [file normalize $gds]" \
        "load $cell" \
        "extract all" \
        "ext2spice lvs" \
        "ext2spice -d -o $cell.spice" \
        "quit -noprompt"] \n]
    close $channel
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec {*}$magic -dnull -noconsole -rcfile $rcfile extract.tcl < /dev/null > extract.log 2>@1}]
    } finally {
        cd $here
    }
    if {$status || ![file readable $netlist]} {
        error "Magic's extraction of $gds failed; see [file join $folder extract.log]"
    }
    return $netlist
}
