namespace eval punvar::fits {
    # poly gate sheet resistance, from the kit's Magic technology file
    # (extract section, allpolynonres, typical corner)
    variable poly_ohm_sq 48.2

    namespace export load column at admittance impedance kit_rs capacitance steepest physical folder
}

proc punvar::fits::read_fit {path} {
    return [punvar::design::read_data $path "fit file" fit]
}

# the Rp table: ohm per width, length and corner
proc punvar::fits::load_resistor {path} {
    set fit [read_fit $path]
    foreach key {device cells} {
        if {![dict exists $fit $key]} {
            error "fit file $path has no $key"
        }
    }
    dict for {w by_l} [dict get $fit cells] {
        dict for {l by_corner} $by_l {
            if {![punvar::rtps::finite $l] || $l <= 0} {
                error "fit file $path: length \"$l\" of width $w is not a positive number"
            }
            dict for {corner value} $by_corner {
                if {![punvar::rtps::finite $value] || $value <= 0} {
                    error "fit file $path: w $w, l $l, $corner holds \"$value\""
                }
            }
        }
    }
    dict set fit path $path
    return $fit
}

# The bypass MIM table: r (ohm) and c (fF) per drawn w, l and corner. It
# must hold at least three squares and its check rectangle at each corner.
proc punvar::fits::load_bypass {path} {
    set fit [read_fit $path]
    foreach key {device frequency cells} {
        if {![dict exists $fit $key]} {
            error "fit file $path has no $key"
        }
    }
    set corners {}
    dict for {w by_l} [dict get $fit cells] {
        dict for {l by_corner} $by_l {
            foreach value [list $w $l] {
                if {![punvar::rtps::finite $value] || $value <= 0} {
                    error "fit file $path: MIM side \"$value\" is not a positive number"
                }
            }
            dict for {corner values} $by_corner {
                foreach item {r c} bound {0 1e-30} {
                    if {![dict exists $values $item] || ![punvar::rtps::finite [dict get $values $item]] \
                            || [dict get $values $item] < $bound} {
                        error "fit file $path: MIM w $w, l $l at $corner has no valid $item"
                    }
                }
                if {$corner ni $corners} {
                    lappend corners $corner
                }
            }
        }
    }
    foreach corner $corners {
        if {[llength [squares $fit $corner]] < 3} {
            error "fit file $path holds fewer than three MIM squares at $corner"
        }
    }
    dict set fit path $path
    return $fit
}

# the squares of a MIM table at one corner, as {side r c}, smallest first
proc punvar::fits::squares {table corner} {
    set squares {}
    dict for {w by_l} [dict get $table cells] {
        if {[dict exists $by_l $w $corner]} {
            lappend squares [list $w [dict get $by_l $w $corner r] [dict get $by_l $w $corner c]]
        }
    }
    return [lsort -real -index 0 $squares]
}

# Series resistance (ohm) and capacitance (F) of a MIM of drawn w and l at
# one corner. A card of area and perimeter terms on widened sides gives
# c = a w l + b (w + l) + c0, and one with a plate and contacts an ESR of
# the plate's squares l/w plus a contact term over the area, so the
# smallest, a middle and the largest square give the three capacitance
# terms and the smallest and largest the two ESR terms. The kit's combined
# card has the area term alone and no ESR.
proc punvar::fits::mim_rc {table w l corner} {
    set squares [squares $table $corner]
    if {[llength $squares] < 3} {
        error "the MIM table has fewer than three squares at $corner"
    }
    if {$w <= 0 || $l <= 0} {
        error "MIM sides $w and $l must be positive"
    }
    set picked [list [lindex $squares 0] [lindex $squares [expr {[llength $squares] / 2}]] [lindex $squares end]]
    set matrix {}
    set vector {}
    foreach square $picked {
        lassign $square side r c
        lappend matrix [list [list [expr {$side * $side}] 0.0] [list [expr {2.0 * $side}] 0.0] {1.0 0.0}]
        lappend vector [list $c 0.0]
    }
    lassign [lmap value [punvar::complex::solve $matrix $vector] {lindex $value 0}] a b c0
    lassign [lindex $picked 0] s1 r1
    lassign [lindex $picked end] s2 r2
    set q [expr {($r1 - $r2) / (1.0 / ($s1 * $s1) - 1.0 / ($s2 * $s2))}]
    set sheet [expr {$r2 - $q / ($s2 * $s2)}]
    set c [expr {($a * $w * $l + $b * ($w + $l) + $c0) * 1e-15}]
    set r [expr {$sheet * $l / $w + $q / ($w * $l)}]
    return [list $r $c]
}

