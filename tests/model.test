package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require punvar

set cases [file join $root tests cases model]
set committed [file join $root models phase_term.va]
set scratch [makeDirectory model_runs]
set pi [expr {acos(-1.0)}]
set omega [expr {2.0 * $pi * 2.44e9}]

# Gamma into 50 ohm of Rp across Rs + 1/(j omega C), with a load capacitance
# beside them, evaluated directly
proc direct_gamma {rp rs c load} {
    global omega
    set zr $rs
    set zi [expr {-1.0 / ($omega * $c)}]
    set d [expr {$zr * $zr + $zi * $zi}]
    set yr [expr {1.0 / $rp + $zr / $d}]
    set yi [expr {-$zi / $d + $omega * $load}]
    # Gamma = (1 - 50 Y) / (1 + 50 Y)
    set ar [expr {1.0 - 50.0 * $yr}]
    set ai [expr {-50.0 * $yi}]
    set br [expr {1.0 + 50.0 * $yr}]
    set bi [expr {50.0 * $yi}]
    set m [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $m}] [expr {($ai * $br - $ar * $bi) / $m}]]
}

proc loss_of {gamma} {
    lassign $gamma re im
    return [expr {-10.0 * log10($re * $re + $im * $im)}]
}

proc phase_of {gamma} {
    lassign $gamma re im
    return [expr {atan2($im, $re) * 180.0 / acos(-1.0)}]
}

# a control-grid table of one Gamma value, with one point replaced
proc flat_table {gamma {index -1} {other {}}} {
    set rows {}
    set i 0
    foreach vctl [punvar::characterise::grid] {
        lappend rows [list $vctl {*}[expr {$i == $index ? $other : $gamma}]]
        incr i
    }
    return $rows
}

# Gamma turned by deg and scaled by db of loss
proc moved {gamma deg db} {
    lassign $gamma re im
    set angle [expr {$deg * acos(-1.0) / 180.0}]
    set scale [expr {10.0 ** (-$db / 20.0)}]
    return [list [expr {$scale * ($re * cos($angle) - $im * sin($angle))}] \
        [expr {$scale * ($re * sin($angle) + $im * cos($angle))}]]
}

