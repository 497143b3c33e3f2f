namespace eval punvar::characterise {
    variable lengths {0.5 0.75 1 1.25 1.5 2}
    variable widths {2 3 5 7}
    variable step 0.05
    variable points 67
    variable frequency 2.44e9

    # forms by device, in the order their cells are instanced
    variable forms {
        sky130_fd_pr__nfet_g5v0d10v5 {pair_n single_n}
        sky130_fd_pr__pfet_g5v0d10v5 {pair_p single_p}
    }
    variable short {sky130_fd_pr__nfet_g5v0d10v5 nfet sky130_fd_pr__pfet_g5v0d10v5 pfet}

    # The unit cell is one finger of the first block's array (56 fingers a
    # side in 4 rows), so its junctions are that array's and its share of the
    # bias resistor is 56 times that block's res_xhigh_po_0p69 of 10 um.
    variable array {fingers 56 rows 4}
    variable bias {model sky130_fd_pr__res_xhigh_po_0p69 l 10 fingers 56}

    # A single is characterised as a two-port from rf and tune to gnd,
    # without its bypass and bias resistor, which the prediction adds. The
    # report and the direct check take its one-port with a reference bypass
    # of 4.5 times the oxide capacitance of its finger: thick oxide 11.6 nm
    # (toxe of the cards), MIM 2 fF/um2. The bypass is cap_mim_m3_2, whose
    # bottom plate is metal4, because the array's straps use metal3.
    variable bypass_model sky130_fd_pr__cap_mim_m3_2
    variable bypass_ratio 4.5
    variable oxide_ff_um2 2.977
    variable mim_ff_um2 2.0
    variable mim_min_side 2.0

    # Rp candidates: the kit's fixed res_high_po widths at three lengths,
    # measured in the nfet runs at 1 mV, the small-signal point of Rp
    variable resistor sky130_fd_pr__res_high_po
    variable resistor_widths {0p35 0.35 0p69 0.69 1p41 1.41 2p85 2.85 5p73 5.73}
    variable resistor_lengths {1 3 10}

    # MIM squares whose capacitance and series resistance give the bypass
    # of any rectangle, and one rectangle that checks that fit
    variable mim_sides {4 12 36}
    variable mim_check {10 30}

    namespace export grid read_gamma bypass_side run
}

proc punvar::characterise::grid {} {
    variable step
    variable points
    set values {}
    for {set i 0} {$i < $points} {incr i} {
        lappend values [format %.2f [expr {$i * $step}]]
    }
    return $values
}

# The Gamma table of a run, which must hold exactly the Vctl grid
proc punvar::characterise::read_gamma {path} {
    set table [punvar::figures::read_table $path]
    set grid [grid]
    if {[llength $table] != [llength $grid]} {
        error "table $path holds [llength $table] points, not [llength $grid]"
    }
    foreach row $table vctl $grid {
        if {abs([lindex $row 0] - $vctl) > 1e-6} {
            error "table $path has vctl [lindex $row 0] where the grid has $vctl"
        }
    }
    return $table
}

proc punvar::characterise::key {value} {
    return [format %g $value]
}

proc punvar::characterise::bypass_side {w l {ratio ""}} {
    variable bypass_ratio
    variable oxide_ff_um2
    variable mim_ff_um2
    variable mim_min_side
    if {$ratio eq ""} {
        set ratio $bypass_ratio
    }
    set side [expr {sqrt($ratio * $oxide_ff_um2 * $w * $l / $mim_ff_um2)}]
    set side [expr {ceil($side * 100.0) / 100.0}]
    return [format %.2f [expr {max($side, $mim_min_side)}]]
}

proc punvar::characterise::junction_values {w} {
    variable array
    set junctions [punvar::geometry::junctions [dict merge $array [dict create w $w]]]
    set values {}
    foreach key {ad pd nrd} {
        lappend values $key [format %.6g [dict get $junctions $key]]
    }
    return $values
}

