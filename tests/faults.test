package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tests faults thick_oxide.py]
set built [file join $root build gds phase_term.gds]
set folder [file join $root build tests faults]
file mkdir $folder
source [file join $root lib punvar design.tcl]
set gates [expr {2 * [dict get [punvar::design::load [file join $root design phase_term.tcl]] fingers]}]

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

cleanupTests
