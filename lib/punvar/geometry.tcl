namespace eval punvar::geometry {
    # thick-oxide finger pitch, shared by the layout script and the netlists
    variable sd_length 0.29
    variable contact 0.17

    namespace export pitch junctions
}

proc punvar::geometry::pitch {l} {
    variable sd_length
    return [expr {$l + $sd_length}]
}

# Every diffusion strip of a side holds fingers/rows gates and one more
# source or drain region than gates. Magic gives inner regions half to each
# neighbour and end regions whole to the end finger; the schematic splits the
# same totals evenly, so the sums per net agree while single fingers differ.
# Perimeters include the gate edge, as the cards' permod = 1 expects.
# Magic writes no nrd or nrs, so the extracted fingers take the kit
# subcircuit's default of 0.14/w; the schematic states the same value to
# avoid the symbol's larger default and keep both netlists alike.
proc punvar::geometry::junctions {design} {
    variable sd_length
    set w [dict get $design w]
    set fingers [dict get $design fingers]
    set rows [dict get $design rows]
    if {$fingers % $rows != 0} {
        error "fingers ($fingers) must divide evenly into $rows rows"
    }
    set regions [expr {$rows * ($fingers / $rows + 1)}]
    set area [expr {$regions * $sd_length * $w / (2.0 * $fingers)}]
    set perimeter [expr {$regions * 2.0 * ($sd_length + $w) / (2.0 * $fingers)}]
    set squares [expr {0.14 / $w}]
    return [dict create ad $area as $area pd $perimeter ps $perimeter \
        nrd $squares nrs $squares]
}