# the instance parameters of one finger of nf = 1 with the array's junctions
proc punvar::characterise::finger_parameters {w l} {
    set parameters "w=$w l=$l nf=1"
    foreach {name value} [junction_values $w] {
        set other [string map {ad as pd ps nrd nrs} $name]
        append parameters " $name=$value $other=$value"
    }
    return $parameters
}

# Each form as a subcircuit from rf and tune to gnd. The share of the bias
# resistor is put in by the deck, because tune is the node it feeds. A
# single is its finger alone.
proc punvar::characterise::subcircuits {device} {
    set finger "w={w} l={l} nf=1 ad={ad} as={ad} pd={pd} ps={pd} nrd={nrd} nrs={nrd}"
    set text ""
    if {[string match *nfet* $device]} {
        append text ".subckt pair_n rf tune gnd w=1 l=1 ad=0 pd=0 nrd=0\n"
        append text "XA rf tune rf gnd $device $finger\n"
        append text "XB gnd tune gnd gnd $device $finger\n"
        append text ".ends pair_n\n"
        append text ".subckt single_n rf tune gnd w=1 l=1 ad=0 pd=0 nrd=0\n"
        append text "XA rf tune rf gnd $device $finger\n"
        append text ".ends single_n\n"
    } else {
        append text ".subckt pair_p rf tune gnd w=1 l=1 ad=0 pd=0 nrd=0\n"
        append text "XA tune rf tune tune $device $finger\n"
        append text "XB tune gnd tune tune $device $finger\n"
        append text ".ends pair_p\n"
        append text ".subckt single_p rf tune gnd w=1 l=1 ad=0 pd=0 nrd=0\n"
        append text "XA tune rf tune tune $device $finger\n"
        append text ".ends single_p\n"
    }
    return $text
}

# the cells of one device, numbered from 1: {number form w l}
proc punvar::characterise::cells {device} {
    variable forms
    variable widths
    variable lengths
    set cells {}
    set number 0
    foreach w $widths {
        foreach l $lengths {
            foreach form [dict get $forms $device] {
                lappend cells [list [incr number] $form $w $l]
            }
        }
    }
    return $cells
}

# A pair is a one-port with its share of the bias resistor. A single is a
# two-port: one copy driven at rf and one at tune, each with the other port
# held at ac ground by a source in series with the control.
proc punvar::characterise::instance {number form w l} {
    set parameters "w=$w l=$l"
    foreach {name value} [junction_values $w] {
        append parameters " $name=$value"
    }
    if {[string match single_* $form]} {
        set text "V$number rf$number 0 dc 0 ac 1\nVT$number tune$number ctl dc 0 ac 0\n"
        append text "X$number rf$number tune$number 0 $form $parameters\n"
        append text "VR$number rr$number 0 dc 0 ac 0\nVQ$number tq$number ctl dc 0 ac 1\n"
        append text "XQ$number rr$number tq$number 0 $form $parameters\n"
        return $text
    }
    return "V$number rf$number 0 dc 0 ac 1\nX$number rf$number tune$number 0 $form $parameters\nRB$number ctl tune$number 1e6\n"
}

# The printed admittances of a cell, each a printed name before the cell's
# number and its fit column: g and b of a pair's one-port, the y
# parameters of a single. A column's conductance is in uS, its
# susceptance a capacitance b / omega in fF.
proc punvar::characterise::printed {form} {
    if {[string match single_* $form]} {
        return {g11_ g11 b11_ c11 g21_ g21 b21_ c21 g12_ g12 b12_ c12 g22_ g22 b22_ c22}
    }
    return {g g b c}
}

# A finger biased as in its pair, with only its gate driven, so that the
# gate capacitance includes the overlaps that the printed values leave out.
proc punvar::characterise::probe {number device w l} {
    set parameters [finger_parameters $w $l]
    if {[string match *nfet* $device]} {
        return "VP$number p$number ctl dc 0 ac 1\nXP$number 0 p$number 0 0 $device $parameters\n"
    }
    return "VP$number p$number 0 dc 0 ac 1\nXP$number ctl p$number ctl ctl $device $parameters\n"
}