# a copy of the committed model with the given string replacements
proc model_copy {name replacements} {
    global scratch committed
    set text [punvar::ngspice::read_text $committed]
    foreach {from to} $replacements {
        if {[string first $from $text] < 0} {
            error "the model has no \"$from\""
        }
        set text [string map [list $from $to] $text]
    }
    set path [file join $scratch $name.va]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc osdi_of {va} {
    global scratch
    return [punvar::model::compile $va [file join $scratch [file rootname [file tail $va]].osdi]]
}

# the branch: a hand evaluation against the extraction

test model-branch-hand {Rs and C come back from a Gamma made with the load and Rp} -body {
    lassign [direct_gamma 500.0 4.0 1e-12 50e-15] re im
    lassign [punvar::model::branch $re $im 500.0 50e-15] rs c
    list [format %.6f $rs] [format %.6e $c]
} -result {4.000000 1.000000e-12}

test model-branch-load {the load taken out moves C by its own size, so a branch fitted without it reads 50 fF high} -body {
    lassign [direct_gamma 500.0 4.0 1e-12 0.0] re im
    lassign [punvar::model::branch $re $im 500.0 50e-15] rs c
    expr {abs($c - 1e-12) > 40e-15}
} -result 1

test model-bench-load {the load is the rf deck's detector budget} -body {
    punvar::model::bench_load [file join $root benches phase_term_rf.sp]
} -result 5e-14

test model-bench-no-load {a bench without the load is refused} -body {
    punvar::model::bench_load [file join $cases no_load.sp]
} -returnCodes error -match glob -result {bench * has no load CL from rf to 0 in fF}

test model-branch-inductive {an inductive branch is refused} -body {
    lassign [direct_gamma 500.0 4.0 1e-12 50e-15] re im
    punvar::model::branch $re [expr {-$im}] 500.0 50e-15
} -returnCodes error -match glob -result {*leaves no lossy capacitive branch*}

test model-terms-digits {the terms are rounded to four significant digits, Rs and C fitted with the rounded Rp} -body {
    lassign [direct_gamma 523.4 4.123456 1.234567e-12 50e-15] re im
    set terms [punvar::model::terms [dict create {kit tt} [flat_table [list $re $im]]] {tt 523.4049} 50e-15]
    set entry [dict get $terms {kit tt}]
    list [dict get $entry rp] [lrange [lindex [dict get $entry points] 0] 1 2]
} -result {523.4 {4.123 1.235e-12}}

test model-terms-no-rp {a corner without Rp is refused} -body {
    punvar::model::terms [dict create {kit ff_hot} [flat_table {-0.5 -0.5}]] {tt 500} 50e-15
} -returnCodes error -result {no Rp for the corner ff_hot}

# the model text and its reader

test model-text-read {the terms written and read back are the same} -body {
    set terms [punvar::model::read_terms $committed]
    set path [file join $scratch round_trip.va]
    set channel [open $path w]
    puts -nonewline $channel [punvar::model::text $terms "a test"]
    close $channel
    expr {[punvar::model::read_terms $path] eq $terms}
} -result 1

test model-corners {the committed model has a table at every locked corner and, with nqs = 1, at the NQS corners} -body {
    set keys [dict keys [punvar::model::read_terms $committed]]
    set expected {}
    foreach corner [punvar::corners::read [file join $root signoff phase_term.limits.toml]] {
        lappend expected [list kit [dict get $corner name]]
    }
    foreach name $punvar::corners::nqs {
        lappend expected [list nqs $name]
    }
    expr {[lsort $keys] eq [lsort $expected]}
} -result 1

test model-first-line {the model says that punvar model generated it} -body {
    string match "// generated by punvar model *" [lindex [split [punvar::ngspice::read_text $committed] \n] 0]
} -result 1

test model-read-garbled {a line in a table that is no generated form is refused} -body {
    punvar::model::read_terms [model_copy garbled {"            rp = " "            rp == "}]
} -returnCodes error -match glob -result {model * line *: "rp == *" is not a line of a table}

test model-read-missing {a missing model is refused} -body {
    punvar::model::read_terms [file join $cases absent.va]
} -returnCodes error -match glob -result {model * can't be read}

test model-read-no-table {a file without a table is refused} -body {
    punvar::model::read_terms [file join $cases no_table.va]
} -returnCodes error -match glob -result {model * holds no table}

test model-gamma-off-grid {a Gamma table off the control grid is refused} -body {
    punvar::characterise::read_gamma [file join $cases off_grid.txt]
} -returnCodes error -match glob -result {table * has vctl 0.06 where the grid has 0.05}

test model-gamma-short {a Gamma table with too few points is refused} -body {
    punvar::characterise::read_gamma [file join $cases short.txt]
} -returnCodes error -match glob -result {table * holds 3 points, not 67}

# the comparison: a case just past each goal, and the larger difference
# picked in both orders

set base [direct_gamma 541.0 4.8 1.7e-12 50e-15]
set goal $punvar::model::restored_goal

test model-compare-phase-past {a point turned 0.101 deg is a miss} -body {
    set misses [lindex [punvar::model::compare [dict create {kit tt} [flat_table $base 10 [moved $base 0.101 0]]] \
        [dict create {kit tt} [flat_table $base]] $goal] 1]
    lassign [lindex $misses 0] model name phase at
    list [llength $misses] $model $name [format %.4f $phase] $at
} -result {1 kit tt 0.1010 0.50}

test model-compare-phase-within {a point turned 0.099 deg passes} -body {
    llength [lindex [punvar::model::compare [dict create {kit tt} [flat_table $base 10 [moved $base -0.099 0]]] \
        [dict create {kit tt} [flat_table $base]] $goal] 1]
} -result 0

test model-compare-loss-past {a point 0.0101 dB lower is a miss} -body {
    llength [lindex [punvar::model::compare [dict create {kit tt} [flat_table $base 3 [moved $base 0 0.0101]]] \
        [dict create {kit tt} [flat_table $base]] $goal] 1]
} -result 1

test model-compare-loss-within {a point 0.0099 dB higher passes} -body {
    llength [lindex [punvar::model::compare [dict create {kit tt} [flat_table $base 3 [moved $base 0 -0.0099]]] \
        [dict create {kit tt} [flat_table $base]] $goal] 1]
} -result 0

test model-compare-largest-first {of two turned points the larger, the first, is taken} -body {
    set table [flat_table $base 2 [moved $base 0.05 0]]
    lset table 40 [list [lindex $table 40 0] {*}[moved $base 0.02 0]]
    lassign [lindex [punvar::model::compare [dict create {kit tt} $table] [dict create {kit tt} [flat_table $base]] $goal] 0 0] \
        - - phase at
    list [format %.3f $phase] $at
} -result {0.050 0.10}

test model-compare-largest-last {of two turned points the larger, the last, is taken} -body {
    set table [flat_table $base 2 [moved $base 0.02 0]]
    lset table 40 [list [lindex $table 40 0] {*}[moved $base 0.05 0]]
    lassign [lindex [punvar::model::compare [dict create {kit tt} $table] [dict create {kit tt} [flat_table $base]] $goal] 0 0] \
        - - phase at
    list [format %.3f $phase] $at
} -result {0.050 2.00}

test model-compare-missing-corner {a corner that the model did not run is refused} -body {
    punvar::model::compare [dict create {kit tt} [flat_table $base]] \
        [dict create {kit tt} [flat_table $base] {kit ff_hot} [flat_table $base]] $goal
} -returnCodes error -result {the model has no run at kit ff_hot}

# the model through openvaf and OSDI

set bench [file join $root benches phase_term_rf.sp]
set keys {{kit tt} {kit sf_hot} {nqs tt}}
set reference [punvar::model::osdi_runs [osdi_of $committed] $bench $keys [file join $scratch reference] 2]

test model-osdi-self {the committed model against its own runs has no miss} -body {
    lindex [punvar::model::compare $reference $reference $goal] 1
} -result {}

test model-osdi-ctl {the control pin draws no current} -body {
    set deck [punvar::model::deck $bench [osdi_of $committed] tt 0]
    set deck [string map {"ac lin 1 2.44e9 2.44e9" "echo point $&point\n  op\n  let ictl = i(vc)\n  print ictl\n  ac lin 1 2.44e9 2.44e9"} $deck]
    set logs [punvar::ngspice::run_pool [list [dict create name ctl folder [file join $scratch ctl] deck $deck]] 1]
    set largest 0.0
    foreach {point values} [punvar::ngspice::read_prints ctl [dict get $logs ctl]] {
        set largest [expr {max($largest, abs([dict get $values ictl]))}]
    }
    set largest
} -result 0.0

# One Rs value of tt moved so that the loss at its point moves by the given
# dB, on both intervals that hold it. Returns the model copy.
proc rs_moved {name index db} {
    global committed
    set entry [dict get [punvar::model::read_terms $committed] {kit tt}]
    set rp [dict get $entry rp]
    lassign [lindex [dict get $entry points] $index] vctl rs c
    set start [loss_of [direct_gamma $rp $rs $c 50e-15]]
    set low $rs
    set high [expr {$rs * 2.0}]
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {abs([loss_of [direct_gamma $rp $middle $c 50e-15]] - $start) < $db} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set moved [format %.6g $low]
    set text [punvar::ngspice::read_text $committed]
    set start [string first "if (corner == \"tt\" && nqs == 0)" $text]
    set before [string range $text 0 [expr {$start - 1}]]
    set table [string range $text $start end]
    set previous [expr {$index - 1}]
    set table [regsub "(\n\\s+$index: begin rs0 = )$rs;" $table "\\1$moved;"]
    set table [regsub "(\n\\s+$previous: begin rs0 = \[^;\]+; c0 = \[^;\]+; rs1 = )$rs;" $table "\\1$moved;"]
    return [model_copy $name [list $text "$before$table"]]
}

test model-osdi-rs-past {one Rs value of tt moved for 0.012 dB is a miss} -body {
    set copy [rs_moved rs_past 20 0.012]
    set runs [punvar::model::osdi_runs [osdi_of $copy] $bench {{kit tt}} [file join $scratch rs_past] 1]
    lassign [lindex [punvar::model::compare $runs [dict create {kit tt} [dict get $reference {kit tt}]] $goal] 1 0] \
        - - - - loss at
    list [format %.4f $loss] [format %.2f $at]
} -result {0.0120 1.00}

test model-osdi-rs-within {one Rs value of tt moved for 0.008 dB passes} -body {
    set copy [rs_moved rs_within 20 0.008]
    set runs [punvar::model::osdi_runs [osdi_of $copy] $bench {{kit tt}} [file join $scratch rs_within] 1]
    lassign [punvar::model::compare $runs [dict create {kit tt} [dict get $reference {kit tt}]] $goal] rows misses
    list [format %.4f [lindex $rows 0 4]] $misses
} -result {0.0080 {}}

test model-osdi-missing-corner {a model copy without the sf_hot table fails its run there} -body {
    set text [punvar::ngspice::read_text $committed]
    set start [string first "        if (corner == \"sf_hot\" && nqs == 0)" $text]
    set end [string first "            endcase\n        end\n" $text $start]
    set end [expr {$end + [string length "            endcase\n        end\n"]}]
    set copy [model_copy no_sf_hot [list [string range $text $start [expr {$end - 1}]] ""]]
    punvar::model::osdi_runs [osdi_of $copy] $bench {{kit sf_hot}} [file join $scratch no_sf_hot] 1
} -returnCodes error -match glob -result {ngspice run model_kit_sf_hot exited with status 1*}

test model-check-no-restored {the check without the restored runs' Gamma tables fails} -body {
    punvar::model::check $committed [file join $scratch check.osdi] [makeDirectory no_restored] \
        [file join $root signoff phase_term.limits.toml] [file join $scratch check_runs] 1
} -returnCodes error -match glob -result {table *kit_tt.txt does not exist}

test model-compile-garbled {a model that openvaf can't compile fails} -body {
    osdi_of [model_copy no_compile {"endmodule" "endmodul"}]
} -returnCodes error -match glob -result {openvaf failed on *}

# the second check: Eq. (4) and (5) on the model's own terms

proc equations {va} {
    global scratch
    lassign [punvar::model::check_equations $va [osdi_of $va] tt 1.65 [file join $scratch [file rootname [file tail $va]]]] \
        - - - - - phase loss
    return [list $phase $loss]
}

set equations_goal $punvar::model::equations_goal
set contribution "I(mid, gnd) <+ ddt(c * V(mid, gnd));"

test model-equations-committed {the committed model's OSDI run equals Eq. (4) and (5) on its own terms} -body {
    lassign [equations $committed] phase loss
    expr {$phase <= [dict get $equations_goal phase_deg] && $loss <= [dict get $equations_goal loss_db]}
} -result 1

test model-equations-sign {a copy whose branch reactance has its sign swapped fails} -body {
    lassign [equations [model_copy sign [list $contribution \
        "V(mid, gnd) <+ ddt(I(mid, gnd) / (4.0 * 3.14159265358979 * 3.14159265358979 * 2.44e9 * 2.44e9 * c));"]]] phase loss
    expr {$phase > [dict get $equations_goal phase_deg]}
} -result 1

test model-equations-omega {a copy that takes the capacitance at twice omega fails} -body {
    lassign [equations [model_copy omega [list $contribution "I(mid, gnd) <+ ddt(2.0 * c * V(mid, gnd));"]]] phase loss
    expr {$phase > [dict get $equations_goal phase_deg]}
} -result 1

# C scaled in the contribution only, by the factor that moves the phase at
# tt and 1.65 V by deg against the hand evaluation
proc c_factor {deg} {
    global committed
    set entry [dict get [punvar::model::read_terms $committed] {kit tt}]
    lassign [lindex [dict get $entry points] 33] - rs c
    set rp [dict get $entry rp]
    set start [phase_of [direct_gamma $rp $rs $c 0.0]]
    set low 1.0
    set high 1.01
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {abs([phase_of [direct_gamma $rp $rs [expr {$c * $middle}] 0.0]] - $start) < $deg} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [format %.9f $low]
}

test model-equations-phase-past {C moved in the contribution for 0.011 deg fails} -body {
    lassign [equations [model_copy c_past [list $contribution "I(mid, gnd) <+ ddt([c_factor 0.011] * c * V(mid, gnd));"]]] phase
    list [format %.4f $phase] [expr {$phase > [dict get $equations_goal phase_deg]}]
} -result {0.0110 1}

test model-equations-phase-within {C moved in the contribution for 0.009 deg passes} -body {
    lassign [equations [model_copy c_within [list $contribution "I(mid, gnd) <+ ddt([c_factor 0.009] * c * V(mid, gnd));"]]] phase
    list [format %.4f $phase] [expr {$phase > [dict get $equations_goal phase_deg]}]
} -result {0.0090 0}

cleanupTests