# the admittance of a MIM at omega, as a complex number
proc punvar::fits::mim_y {table w l corner omega} {
    lassign [mim_rc $table $w $l $corner] r c
    return [punvar::complex::div {1.0 0.0} [list $r [expr {-1.0 / ($omega * $c)}]]]
}

proc punvar::fits::load {path} {
    set fit [read_fit $path]
    foreach key {device frequency grid cells} {
        if {![dict exists $fit $key]} {
            error "fit file $path has no $key"
        }
    }
    set grid [dict get $fit grid]
    if {[llength $grid] < 2} {
        error "fit file $path has a grid of [llength $grid] points"
    }
    set previous ""
    foreach value $grid {
        if {![punvar::rtps::finite $value] || ($previous ne "" && $value <= $previous)} {
            error "fit file $path has a grid that does not rise: $value after $previous"
        }
        set previous $value
    }
    dict for {w by_l} [dict get $fit cells] {
        dict for {l by_corner} $by_l {
            dict for {corner columns} $by_corner {
                dict for {item values} $columns {
                    if {[llength $values] != [llength $grid]} {
                        error "fit file $path: $item of w $w, l $l, $corner has [llength $values] values for [llength $grid] grid points"
                    }
                    foreach value $values {
                        if {![punvar::rtps::finite $value]} {
                            error "fit file $path: $item of w $w, l $l, $corner holds \"$value\""
                        }
                    }
                }
            }
        }
    }
    dict set fit path $path
    # A single's fit names its reference bypass, whose table the kit runs
    # measure. The acnqsmod = 1 fits lie in a folder below the kit ones and
    # share it.
    if {[dict exists $fit bypass]} {
        set name $punvar::characterise::bypass_model.tcl
        set folder [file dirname $path]
        set table [file join $folder $name]
        if {![file exists $table]} {
            set table [file join [file dirname $folder] $name]
        }
        if {![file exists $table]} {
            error "fit file $path has a bypass, and neither its folder nor the one above holds $name"
        }
        dict set fit mim [load_bypass $table]
    }
    return $fit
}

proc punvar::fits::column {fit w l corner item} {
    set w [format %g $w]
    set l [format %g $l]
    if {![dict exists $fit cells $w $l]} {
        error "[dict get $fit path] has no cell of w $w, l $l"
    }
    if {![dict exists $fit cells $w $l $corner]} {
        error "[dict get $fit path] has no corner $corner"
    }
    if {![dict exists $fit cells $w $l $corner $item]} {
        error "[dict get $fit path] has no $item"
    }
    return [dict get $fit cells $w $l $corner $item]
}

# linear interpolation on the grid; outside it is an error
proc punvar::fits::at {grid values vctl} {
    set last [expr {[llength $grid] - 1}]
    set low [lindex $grid 0]
    set high [lindex $grid $last]
    set tolerance 1e-9
    if {$vctl < $low - $tolerance || $vctl > $high + $tolerance} {
        error "Vctl $vctl V is outside the grid $low to $high V"
    }
    for {set i 0} {$i < $last} {incr i} {
        set x1 [lindex $grid [expr {$i + 1}]]
        if {$vctl <= $x1 + $tolerance || $i == $last - 1} {
            set x0 [lindex $grid $i]
            set y0 [lindex $values $i]
            set y1 [lindex $values [expr {$i + 1}]]
            set t [expr {min(max(($vctl - $x0) / ($x1 - $x0), 0.0), 1.0)}]
            return [expr {$y0 + $t * ($y1 - $y0)}]
        }
    }
}

