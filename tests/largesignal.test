package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require punvar

source [file join $root tests command.tcl]

set cases [file join $root tests cases largesignal]
set limits [file join $root signoff phase_term.limits.toml]
set bench [file join $root benches phase_term_large.sp]
set runs [file join $root build tests largesignal]
set scratch [makeDirectory largesignal_scratch]
set frequency $punvar::characterise::frequency
set pi [expr {acos(-1.0)}]
set tt [lindex [punvar::corners::named [punvar::corners::read $limits] tt] 0]

# samples of a cos(omega t + phase) over periods, count a period, from start
proc sine {amplitude phase periods count {start 0.0}} {
    global frequency pi
    set times {}
    set values {}
    for {set k 0} {$k < $periods * $count} {incr k} {
        set time [expr {$start + $k / ($count * $frequency)}]
        lappend times $time
        lappend values [expr {$amplitude * cos(2.0 * $pi * $frequency * $time + $phase)}]
    }
    return [list $times $values]
}

proc close_to {value expected {within 1e-9}} {
    expr {abs($value - $expected) <= $within}
}

# Gamma turned by deg and scaled by db of loss
proc moved {gamma deg db} {
    global pi
    lassign $gamma re im
    set angle [expr {$deg * $pi / 180.0}]
    set scale [expr {10.0 ** (-$db / 20.0)}]
    return [list [expr {$scale * ($re * cos($angle) - $im * sin($angle))}] \
        [expr {$scale * ($re * sin($angle) + $im * cos($angle))}]]
}

# A waveform file as the bench writes it, 16 samples a period, in which
# each window of 8 periods reflects its own Gamma from a source of 0.2 V
proc wave_file {path gammas} {
    global frequency pi
    set channel [open $path w]
    puts $channel " time           rf             src"
    set k 0
    foreach gamma $gammas {
        lassign [punvar::complex::add {1.0 0.0} $gamma] re im
        for {set i 0} {$i < 8 * 16} {incr i} {
            set time [expr {$k / (16.0 * $frequency)}]
            set angle [expr {2.0 * $pi * $frequency * $time}]
            puts $channel [format " %.10e %.10e %.10e" $time [expr {0.1 * ($re * cos($angle) - $im * sin($angle))}] \
                [expr {0.2 * cos($angle)}]]
            incr k
        }
    }
    close $channel
    return $path
}

set gamma {-0.35 -0.62}

# the fundamental

test largesignal-fundamental-whole {a sine over whole periods gives its amplitude and phase} -body {
    lassign [sine 0.7 0.5 3 64] times values
    lassign [punvar::largesignal::fundamental $times $values $frequency] re im
    list [close_to $re [expr {0.7 * cos(0.5)}]] [close_to $im [expr {0.7 * sin(0.5)}]]
} -result {1 1}

test largesignal-fundamental-start {the phase is referred to time zero, not to the first sample} -body {
    lassign [sine 0.25 -1.2 8 64 [expr {5.0 / $frequency}]] times values
    lassign [punvar::largesignal::fundamental $times $values $frequency] re im
    list [close_to $re [expr {0.25 * cos(-1.2)}]] [close_to $im [expr {0.25 * sin(-1.2)}]]
} -result {1 1}

test largesignal-fundamental-harmonics {a DC offset and the second and third harmonics leave the fundamental alone} -body {
    lassign [sine 0.7 0.5 2 16] times values
    set values [lmap time $times value $values {
        expr {$value + 0.3 + 0.2 * cos(4.0 * $pi * $frequency * $time) + 0.1 * sin(6.0 * $pi * $frequency * $time)}
    }]
    lassign [punvar::largesignal::fundamental $times $values $frequency] re im
    list [close_to $re [expr {0.7 * cos(0.5)}]] [close_to $im [expr {0.7 * sin(0.5)}]]
} -result {1 1}

test largesignal-fundamental-part-period {a span that is not whole periods is refused} -body {
    lassign [sine 0.7 0.5 3 64] times values
    punvar::largesignal::fundamental [lrange $times 0 159] [lrange $values 0 159] $frequency
} -returnCodes error -result {the samples span 2.5000 periods, not a whole number}

test largesignal-fundamental-uneven {unevenly spaced samples are refused} -body {
    lassign [sine 0.7 0.5 2 64] times values
    lset times 10 [expr {[lindex $times 10] + 0.1 / (64 * $frequency)}]
    punvar::largesignal::fundamental $times $values $frequency
} -returnCodes error -match glob -result {sample 10 at * s is off the even step of * s}

