package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tests faults thick_oxide.py]
set built [file join $root build gds phase_term.gds]
set folder [file join $root build tests faults]
file mkdir $folder
source [file join $root lib punvar design.tcl]
set block [punvar::design::load [file join $root design phase_term.tcl]]
set gates [expr {([string match pair_* [dict get $block form]] ? 2 : 1) * [dict get $block fingers]}]

# gates wholly inside, partly inside and wholly outside the marker
set census {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
def region(layer, datatype):
    index = layout.find_layer(layer, datatype)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
marker = region(75, 20)
gates = (region(66, 20) & region(65, 20)).each()
inside = partly = outside = 0
for gate in gates:
    covered = (db.Region(gate) & marker).area()
    if covered == gate.area():
        inside += 1
    elif covered == 0:
        outside += 1
    else:
        partly += 1
print(inside, partly, outside)
}

proc damaged {mode} {
    global built folder script
    set copy [file join $folder $mode.gds]
    file copy -force $built $copy
    exec python3 $script $mode $copy
    return $copy
}

test thick-oxide-built {every gate of the built layout lies in the marker} -body {
    exec python3 -c $census $built
} -result [list $gates 0 0]

test thick-oxide-cut {cut leaves exactly one gate across the marker's edge} -body {
    exec python3 -c $census [damaged cut]
} -result [list [expr {$gates - 1}] 1 0]

test thick-oxide-remove {remove leaves every gate outside the marker} -body {
    exec python3 -c $census [damaged remove]
} -result [list 0 0 $gates]

test thick-oxide-missing {a missing GDS fails} -body {
    exec python3 $script cut [file join $folder absent.gds]
} -returnCodes error -match glob -result {*absent.gds can't be read*}

test thick-oxide-mode {an unknown mode fails} -body {
    exec python3 $script shift $built
} -returnCodes error -match glob -result {*usage: thick_oxide.py cut|remove GDS*}

# rp_quarter, planted in a copy of the sources
set patch [file join $root tests faults rp_quarter.patch]
set tree [file join $folder rp_quarter]
set counter [file join $folder rp_quarter.tcl]
set channel [open $counter w]
puts $channel {
    lassign $argv tree out
    lappend auto_path [file join $tree lib]
    package require punvar
    set design [punvar::design::load [file join $tree design phase_term.tcl]]
    foreach {key value} [lrange $argv 2 end] {
        dict set design $key $value
    }
    set extracted [punvar::compare::draw_and_extract $tree $design $out]

    # Rp cards of both netlists: count, then the sorted ends, model and length
    set rows {}
    foreach path [list [file join $out phase_term.spice] $extracted] {
        set channel [open $path r]
        set lines [split [read $channel] \n]
        close $channel
        set cards {}
        foreach line $lines {
            if {[regexp -nocase {^X\S*\s+(\S+)\s+(\S+)\s+\S+\s+(sky130_fd_pr__res_high_po_\S+)\s.*\ml=(\S+)} $line -> a b model length]} {
                set ends [lsort [list [regsub {__.*} $a {}] [regsub {__.*} $b {}]]]
                lappend cards [list $ends $model [format %g $length]]
            }
        }
        lappend rows [llength $cards] [lsort -unique $cards]
    }
    puts $rows
}
close $channel

proc planted {} {
    global root tree patch
    file delete -force $tree
    file mkdir $tree
    foreach name [glob -tails -directory $root *] {
        if {$name ne "build"} {
            file copy [file join $root $name] $tree
        }
    }
    exec patch -p1 -s -d $tree -i $patch
    return $tree
}

proc quarter {name args} {
    global counter folder
    set out [file join $folder rp_quarter_$name]
    file delete -force $out
    exec [info nameofexecutable] $counter [planted] $out {*}$args
}

test rp-quarter-files {the patch changes generator code only, never the design file} -body {
    set channel [open $patch r]
    set text [read $channel]
    close $channel
    lsort [regexp -all -inline -line {^\+\+\+ b/\S+} $text]
} -result {{+++ b/layout/phase_term.tcl} {+++ b/lib/punvar/floorplan.tcl} {+++ b/lib/punvar/schematic.tcl}}

set design [punvar::design::load [file join $root design phase_term.tcl]]
set rp [list {gnd rf} [dict get $design rp_model] [format %g [dict get $design rp_l]]]

test rp-quarter-design {the patched block has four copies of Rp in the schematic and the extracted layout} -body {
    quarter design
} -result [list 4 [list $rp] 4 [list $rp]]

test rp-quarter-later {the patch draws four copies of another design's Rp} -body {
    quarter later fingers 44 mim_w 25.44 rp_model sky130_fd_pr__res_high_po_2p85 rp_w 2.85 rp_l 1.2
} -result [lrepeat 2 4 {{{gnd rf} sky130_fd_pr__res_high_po_2p85 1.2}}]

cleanupTests