proc punvar::fits::omega {fit} {
    return [expr {2 * acos(-1) * [dict get $fit frequency]}]
}

# The y parameters of one single's cell, rf port 1 and tune port 2, as
# complex numbers in siemens: y11 y21 y12 y22
proc punvar::fits::ports {fit w l corner vctl} {
    set grid [dict get $fit grid]
    set omega [omega $fit]
    set ports {}
    foreach pair {11 21 12 22} {
        set g [at $grid [column $fit $w $l $corner g$pair] $vctl]
        set c [at $grid [column $fit $w $l $corner c$pair] $vctl]
        lappend ports [list [expr {$g * 1e-6}] [expr {$omega * $c * 1e-15}]]
    }
    return $ports
}

# The admittance from rf of a single's cell whose tune returns to gnd
# through the bypass and to the control through the bias share (ohm):
# y11 - y12 y21 / (y22 + 1/share + bypass)
proc punvar::fits::port_y {ports share bypass} {
    lassign $ports y11 y21 y12 y22
    set load [punvar::complex::add $y22 [punvar::complex::add [list [expr {1.0 / $share}] 0.0] $bypass]]
    if {[punvar::complex::abs2 $load] == 0} {
        error "tune of the single's cell has no path to ground"
    }
    return [punvar::complex::sub $y11 [punvar::complex::div [punvar::complex::mul $y12 $y21] $load]]
}

proc punvar::fits::share_of {fit corner} {
    if {![dict exists $fit shares $corner]} {
        error "[dict get $fit path] has no bias share at $corner"
    }
    return [dict get $fit shares $corner]
}

# Admittance of count cells in parallel, in siemens. A single's cell is
# its two-port closed by a bypass (a complex admittance a cell) and a bias
# share (ohm a cell), the reference bypass and the characterised share
# unless they are given.
proc punvar::fits::admittance {fit w l corner vctl {count 1} {bypass ""} {share ""}} {
    if {[dict exists $fit bypass]} {
        if {$bypass eq ""} {
            set bypass [bypass_y $fit $w $l $corner]
        }
        if {$share eq ""} {
            set share [share_of $fit $corner]
        }
        set y [port_y [ports $fit $w $l $corner $vctl] $share $bypass]
        return [punvar::complex::scale $y $count]
    }
    if {$bypass ne "" || $share ne ""} {
        error "[dict get $fit path] is a one-port and takes no bypass or share"
    }
    set grid [dict get $fit grid]
    set g [at $grid [column $fit $w $l $corner g] $vctl]
    set c [at $grid [column $fit $w $l $corner c] $vctl]
    return [list [expr {$count * $g * 1e-6}] [expr {$count * [omega $fit] * $c * 1e-15}]]
}

proc punvar::fits::impedance {fit w l corner vctl {count 1}} {
    return [punvar::complex::div {1.0 0.0} [admittance $fit $w $l $corner $vctl $count]]
}

# the series loss and capacitance of the kit model, Z = Rs + 1/(j omega C)
proc punvar::fits::kit_rs {fit w l corner vctl {count 1}} {
    return [lindex [impedance $fit $w $l $corner $vctl $count] 0]
}

proc punvar::fits::capacitance {fit w l corner vctl {count 1}} {
    set reactance [lindex [impedance $fit $w $l $corner $vctl $count] 1]
    if {$reactance >= 0} {
        error "the cell is not capacitive at Vctl $vctl V"
    }
    return [expr {-1.0 / ([omega $fit] * $reactance)}]
}

# The grid index where the series capacitance changes fastest with Vctl.
# Differences are central inside the grid and one-sided at its ends; the
# lower Vctl wins a tie.
proc punvar::fits::steepest {fit w l corner} {
    set grid [dict get $fit grid]
    set values {}
    foreach vctl $grid {
        lappend values [capacitance $fit $w $l $corner $vctl]
    }
    return [steepest_of $grid $values]
}