test largesignal-fundamental-sparse {two samples a period are too few} -body {
    lassign [sine 0.7 0.5 4 2] times values
    punvar::largesignal::fundamental $times $values $frequency
} -returnCodes error -result {8 samples over 4 periods are too few for the fundamental}

test largesignal-windows {each window of a written waveform gives its own Gamma} -body {
    set other [moved $gamma 30.0 0.5]
    set parts [punvar::largesignal::windows [punvar::largesignal::read_wave \
        [wave_file [file join $scratch windows.txt] [list $gamma $other]]]]
    set result [llength $parts]
    foreach part $parts expected [list $gamma $other] {
        lassign [lindex $part 0] re im
        lappend result [expr {[close_to $re [lindex $expected 0] 1e-7] && [close_to $im [lindex $expected 1] 1e-7]}]
    }
    set result
} -result {2 1 1}

# the settling rule

test largesignal-settle-phase-within {two windows 0.0499 deg apart agree} -body {
    punvar::largesignal::agree $gamma [moved $gamma 0.0499 0.0]
} -result 1

test largesignal-settle-phase-past {two windows 0.0501 deg apart do not} -body {
    punvar::largesignal::agree $gamma [moved $gamma -0.0501 0.0]
} -result 0

test largesignal-settle-loss-within {two windows 0.0049 dB apart agree} -body {
    punvar::largesignal::agree $gamma [moved $gamma 0.0 0.0049]
} -result 1

test largesignal-settle-loss-past {two windows 0.0051 dB apart do not} -body {
    punvar::largesignal::agree $gamma [moved $gamma 0.0 -0.0051]
} -result 0

test largesignal-settle-across-half-turn {a phase just past 180 deg agrees with one just short of it} -body {
    punvar::largesignal::agree [moved {-1.0 0.0} -0.02 0.0] [moved {-1.0 0.0} 0.02 0.0]
} -result 1

test largesignal-settle-first-pair {the later window of the first pair that agrees is taken} -body {
    punvar::largesignal::settled [list [moved $gamma 1.0 0.0] [moved $gamma 0.9 0.0] [moved $gamma 0.8 0.0] \
        [moved $gamma 0.76 0.0] [moved $gamma 0.75 0.0]]
} -result 3

test largesignal-settle-never {windows that keep drifting never settle} -body {
    punvar::largesignal::settled [lmap k {0 1 2 3 4 5} {moved $gamma [expr {0.06 * $k}] 0.0}]
} -result -1

test largesignal-point-settled {a point whose second and third windows agree settles after 24 periods} -body {
    set entry [punvar::largesignal::point [wave_file [file join $scratch settled.txt] \
        [list [moved $gamma 2.0 0.2] [moved $gamma 0.0499 0.0] $gamma]]]
    list [dict get $entry settled] [dict get $entry periods] [close_to [lindex [dict get $entry gamma] 0] [lindex $gamma 0] 1e-7]
} -result {1 24 1}

test largesignal-point-open {a point whose windows drift by 0.0501 deg has not settled} -body {
    punvar::largesignal::point [wave_file [file join $scratch open.txt] \
        [list $gamma [moved $gamma 0.0501 0.0] [moved $gamma 0.1002 0.0]]]
} -result {settled 0 periods 24}

test largesignal-point-one-window {a waveform of one window can't be judged} -body {
    punvar::largesignal::point [wave_file [file join $scratch one.txt] [list $gamma]]
} -returnCodes error -match glob -result {waveform * holds 1 whole windows of 8 periods, at least 2 are needed}

# a point that has not settled at the limit fails its level

# A level's folder with a settled waveform at every control point of the
# bench, the ones named in drifts drifting by 0.1 deg a window and the ones
# named in absent left out
proc level_folder {name drifts {absent {}}} {
    global bench gamma
    set folder [makeDirectory $name]
    foreach word [punvar::largesignal::bench_words [punvar::ngspice::read_text $bench]] {
        if {$word in $absent} {
            continue
        }
        set step [expr {$word in $drifts ? 0.1 : 0.0}]
        wave_file [file join $folder wave_$word] [lmap k {0 1 2} {moved $gamma [expr {$step * $k}] 0.0}]
    }
    return $folder
}

proc fake_job {name folder} {
    global tt
    set punvar::largesignal::jobs($name) [dict create kind level corner $tt power 3 folder $folder]
}