# the device whose small-signal values are printed: the first finger of the
# pair, which has the same bias as the single's finger
proc punvar::characterise::device_path {number device} {
    return "@m.x$number.xa.m$device"
}

proc punvar::characterise::deck {device section corners library {nqs ""}} {
    variable frequency
    variable points
    variable step
    variable bias
    variable resistor
    variable resistor_widths
    variable resistor_lengths
    variable bypass_model
    set cells [cells $device]
    set resistors [expr {$nqs eq "" && $device eq "sky130_fd_pr__nfet_g5v0d10v5"}]

    set text "characterise $device, section $section[expr {$nqs ne "" ? ", acnqsmod = 1" : ""}]\n"
    append text [join [punvar::ngspice::model_lines $library [lindex $corners 0] $nqs] \n]\n
    append text ".temp [dict get [lindex $corners 0] temp]\n"
    append text [subcircuits $device]
    append text "VC ctl 0 dc 0\n"
    append text "* the bias resistor whose share each cell carries\n"
    append text "VREF ref 0 dc 1m\n"
    append text "XREF ref 0 0 [dict get $bias model] l=[dict get $bias l]\n"
    if {$resistors} {
        append text "* Rp candidates\n"
        set number 0
        foreach {suffix w} $resistor_widths {
            foreach l $resistor_lengths {
                incr number
                append text "VRP$number rp$number 0 dc 1m\n"
                append text "XRP$number rp$number 0 0 ${resistor}_$suffix l=$l\n"
            }
        }
        append text "* bypass MIMs\n"
        set number 0
        foreach shape [mim_shapes] {
            lassign $shape w l
            incr number
            append text "VCM$number cm$number 0 dc 0 ac 1\n"
            append text "XCM$number 0 cm$number $bypass_model w=$w l=$l\n"
        }
    }
    foreach cell $cells {
        append text [instance {*}$cell]
    }
    append text "* one finger of each geometry with its gate driven, for the gate capacitance\n"
    foreach cell $cells {
        lassign $cell number form w l
        if {[string match pair_* $form]} {
            append text [probe $number $device $w $l]
        }
    }

    set prints {}
    set lets {}
    foreach cell $cells {
        lassign $cell number form w l
        if {[string match single_* $form]} {
            # the current into each port of the cell, from its source
            foreach {pair source} [list 11 v$number 21 vt$number 12 vr$number 22 vq$number] {
                lappend lets "let g${pair}_$number = real(-i($source))" "let b${pair}_$number = imag(-i($source))"
                lappend prints g${pair}_$number b${pair}_$number
            }
        } else {
            lappend lets "let g$number = real(-i(v$number))" "let b$number = imag(-i(v$number))"
            lappend prints g$number b$number
        }
        if {[string match pair_* $form]} {
            set m [device_path $number $device]
            lappend lets \
                "let cgc$number = -($m\[cgs\] + $m\[cgd\])" \
                "let cbc$number = -($m\[cbs\] + $m\[cbd\])" \
                "let cgb$number = -$m\[cgb\]" \
                "let cj$number = $m\[capbs\] + $m\[capbd\]" \
                "let gds$number = $m\[gds\]" \
                "let cgt$number = imag(-i(vp$number)) / (2 * pi * $frequency)"
            lappend prints cgc$number cbc$number cgb$number cj$number gds$number cgt$number
        }
    }
    set temps {}
    foreach corner $corners {
        lappend temps [dict get $corner temp]
    }

    append text ".control\n"
    append text "foreach celsius $temps\n"
    append text "option temp = \$celsius\n"
    append text "op\n"
    append text "let share = [dict get $bias fingers] * 1e-3 / (-i(vref))\n"
    append text "set share = \"\$&share\"\n"
    append text "echo share \$celsius \$share\n"
    if {$resistors} {
        set number 0
        foreach {suffix w} $resistor_widths {
            foreach l $resistor_lengths {
                incr number
                append text "let rp = 1e-3 / (-i(vrp$number))\n"
                append text "set rp = \"\$&rp\"\n"
                append text "echo rp \$celsius $w $l \$rp\n"
            }
        }
    }
    append text "destroy\n"
    if {$resistors} {
        append text "ac lin 1 $frequency $frequency\n"
        set number 0
        foreach shape [mim_shapes] {
            lassign $shape w l
            incr number
            append text "let zr = real(1 / (-i(vcm$number)))\n"
            append text "let zi = imag(1 / (-i(vcm$number)))\n"
            append text "set zr = \"\$&zr\"\n"
            append text "set zi = \"\$&zi\"\n"
            append text "echo mim \$celsius $w $l \$zr \$zi\n"
        }
        append text "destroy\n"
    }
    foreach cell $cells {
        if {[string match pair_* [lindex $cell 1]]} {
            append text "alter rb[lindex $cell 0] = \$share\n"
        }
    }
    append text "let i = 0\n"
    append text "while i < $points\n"
    append text "let v = i * $step\n"
    append text "alter vc dc = \$&v\n"
    append text "ac lin 1 $frequency $frequency\n"
    append text "echo point \$celsius \$&i\n"
    append text [join $lets \n]\n
    append text [print_lines $prints]
    append text "destroy\n"
    append text "let i = i + 1\n"
    append text "end\n"
    append text "end\n"
    append text "echo $punvar::ngspice::done\n"
    append text ".endc\n.end\n"
    return $text
}