proc punvar::fits::steepest_of {grid values} {
    set last [expr {[llength $grid] - 1}]
    if {$last < 1 || [llength $values] != [llength $grid]} {
        error "the steepest point needs at least two points and one value a point"
    }
    set best -1
    set index 0
    for {set i 0} {$i <= $last} {incr i} {
        set before [expr {max($i - 1, 0)}]
        set after [expr {min($i + 1, $last)}]
        set slope [expr {abs(([lindex $values $after] - [lindex $values $before]) \
            / ([lindex $grid $after] - [lindex $grid $before]))}]
        if {$slope > $best} {
            set best $slope
            set index $i
        }
    }
    return $index
}

# The series impedance that a channel adds when it is taken as a uniform RC
# line fed from both ends: (theta coth theta - 1) / (j omega C) with
# theta = sqrt(j omega R C) / 2, R = 1/gds and C the capacitance of the
# channel to gate and body. It tends to R/12 in strong inversion. A channel
# with no capacitance or conductance adds nothing.
proc punvar::fits::channel_z {omega gds ctotal} {
    if {$gds <= 0 || $ctotal <= 0} {
        return {0.0 0.0}
    }
    set theta [punvar::complex::scale [punvar::complex::sqrt [list 0.0 [expr {$omega * $ctotal / $gds}]]] 0.5]
    return [punvar::complex::div [punvar::complex::theta_coth $theta] [list 0.0 [expr {$omega * $ctotal}]]]
}

proc punvar::fits::gate_ohm {w l} {
    variable poly_ohm_sq
    # a finger contacted at one end, so a third of its squares
    return [expr {$poly_ohm_sq * $w / (3.0 * $l)}]
}

# The terminals of each finger of a cell: drain and source, gate, body.
proc punvar::fits::fingers_of {form} {
    switch -- $form {
        pair_n {return {{rf tune gnd} {gnd tune gnd}}}
        single_n {return {{rf tune gnd}}}
        pair_p {return {{tune rf tune} {tune gnd tune}}}
        single_p {return {{tune rf tune}}}
    }
    error "unknown form $form"
}