test largesignal-limit-fails {a point still drifting at the limit fails} -setup {
    punvar::largesignal::prepare $bench "" "" $runs {}
    set kept $punvar::largesignal::limit_periods
    set punvar::largesignal::limit_periods 24
    fake_job limit [level_folder limit {0.3}]
} -body {
    punvar::largesignal::follow limit ""
} -cleanup {
    set punvar::largesignal::limit_periods $kept
} -returnCodes error -result {at tt and 3 dBm the points at 0.3 V did not settle within 24 periods}

test largesignal-left-early {a point that the run left before it settled fails} -setup {
    punvar::largesignal::prepare $bench "" "" $runs {}
    fake_job early [level_folder early {0.6}]
} -body {
    punvar::largesignal::follow early ""
} -returnCodes error -result {at tt and 3 dBm the run left points before they settled: 0.6 V after 24 periods}

test largesignal-level-next {a whole level without phase range moves the bisection down} -setup {
    punvar::largesignal::prepare $bench [punvar::ngspice::kit_library] [file join $cases block.spice] $runs \
        [punvar::largesignal::limits [punvar::corners::specs $limits]]
    set punvar::largesignal::states(tt) {low -5 high 11}
    fake_job next [level_folder next {}]
} -body {
    set job [lindex [punvar::largesignal::follow next ""] 0]
    list [dict get $job name] $punvar::largesignal::states(tt)
} -result {large_level_tt_m1 {low -5 high 3}}

test largesignal-missing-wave {a run that wrote no waveform for a point fails} -setup {
    punvar::largesignal::prepare $bench "" "" $runs {}
    fake_job missing [level_folder missing {} {0.6}]
} -body {
    punvar::largesignal::follow missing ""
} -returnCodes error -match glob -result {waveform */wave_0.6 does not exist}

# garbled output

test largesignal-wave-garbled {a value that is not a number fails} -body {
    punvar::largesignal::read_wave [file join $cases garbled_wave.txt]
} -returnCodes error -match glob -result {*garbled_wave.txt line 3: src is nan, not a finite number}

test largesignal-wave-short-row {a row without three values fails} -body {
    punvar::largesignal::read_wave [file join $cases short_row.txt]
} -returnCodes error -match glob -result {*short_row.txt line 3: expected 3 numbers (time, rf, src), found 2}

test largesignal-wave-header {a waveform with other columns fails} -body {
    punvar::largesignal::read_wave [file join $cases wrong_header.txt]
} -returnCodes error -match glob -result {*wrong_header.txt line 1: header must be "time rf src", found "time           rf"}

test largesignal-wave-empty {a waveform with a header only fails} -body {
    set path [file join $scratch empty.txt]
    set channel [open $path w]
    puts $channel " time           rf             src"
    close $channel
    punvar::largesignal::read_wave $path
} -returnCodes error -match glob -result {waveform * has no samples}

test largesignal-wave-step {a step that gives no whole number of samples a period fails} -body {
    lassign [sine 0.1 0.0 16 16] times values
    set times [lmap time $times {expr {$time * 1.01}}]
    punvar::largesignal::windows [list $times $values $values]
} -returnCodes error -match glob -result {a step of * s gives 15.8416 samples a period, not a whole number}

# the benches

test largesignal-bench-words {the bench loops over the 12 points of 0.3 V} -body {
    punvar::largesignal::bench_words [punvar::ngspice::read_text $bench]
} -result {0 0.3 0.6 0.9 1.2 1.5 1.8 2.1 2.4 2.7 3.0 3.3}

test largesignal-bench-two-loops {a bench with two control loops is refused} -body {
    punvar::largesignal::bench_words [punvar::ngspice::read_text [file join $cases two_loops.sp]]
} -returnCodes error -result {the large-signal bench has 2 "foreach point" lines, not one}