# ngspice drops values from a print line of a few thousand characters, so
# the values go in groups
proc punvar::characterise::print_lines {names} {
    set text ""
    for {set start 0} {$start < [llength $names]} {incr start 24} {
        append text "print [join [lrange $names $start [expr {$start + 23}]]]\n"
    }
    return $text
}

# Sorts one run's printed values into the fit dictionaries of its forms
# and its device. Every cell must have every value at every point.
proc punvar::characterise::parse {device section corners log fits {resistors 0}} {
    variable points
    variable frequency
    set name "$device $section"
    set shares [dict create]
    foreach {- temp value} [regexp -all -inline -line {^share\s+(\S+)\s+(\S+)\s*$} $log] {
        if {![punvar::rtps::finite $value] || $value <= 0} {
            error "ngspice run $name: the bias share at $temp C is \"$value\""
        }
        dict set shares [key $temp] $value
    }
    set resistances [dict create]
    foreach {- temp w l value} [regexp -all -inline -line {^rp\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $log] {
        if {![punvar::rtps::finite $value] || $value <= 0} {
            error "ngspice run $name: Rp of w $w, l $l at $temp C is \"$value\""
        }
        dict set resistances [key $temp] [key $w] [key $l] $value
    }
    set mims [dict create]
    foreach {- temp w l zr zi} [regexp -all -inline -line {^mim\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $log] {
        if {![punvar::rtps::finite $zr] || ![punvar::rtps::finite $zi] || $zr < 0 || $zi >= 0} {
            error "ngspice run $name: the MIM of w $w, l $l at $temp C has the impedance $zr, $zi"
        }
        dict set mims [key $temp] [key $w] [key $l] [list $zr $zi]
    }
    set by_temp [dict create]
    foreach corner $corners {
        set temp [key [dict get $corner temp]]
        if {[dict exists $by_temp $temp]} {
            error "corners [dict get $by_temp $temp] and [dict get $corner name] of section $section have one temperature"
        }
        dict set by_temp $temp [dict get $corner name]
        if {![dict exists $shares $temp]} {
            error "ngspice run $name printed no bias share at $temp C"
        }
    }

    if {$resistors} {
        set fits [resistor_fit $name $by_temp $resistances $fits]
        set fits [bypass_fit $name $by_temp $mims $fits]
    } elseif {[dict size $resistances] > 0 || [dict size $mims] > 0} {
        error "ngspice run $name printed Rp or MIM values it was not asked for"
    }

    set table [dict create]
    foreach {point values} [punvar::ngspice::read_prints $name $log] {
        if {[llength $point] != 2} {
            error "ngspice run $name: can't read the point \"$point\""
        }
        lassign $point temp index
        set temp [key $temp]
        if {![dict exists $by_temp $temp]} {
            error "ngspice run $name: point at $temp C, which is no corner of section $section"
        }
        if {![string is integer -strict $index] || $index < 0 || $index >= $points} {
            error "ngspice run $name: point index \"$index\" is off the grid"
        }
        if {[dict exists $table $temp $index]} {
            error "ngspice run $name: point $index at $temp C is printed twice"
        }
        dict set table $temp $index $values
    }

    set omega [expr {2 * acos(-1) * $frequency}]
    foreach cell [cells $device] {
        lassign $cell number form w l
        foreach temp [dict keys $by_temp] {
            set corner [dict get $by_temp $temp]
            set columns [dict create]
            for {set i 0} {$i < $points} {incr i} {
                if {![dict exists $table $temp $i]} {
                    error "ngspice run $name printed no point $i at $temp C"
                }
                set values [dict get $table $temp $i]
                set wanted [printed $form]
                if {[string match pair_* $form]} {
                    lappend wanted cgc cgc cbc cbc cgb cgb cj cj gds gds cgt cgt
                }
                foreach {item column} $wanted {
                    if {![dict exists $values $item$number]} {
                        error "ngspice run $name printed no $item$number at point $i, $temp C"
                    }
                    set value [dict get $values $item$number]
                    switch -glob -- $column {
                        g* {
                            dict lappend columns $column [format %.5g [expr {$value * 1e6}]]
                        }
                        c1* - c2* - c {
                            dict lappend columns $column [format %.5g [expr {$value / $omega * 1e15}]]
                        }
                        default {
                            dict lappend columns $column [format %.5g [expr {$value * 1e15}]]
                        }
                    }
                }
            }
            set admittance [dict create]
            foreach {- column} [printed $form] {
                dict set admittance $column [dict get $columns $column]
            }
            dict set fits $form cells [key $w] [key $l] $corner $admittance
            dict set fits $form shares $corner [format %.6g [dict get $shares $temp]]
            if {[string match pair_* $form]} {
                set op [dict create]
                foreach item {cgc cbc cgb cj gds cgt} {
                    dict set op $item [dict get $columns $item]
                }
                dict set fits $device cells [key $w] [key $l] $corner $op
            }
        }
    }
    return $fits
}

# Rp of every candidate width and length at each corner of a run, in ohm.
# Every one must be printed at every temperature.
proc punvar::characterise::resistor_fit {name by_temp resistances fits} {
    variable resistor
    variable resistor_widths
    variable resistor_lengths
    dict for {temp corner} $by_temp {
        foreach {suffix w} $resistor_widths {
            foreach l $resistor_lengths {
                if {![dict exists $resistances $temp [key $w] [key $l]]} {
                    error "ngspice run $name printed no Rp of w $w, l $l at $temp C"
                }
                dict set fits $resistor cells [key $w] [key $l] $corner \
                    [format %.6g [dict get $resistances $temp [key $w] [key $l]]]
            }
        }
    }
    return $fits
}

# the MIM rectangles of the bypass table: the squares, then the check
proc punvar::characterise::mim_shapes {} {
    variable mim_sides
    variable mim_check
    set shapes {}
    foreach side $mim_sides {
        lappend shapes [list $side $side]
    }
    lappend shapes $mim_check
    return $shapes
}

# Series resistance (ohm) and capacitance (fF) of every bypass MIM at each
# corner of a run, from its impedance at the characterisation frequency
proc punvar::characterise::bypass_fit {name by_temp mims fits} {
    variable bypass_model
    variable frequency
    set omega [expr {2 * acos(-1) * $frequency}]
    dict set fits $bypass_model frequency $frequency
    dict for {temp corner} $by_temp {
        foreach shape [mim_shapes] {
            lassign $shape w l
            if {![dict exists $mims $temp [key $w] [key $l]]} {
                error "ngspice run $name printed no MIM of w $w, l $l at $temp C"
            }
            lassign [dict get $mims $temp [key $w] [key $l]] zr zi
            dict set fits $bypass_model cells [key $w] [key $l] $corner \
                [dict create r [format %.6g $zr] c [format %.6g [expr {-1e15 / ($omega * $zi)}]]]
        }
    }
    return $fits
}

proc punvar::characterise::header {kind name} {
    variable frequency
    variable array
    variable bias
    set lines [list "# generated by punvar characterise from the kit's ngspice cards, do not edit"]
    if {$kind eq "form" && [string match single_* $name]} {
        lappend lines "# Cell $name as a two-port from rf (1) and tune (2) to gnd at [format %g $frequency] Hz, without"
        lappend lines "# bypass and bias resistor: y parameters as g (uS) and c = b / omega (fF) on the"
        lappend lines "# Vctl grid, per finger width, gate length and corner. Junctions of a"
        lappend lines "# [dict get $array fingers]-finger array in [dict get $array rows] rows; bias share [dict get $bias fingers] x [dict get $bias model] l=[dict get $bias l],"
        lappend lines "# and the reference bypass sides of the report and the direct check."
    } elseif {$kind eq "form"} {
        lappend lines "# Cell $name seen from rf at [format %g $frequency] Hz: admittance as g (uS) and c (fF)"
        lappend lines "# on the Vctl grid, per finger width, gate length and corner. Junctions of a"
        lappend lines "# [dict get $array fingers]-finger array in [dict get $array rows] rows; bias share [dict get $bias fingers] x [dict get $bias model] l=[dict get $bias l]."
    } elseif {$kind eq "resistor"} {
        lappend lines "# Resistance in ohm of the kit's $name at 1 mV, per fixed width, drawn"
        lappend lines "# length and corner."
    } elseif {$kind eq "bypass"} {
        lappend lines "# The kit's $name at [format %g $frequency] Hz as series resistance r (ohm) and"
        lappend lines "# capacitance c (fF), per drawn w, l and corner."
    } else {
        lappend lines "# Small-signal values of one $name finger at Vds = 0, gate on tune or rf as in its"
        lappend lines "# pair: cgc (gate to channel), cbc (body to channel), cgb, cj (junctions) and"
        lappend lines "# cgt (whole gate, overlaps included, from an ac run) in fF, and gds in uS, on"
        lappend lines "# the Vctl grid per finger width, gate length and corner."
    }
    return [join $lines \n]
}

proc punvar::characterise::write_fit {path kind name fit} {
    set lines [list [header $kind $name] "set fit \{"]
    foreach key {form device cards frequency grid shares bypass} {
        if {[dict exists $fit $key]} {
            lappend lines "    $key [list [dict get $fit $key]]"
        }
    }
    lappend lines "    cells \{"
    dict for {w by_l} [dict get $fit cells] {
        lappend lines "        $w \{"
        dict for {l by_corner} $by_l {
            lappend lines "            $l \{"
            dict for {corner columns} $by_corner {
                if {$kind eq "resistor" || $kind eq "bypass"} {
                    lappend lines "                $corner [list $columns]"
                    continue
                }
                lappend lines "                $corner \{"
                dict for {item values} $columns {
                    lappend lines "                    $item [list $values]"
                }
                lappend lines "                \}"
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}" "\}"
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts $channel [join $lines \n]
    close $channel
}

proc punvar::characterise::workers {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "nproc did not give the number of processors"
    }
    return $count
}

proc punvar::characterise::empty_fits {cards} {
    variable forms
    variable frequency
    set fits [dict create]
    dict for {device names} $forms {
        foreach form $names {
            dict set fits $form [dict create form $form device $device cards $cards \
                frequency $frequency grid [grid]]
            if {[string match single_* $form]} {
                set sides [dict create]
                foreach cell [cells $device] {
                    lassign $cell - - w l
                    dict set sides [key $w] [key $l] [bypass_side $w $l]
                }
                dict set fits $form bypass $sides
            }
        }
        dict set fits $device [dict create device $device cards $cards frequency $frequency grid [grid]]
    }
    return $fits
}

proc punvar::characterise::write_all {fits out} {
    variable forms
    file mkdir $out
    dict for {device names} $forms {
        foreach form $names {
            write_fit [file join $out $form.tcl] form $form [dict get $fits $form]
        }
        write_fit [file join $out $device.tcl] device $device [dict get $fits $device]
    }
    variable resistor
    if {[dict exists $fits $resistor]} {
        write_fit [file join $out $resistor.tcl] resistor $resistor [dict create device $resistor cells [dict get $fits $resistor cells]]
    }
    variable bypass_model
    if {[dict exists $fits $bypass_model]} {
        write_fit [file join $out $bypass_model.tcl] bypass $bypass_model \
            [dict create device $bypass_model frequency [dict get $fits $bypass_model frequency] \
                cells [dict get $fits $bypass_model cells]]
    }
}

# One run per device and model section, and one per device at each NQS
# corner with the acnqsmod = 1 copy of the cards, in a pool. Writes one
# fit file per form and per device and the Rp table into out, the NQS ones
# into out/nqs,
# and returns the run counts and the wall time.
proc punvar::characterise::run {limits out runs {kit ""} {workers ""}} {
    variable forms
    variable short
    if {$workers eq ""} {
        set workers [workers]
    }
    set library [punvar::ngspice::kit_library $kit]
    set corners [punvar::corners::read $limits]
    set groups [punvar::corners::groups $corners]
    if {[catch {punvar::corners::named $corners $punvar::corners::nqs} nqs_runs]} {
        error "limits file $limits has $nqs_runs for the acnqsmod = 1 runs"
    }
    set card [punvar::ngspice::nqs_card $library [file join $runs characterise cards]]

    set jobs {}
    set runs_of [dict create]
    dict for {device -} $forms {
        dict for {section members} $groups {
            set name [dict get $short $device]_$section
            lappend jobs [dict create name $name folder [file join $runs characterise $name] \
                deck [deck $device $section $members $library]]
            dict set runs_of $name [list kit $device $section $members]
        }
        foreach corner $nqs_runs {
            set section [dict get $corner name]
            set name [dict get $short $device]_nqs_$section
            lappend jobs [dict create name $name folder [file join $runs characterise $name] \
                deck [deck $device $section [list $corner] $library $card]]
            dict set runs_of $name [list nqs $device $section [list $corner]]
        }
    }

    set start [clock milliseconds]
    set logs [punvar::ngspice::run_pool $jobs $workers]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set fits [dict create kit [empty_fits kit] nqs [empty_fits "acnqsmod = 1 copy"]]
    dict for {name run} $runs_of {
        lassign $run model device section members
        set resistors [expr {$model eq "kit" && $device eq "sky130_fd_pr__nfet_g5v0d10v5"}]
        dict set fits $model [parse $device $section $members [dict get $logs $name] [dict get $fits $model] $resistors]
    }
    write_all [dict get $fits kit] $out
    write_all [dict get $fits nqs] [file join $out nqs]
    set nqs_count [expr {[llength [dict keys $forms]] * [llength $nqs_runs]}]
    return [list [llength $jobs] [expr {[llength $jobs] - $nqs_count}] $nqs_count $workers $seconds]
}

# The direct check of a fit: count unit cells of every geometry of one
# device's forms, joined at rf and tune as in the block, with one bias
# resistor of the first block, simulated at the given Vctl points of one
# corner in a fresh run.
proc punvar::characterise::direct_deck {device corner library values {count 56}} {
    variable frequency
    variable bias
    set text "direct $count-cell run of $device at [dict get $corner name]\n"
    append text [join [punvar::ngspice::model_lines $library $corner] \n]\n
    append text ".temp [dict get $corner temp]\n"
    append text "VC ctl 0 dc 0\n"
    set prints {}
    set lets {}
    foreach cell [cells $device] {
        lassign $cell number form w l
        set finger [finger_parameters $w $l]
        append text "V$number rf$number 0 dc 0 ac 1\n"
        append text "XR$number ctl tune$number 0 [dict get $bias model] l=[dict get $bias l]\n"
        for {set j 1} {$j <= $count} {incr j} {
            set a rf$number
            set t tune$number
            switch -- $form {
                pair_n {
                    append text "XA${number}_$j $a $t $a 0 $device $finger\n"
                    append text "XB${number}_$j 0 $t 0 0 $device $finger\n"
                }
                single_n {
                    append text "XA${number}_$j $a $t $a 0 $device $finger\n"
                }
                pair_p {
                    append text "XA${number}_$j $t $a $t $t $device $finger\n"
                    append text "XB${number}_$j $t 0 $t $t $device $finger\n"
                }
                single_p {
                    append text "XA${number}_$j $t $a $t $t $device $finger\n"
                }
            }
            if {[string match single_* $form]} {
                set side [bypass_side $w $l]
                append text "XM${number}_$j 0 $t $punvar::characterise::bypass_model w=$side l=$side\n"
            }
        }
        lappend lets "let g$number = real(-i(v$number))" "let b$number = imag(-i(v$number))"
        lappend prints g$number b$number
    }
    append text ".control\n"
    append text "foreach vctl [join $values]\n"
    append text "alter vc dc = \$vctl\n"
    append text "ac lin 1 $frequency $frequency\n"
    append text "echo point \$vctl\n"
    append text [join $lets \n]\n
    append text [print_lines $prints]
    append text "destroy\n"
    append text "end\n"
    append text "echo $punvar::ngspice::done\n"
    append text ".endc\n.end\n"
    return $text
}

# The check of a single's two-port: count fingers of one geometry, each
# with its own MIM bypass of the given ratio to the oxide capacitance, and
# one bias resistor of the first block for all of them, at every point of
# the control grid of one corner. Prints g and b from rf at each point.
proc punvar::characterise::single_deck {form w l corner library count ratio} {
    variable frequency
    variable bias
    variable bypass_model
    variable points
    variable step
    switch -- $form {
        single_n {set device sky130_fd_pr__nfet_g5v0d10v5}
        single_p {set device sky130_fd_pr__pfet_g5v0d10v5}
        default {error "$form is not a single"}
    }
    set side [bypass_side $w $l $ratio]
    set finger [finger_parameters $w $l]
    set text "$count fingers of $form, W $w um, L $l um, bypass ratio $ratio, at [dict get $corner name]\n"
    append text [join [punvar::ngspice::model_lines $library $corner] \n]\n
    append text ".temp [dict get $corner temp]\n"
    append text "VC ctl 0 dc 0\n"
    append text "V1 rf 0 dc 0 ac 1\n"
    append text "XR ctl tune 0 [dict get $bias model] l=[dict get $bias l]\n"
    for {set j 1} {$j <= $count} {incr j} {
        if {$form eq "single_n"} {
            append text "XA$j rf tune rf 0 $device $finger\n"
        } else {
            append text "XA$j tune rf tune tune $device $finger\n"
        }
        append text "XM$j 0 tune $bypass_model w=$side l=$side\n"
    }
    append text ".control\n"
    append text "let i = 0\n"
    append text "while i < $points\n"
    append text "let v = i * $step\n"
    append text "alter vc dc = \$&v\n"
    append text "ac lin 1 $frequency $frequency\n"
    append text "echo point \$&v\n"
    append text "let g = real(-i(v1))\nlet b = imag(-i(v1))\nprint g b\n"
    append text "destroy\n"
    append text "let i = i + 1\n"
    append text "end\n"
    append text "echo $punvar::ngspice::done\n"
    append text ".endc\n.end\n"
    return [list $text $side]
}