# The admittance from rf of a cell's network, built from the small-signal
# values of its fingers. With distributed set, each channel carries its RC
# line impedance and each gate its poly resistance (gate set); otherwise the
# network is quasi-static. rf is driven at 1 V, and gnd and ctl are ground.
proc punvar::fits::network {form op omega share bypass distributed gate w l} {
    set branches {}
    set index 0
    foreach finger [fingers_of $form] {
        lassign $finger sd g b
        incr index
        set channel $sd
        set intrinsic $g
        if {$distributed} {
            set channel e$index
            set z [channel_z $omega [dict get $op gds] [expr {[dict get $op cgc] + [dict get $op cbc]}]]
            if {[punvar::complex::abs2 $z] > 0} {
                lappend branches [list $sd $channel [punvar::complex::div {1.0 0.0} $z]]
            } else {
                set channel $sd
            }
        }
        if {$gate} {
            set intrinsic i$index
            lappend branches [list $g $intrinsic [list [expr {1.0 / [gate_ohm $w $l]}] 0.0]]
        }
        lappend branches [list $channel $intrinsic [list 0.0 [expr {$omega * [dict get $op cgc]}]]]
        lappend branches [list $channel $b [list 0.0 [expr {$omega * [dict get $op cbc]}]]]
        lappend branches [list $intrinsic $b [list 0.0 [expr {$omega * [dict get $op cgb]}]]]
        lappend branches [list $sd $b [list 0.0 [expr {$omega * [dict get $op cj]}]]]
        # the overlaps reach drain and source without passing the channel
        set overlap [expr {[dict get $op cgt] - [dict get $op cgc] - [dict get $op cgb]}]
        lappend branches [list $sd $intrinsic [list 0.0 [expr {$omega * $overlap}]]]
    }
    lappend branches [list tune ctl [list [expr {1.0 / $share}] 0.0]]
    # a bypass is a capacitance in F or a complex admittance
    if {[llength $bypass] == 1} {
        lappend branches [list tune gnd [list 0.0 [expr {$omega * $bypass}]]]
    } elseif {[llength $bypass] == 2} {
        lappend branches [list tune gnd $bypass]
    }

    set fixed {rf {1.0 0.0} gnd {0.0 0.0} ctl {0.0 0.0}}
    set nodes {}
    foreach branch $branches {
        foreach node [lrange $branch 0 1] {
            if {![dict exists $fixed $node] && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    set n [llength $nodes]
    set matrix [lrepeat $n [lrepeat $n {0.0 0.0}]]
    set vector [lrepeat $n {0.0 0.0}]
    set current {0.0 0.0}
    foreach branch $branches {
        lassign $branch a b y
        if {$a eq $b} {
            continue
        }
        set ia [lsearch -exact $nodes $a]
        set ib [lsearch -exact $nodes $b]
        foreach {i j other} [list $ia $ib $b $ib $ia $a] {
            if {$i < 0} {
                continue
            }
            lset matrix $i $i [punvar::complex::add [lindex $matrix $i $i] $y]
            if {$j >= 0} {
                lset matrix $i $j [punvar::complex::sub [lindex $matrix $i $j] $y]
            } else {
                lset vector $i [punvar::complex::add [lindex $vector $i] \
                    [punvar::complex::mul $y [dict get $fixed $other]]]
            }
        }
    }
    set voltages [expr {$n > 0 ? [punvar::complex::solve $matrix $vector] : {}}]
    foreach branch $branches {
        lassign $branch a b y
        foreach {here there} [list $a $b $b $a] {
            if {$here ne "rf"} {
                continue
            }
            if {[dict exists $fixed $there]} {
                set v [dict get $fixed $there]
            } else {
                set v [lindex $voltages [lsearch -exact $nodes $there]]
            }
            set current [punvar::complex::add $current [punvar::complex::mul $y [punvar::complex::sub {1.0 0.0} $v]]]
        }
    }
    return $current
}

# The admittance of a single's reference bypass, from the MIM table that
# load puts into its fit; "" for a pair.
proc punvar::fits::bypass_y {fit w l corner} {
    if {![dict exists $fit bypass]} {
        return ""
    }
    if {![dict exists $fit mim]} {
        error "[dict get $fit form] is read without the bypass MIM table"
    }
    set side [dict get $fit bypass [format %g $w] [format %g $l]]
    return [mim_y [dict get $fit mim] $side $side $corner [omega $fit]]
}

proc punvar::fits::op_at {device_fit w l corner vctl} {
    set grid [dict get $device_fit grid]
    set op [dict create]
    foreach item {cgc cbc cgb cj cgt} {
        dict set op $item [expr {[at $grid [column $device_fit $w $l $corner $item] $vctl] * 1e-15}]
    }
    dict set op gds [expr {[at $grid [column $device_fit $w $l $corner gds] $vctl] * 1e-6}]
    return $op
}

# The physical model of count cells: the kit impedance plus what the
# distributed channel and, with gate set, the poly gate add to the same
# network. Returns the impedance as a complex number.
proc punvar::fits::physical {fit device_fit w l corner vctl {count 1} {gate 1}} {
    set form [dict get $fit form]
    if {[dict get $fit device] ne [dict get $device_fit device]} {
        error "form $form is made of [dict get $fit device], not [dict get $device_fit device]"
    }
    if {![dict exists $fit shares $corner]} {
        error "[dict get $fit path] has no bias share at $corner"
    }
    set omega [omega $fit]
    set op [op_at $device_fit $w $l $corner $vctl]
    set share [dict get $fit shares $corner]
    set bypass [bypass_y $fit $w $l $corner]
    set quasi [network $form $op $omega $share $bypass 0 0 $w $l]
    set full [network $form $op $omega $share $bypass 1 $gate $w $l]
    set added [punvar::complex::sub [punvar::complex::div {1.0 0.0} $full] [punvar::complex::div {1.0 0.0} $quasi]]
    set z [punvar::complex::add [impedance $fit $w $l $corner $vctl] $added]
    return [punvar::complex::scale $z [expr {1.0 / $count}]]
}

# the quasi-static network alone, to hold against the kit cell
proc punvar::fits::quasi_static {fit device_fit w l corner vctl} {
    set op [op_at $device_fit $w $l $corner $vctl]
    set bypass [bypass_y $fit $w $l $corner]
    set y [network [dict get $fit form] $op [omega $fit] [dict get $fit shares $corner] $bypass 0 0 $w $l]
    return [punvar::complex::div {1.0 0.0} $y]
}

# The fits a prediction needs, from one folder
proc punvar::fits::folder {folder form {resistor_folder ""}} {
    if {$resistor_folder eq ""} {
        set resistor_folder $folder
    }
    set form_fit [load [file join $folder $form.tcl]]
    set device_fit [load [file join $folder [dict get $form_fit device].tcl]]
    set resistor [load_resistor [file join $resistor_folder sky130_fd_pr__res_high_po.tcl]]
    return [dict create form $form_fit device $device_fit resistor $resistor]
}

# The Vctl points of the direct check of every geometry: 0, the steepest
# point of the fit and 3.3 V. Returns {number {vctl ...}} for each cell.
proc punvar::fits::check_points {device fits corner} {
    set points [dict create]
    foreach cell [punvar::characterise::cells $device] {
        lassign $cell number form w l
        set fit [dict get $fits $form]
        set grid [dict get $fit grid]
        set steepest [lindex $grid [steepest $fit $w $l $corner]]
        dict set points $number [lsort -real -unique [list [lindex $grid 0] $steepest [lindex $grid end]]]
    }
    return $points
}

# Holds count times each fit against the direct run. Returns one row per
# cell and point: form w l vctl C_fit C_direct Rs_fit Rs_direct, in fF and
# ohm, with the relative errors.
proc punvar::fits::compare_direct {device fits corner log points {count 56}} {
    set frequency $punvar::characterise::frequency
    set name "direct $device [dict get $corner name]"
    set omega [expr {2 * acos(-1) * $frequency}]
    set printed [dict create]
    foreach {point values} [punvar::ngspice::read_prints $name $log] {
        dict set printed [format %.2f $point] $values
    }
    set rows {}
    foreach cell [punvar::characterise::cells $device] {
        lassign $cell number form w l
        set fit [dict get $fits $form]
        foreach vctl [dict get $points $number] {
            set key [format %.2f $vctl]
            foreach item {g b} {
                if {![dict exists $printed $key $item$number]} {
                    error "ngspice run $name printed no $item$number at Vctl $key V"
                }
            }
            set y [list [dict get $printed $key g$number] [dict get $printed $key b$number]]
            set z [punvar::complex::div {1.0 0.0} $y]
            if {[lindex $z 1] >= 0} {
                error "ngspice run $name: cell $number is not capacitive at Vctl $key V"
            }
            set c_direct [expr {-1e15 / ($omega * [lindex $z 1])}]
            set r_direct [lindex $z 0]
            set c_fit [expr {[capacitance $fit $w $l [dict get $corner name] $vctl $count] * 1e15}]
            set r_fit [kit_rs $fit $w $l [dict get $corner name] $vctl $count]
            lappend rows [list $form $w $l $key $c_fit $c_direct $r_fit $r_direct \
                [expr {abs($c_fit / $c_direct - 1)}] [expr {abs($r_fit / $r_direct - 1)}]]
        }
    }
    return $rows
}

# the relative difference of a from b, which must be non-zero
proc punvar::fits::deviation {a b} {
    if {$b == 0} {
        error "can't compare $a with zero"
    }
    return [expr {abs(double($a) / $b - 1.0)}]
}

# rows of compare_direct whose capacitance or series loss is off by more
# than its limit
proc punvar::fits::beyond {rows c_limit r_limit} {
    set failing {}
    foreach row $rows {
        lassign $row - - - - c_fit c_direct r_fit r_direct
        if {[deviation $c_fit $c_direct] > $c_limit || [deviation $r_fit $r_direct] > $r_limit} {
            lappend failing $row
        }
    }
    return $failing
}