test largesignal-bench-grid {a bench on another grid is refused} -body {
    punvar::largesignal::bench_words [punvar::ngspice::read_text [file join $cases fine_grid.sp]]
} -returnCodes error -result {the large-signal bench's control point "0.25" is not 0.3 V of the grid}

test largesignal-bench-deck {the deck sets the power, the limit and the stop's bounds after the title} -body {
    set deck [punvar::largesignal::deck $bench [punvar::ngspice::kit_library] $tt [file join $cases block.spice] -7]
    set lines [split $deck \n]
    list [lindex $lines 0] [lsearch -inline $lines ".param power_dbm = *"] [lsearch -all -inline $lines ".csparam *"] \
        [lsearch -inline $lines "foreach point *"]
} -result {{phase_term reflection coefficient at 2.44 GHz under drive over the control range} {.param power_dbm = -7} {{.csparam periods = 400} {.csparam turn_deg = 0.04995} {.csparam loss_db = 0.004995}} {foreach point 0 0.3 0.6 0.9 1.2 1.5 1.8 2.1 2.4 2.7 3.0 3.3}}

test largesignal-coarse {the rf bench on the study's 12 points} -body {
    set text [punvar::largesignal::coarse_bench [punvar::ngspice::read_text [file join $root benches phase_term_rf.sp]]]
    list [regexp -all -line -inline {^let vctl = .*$} $text] [regexp -all {vector\(67\)} $text] \
        [regexp -all {vector\(12\)} $text] [regexp -all -inline {while i < \d+} $text]
} -result {{{let vctl = vector(12) * 0.3}} 0 3 {{while i < 12}}}

test largesignal-coarse-no-grid {an rf bench without its control vector is refused} -body {
    punvar::largesignal::coarse_bench [punvar::ngspice::read_text [file join $cases no_grid.sp]]
} -returnCodes error -result {the rf bench names its 67 points of 0.05 V in 0 vctl lines and 1 loops, not in one each}

# the bisection

test largesignal-bisect-step {a power on a 1 dB step is found in five runs} -body {
    punvar::largesignal::bisect {apply {power {expr {$power <= -7}}}}
} -result {-7 {-5 -13 -9 -7 -6}}

test largesignal-bisect-figure {a phase range falling with power is held to its row} -body {
    set rows [punvar::largesignal::limits [punvar::corners::specs $limits]]
    lindex [punvar::largesignal::bisect [list apply {{rows power} {
        set figures [dict create phase_range_deg [expr {47.0 - 0.35 * ($power + 20)}] \
            loss_variation_db 0.1 loss_mean_db 1.6]
        expr {[llength [punvar::largesignal::misses $figures $rows]] == 0}
    }} $rows]] 0
} -result -15

test largesignal-bisect-top {a corner that holds at +10 dBm reports +10 dBm} -body {
    punvar::largesignal::bisect {apply {power {expr {1}}}}
} -result {10 {-5 3 7 9 10}}

test largesignal-bisect-top-edge {a corner that holds to +9 dBm reports +9 dBm} -body {
    punvar::largesignal::bisect {apply {power {expr {$power <= 9}}}}
} -result {9 {-5 3 7 9 10}}

test largesignal-bisect-bottom {a corner that fails at -20 dBm reports none} -body {
    punvar::largesignal::bisect {apply {power {expr {0}}}}
} -result {-21 {-5 -13 -17 -19 -20}}

test largesignal-bisect-bottom-edge {a corner that holds at -20 dBm only reports -20 dBm} -body {
    punvar::largesignal::bisect {apply {power {expr {$power <= -20}}}}
} -result {-20 {-5 -13 -17 -19 -20}}

test largesignal-misses {each binding row is read from the limits} -body {
    set rows [punvar::largesignal::limits [punvar::corners::specs $limits]]
    list $rows [punvar::largesignal::misses {phase_range_deg 44.99 loss_variation_db 1.01 loss_mean_db 3.0} $rows]
} -result {{phase_range_deg {min 45} loss_variation_db {max 1.0} loss_mean_db {max 3.0}} {phase_range_deg loss_variation_db}}

# the comparison with the rf deck

test largesignal-check-within {figures within 0.3 deg and 0.02 dB agree} -body {
    lsearch -all -inline -index 5 [punvar::largesignal::check_rows \
        {phase_range_deg 47.29 loss_variation_db 0.061 loss_mean_db 1.569} \
        {phase_range_deg 47.0 loss_variation_db 0.042 loss_mean_db 1.550}] 0
} -result {}

test largesignal-check-past {a phase range 0.31 deg off fails} -body {
    lmap row [punvar::largesignal::check_rows {phase_range_deg 47.31 loss_variation_db 0.042 loss_mean_db 1.55} \
        {phase_range_deg 47.0 loss_variation_db 0.042 loss_mean_db 1.55}] {lindex $row 5}
} -result {0 1 1}

# the calibration, run in ngspice

test largesignal-calibration {the bench's source puts 0.1 V on 50 ohm at -10 dBm} -body {
    lassign [punvar::largesignal::calibrate $bench [punvar::ngspice::kit_library] $tt $runs 2] deviation holds
    list $holds [expr {abs($deviation) < 0.02}]
} -result {1 1}

test largesignal-calibration-half {a source of half the amplitude fails the calibration} -body {
    set text [punvar::ngspice::read_text $bench]
    if {[regsub -all {\{2 \* sqrt\(} $text "\{sqrt(" text] != 1} {
        error "the bench has no single source amplitude to halve"
    }
    set copy [file join $scratch half_source.sp]
    set channel [open $copy w]
    puts -nonewline $channel $text
    close $channel
    lassign [punvar::largesignal::calibrate $copy [punvar::ngspice::kit_library] $tt $runs 2] deviation holds
    list $holds [format %.1f $deviation]
} -result {0 -6.0}

test largesignal-calibration-error {fundamentals of 0.1 V and 0.05 V by hand are 0 and 6.02 dB off} -body {
    list [expr {abs([punvar::largesignal::calibration_error [dict create 0 {rf {0.06 0.08}} 0.3 {rf {0.0 -0.1}}]]) < 1e-12}] \
        [format %.2f [punvar::largesignal::calibration_error [dict create 0 {rf {0.06 0.08}} 0.3 {rf {0.03 -0.04}}]]]
} -result {1 -6.02}

# the pool's runs that follow others

test largesignal-pool-follow {a run started by another runs after it} -body {
    set deck "a pool test\nR1 a 0 1\nV1 a 0 dc 1\n.control\nop\necho $punvar::ngspice::done\n.endc\n.end\n"
    set first [dict create name first folder [file join $runs pool first] deck $deck]
    set second [dict create name second folder [file join $runs pool second] deck $deck]
    set logs [punvar::ngspice::run_pool [list $first] 2 [list apply {{second name log} {
        expr {$name eq "first" ? [list $second] : {}}
    }} $second]]
    lsort [dict keys $logs]
} -result {first second}

test largesignal-pool-follow-first {a run started by another goes before the queued ones} -body {
    set deck "a pool test\nR1 a 0 1\nV1 a 0 dc 1\n.control\nop\necho $punvar::ngspice::done\n.endc\n.end\n"
    set jobs [lmap name {first other} {dict create name $name folder [file join $runs pool $name] deck $deck}]
    set second [dict create name second folder [file join $runs pool second] deck $deck]
    dict keys [punvar::ngspice::run_pool $jobs 1 [list apply {{second name log} {
        expr {$name eq "first" ? [list $second] : {}}
    }} $second]]
} -result {first second other}

test largesignal-pool-follow-error {an error after a run fails the pool} -body {
    set deck "a pool test\nR1 a 0 1\nV1 a 0 dc 1\n.control\nop\necho $punvar::ngspice::done\n.endc\n.end\n"
    punvar::ngspice::run_pool [list [dict create name first folder [file join $runs pool first] deck $deck]] 1 \
        [list apply {{name log} {error "nothing follows $name"}}]
} -returnCodes error -result {after ngspice run first: nothing follows first}

# corners and the command

test largesignal-corners {a locked corner, a crossing and every locked corner} -body {
    set locked [punvar::corners::read $limits]
    list [lmap corner [punvar::largesignal::corners_of {tt sf_low_hot} $locked "" $limits] {dict get $corner name}] \
        [llength [punvar::largesignal::corners_of {locked tt} $locked "" $limits]]
} -result {{tt sf_low_hot} 13}

test largesignal-corners-unknown {a corner that is neither locked nor a crossing fails} -body {
    punvar::largesignal::corners_of {tt nokit} [punvar::corners::read $limits] "" $limits
} -returnCodes error -result {no corner named nokit}

test largesignal-worst-without-tables {the worst crossing without the crossing grid's Gamma tables fails} -body {
    punvar::largesignal::corners_of {worst} [punvar::corners::read $limits] [file join $scratch gamma] $limits
} -returnCodes error -match glob -result {table */gamma/crossing_tt_typ_cold.txt does not exist}

test largesignal-command-kit {a kit that is not installed fails} -body {
    lassign [punvar_command largesignal --restored [file join $cases block.spice] --corners tt --kit nokit \
        --out [file join $scratch out] --runs [file join $scratch runs]] status stdout stderr
    list $status [string match "punvar largesignal: kit nokit is not installed*" $stderr]
} -result {1 1}

test largesignal-command-restored {a restored netlist that is not there fails} -body {
    lassign [punvar_command largesignal --restored [file join $cases absent.spice] --corners tt \
        --out [file join $scratch out] --runs [file join $scratch runs]] status stdout stderr
    list $status [string match "punvar largesignal: *absent.spice can't be read" $stderr]
} -result {1 1}

test largesignal-command-option {an unknown option fails with the usage} -body {
    lassign [punvar_command largesignal --power 3] status stdout stderr
    list $status [string match "*unknown option --power*usage: punvar largesignal*" $stderr]
} -result {1 1}

cleanupTests
