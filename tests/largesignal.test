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

# A probe's waveform as the bench writes it, 16 samples a period over
# lead + 2 probe_window periods, whose second window reflects level
# and whose first reflects level less drift
proc probe_file {path level drift} {
    set before [punvar::complex::sub $level $drift]
    set gammas {}
    set periods [expr {$punvar::largesignal::lead + 2 * $punvar::largesignal::probe_window}]
    for {set k 0} {$k < $periods} {incr k} {
        lappend gammas [expr {$k < $punvar::largesignal::lead + $punvar::largesignal::probe_window ? $before : $level}]
    }
    return [period_file $path $gammas]
}

# A waveform file of one Gamma a period
proc period_file {path gammas} {
    global frequency pi
    set channel [open $path w]
    puts $channel " time           rf             src"
    set k 0
    foreach gamma $gammas {
        lassign [punvar::complex::add {1.0 0.0} $gamma] re im
        for {set i 0} {$i < 16} {incr i} {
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

# The waveform of a point with its two probes beside it, named as the
# bench names them; by default the probes drift alike, so the bounds keep
# their width
proc point_files {folder word gammas {first {}} {second {}}} {
    global gamma
    if {$first eq ""} {
        set first [list $gamma {0.0 0.0}]
    }
    if {$second eq ""} {
        set second $first
    }
    probe_file [file join $folder probe_$word] {*}$first
    probe_file [file join $folder shifted_$word] {*}$second
    return [wave_file [file join $folder wave_$word] $gammas]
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

test largesignal-point-settled {a point whose second and third windows agree settles after the lead and 24 periods} -body {
    set entry [punvar::largesignal::point [point_files $scratch settled \
        [list [moved $gamma 2.0 0.2] [moved $gamma 0.0499 0.0] $gamma]]]
    list [dict get $entry settled] [dict get $entry periods] [close_to [lindex [dict get $entry gamma] 0] [lindex $gamma 0] 1e-7]
} -result {1 26 1}

test largesignal-point-open {a point whose windows drift by 0.0501 deg has not settled} -body {
    punvar::largesignal::point [point_files $scratch open \
        [list $gamma [moved $gamma 0.0501 0.0] [moved $gamma 0.1002 0.0]]]
} -result {settled 0 periods 26 spread 1.0}

test largesignal-point-one-window {a waveform of one window can't be judged} -body {
    punvar::largesignal::point [point_files $scratch one [list $gamma]]
} -returnCodes error -match glob -result {waveform * holds 1 whole windows of 8 periods, at least 2 are needed}

# the probes and the spread of the bounds

# Two probes whose levels differ by 0.01 and whose drifts differ by 1e-4:
# q / (1 - q) = 100, so q = 100 / 101 of the slow mode is left after a
# probe window of 2 periods, (100 / 101)^4 = 0.960980 after a window of 8,
# and the spread is 0.960980 / 0.039020 = 24.628.
set slow_first [list $gamma {0.0 -2e-4}]
set slow_second [list [punvar::complex::add $gamma {0.01 0.0}] {1e-4 -2e-4}]

test largesignal-probe-read {a probe gives its second window's Gamma and the change from its first} -body {
    lassign [punvar::largesignal::probe [probe_file [file join $scratch probe_read] $gamma {1e-4 -2e-4}]] level drift
    list [close_to [lindex $level 0] -0.35 1e-9] [close_to [lindex $level 1] -0.62 1e-9] \
        [close_to [lindex $drift 0] 1e-4 1e-9] [close_to [lindex $drift 1] -2e-4 1e-9]
} -result {1 1 1 1}

test largesignal-spread-hand {probes 0.01 apart whose drifts differ by 1e-4 give 24.63 by hand} -body {
    format %.2f [punvar::largesignal::spread $slow_first $slow_second]
} -result 24.63

test largesignal-spread-order {the spread does not depend on which probe is first} -body {
    format %.2f [punvar::largesignal::spread $slow_second $slow_first]
} -result 24.63

test largesignal-spread-alike {probes that drift alike leave the bounds as they are} -body {
    punvar::largesignal::spread [list $gamma {1e-4 0.0}] [list [punvar::complex::add $gamma {0.01 0.0}] {1e-4 0.0}]
} -result 1.0

test largesignal-spread-fast {a slow mode that is gone within a window leaves the bounds as they are} -body {
    punvar::largesignal::spread [list $gamma {0.0 0.0}] [list [punvar::complex::add $gamma {0.01 0.0}] {0.02 0.0}]
} -result 1.0

test largesignal-settle-spread-within {windows 0.0499 / 10 deg apart agree under a spread of 10} -body {
    punvar::largesignal::agree $gamma [moved $gamma 0.00499 0.0] 10.0
} -result 1

test largesignal-settle-spread-past {windows 0.0501 / 10 deg apart do not under a spread of 10} -body {
    punvar::largesignal::agree $gamma [moved $gamma 0.00501 0.0] 10.0
} -result 0

test largesignal-settle-spread-loss {windows 0.0051 / 10 dB apart do not under a spread of 10} -body {
    punvar::largesignal::agree $gamma [moved $gamma 0.0 0.00051] 10.0
} -result 0

test largesignal-point-spread-open {windows 0.00204 deg apart have not settled under the spread of 24.63} -body {
    dict get [punvar::largesignal::point [point_files $scratch spread_open \
        [lmap k {0 1 2} {moved $gamma [expr {0.00204 * $k}] 0.0}] $slow_first $slow_second]] settled
} -result 0

test largesignal-point-spread-settled {windows 0.00202 deg apart have settled under the spread of 24.63} -body {
    set entry [punvar::largesignal::point [point_files $scratch spread_settled \
        [lmap k {0 1 2} {moved $gamma [expr {0.00202 * $k}] 0.0}] $slow_first $slow_second]]
    list [dict get $entry settled] [dict get $entry periods] [format %.2f [dict get $entry spread]]
} -result {1 18 24.63}

test largesignal-point-no-probe {a point without its probes fails} -body {
    set folder [makeDirectory largesignal_no_probe]
    punvar::largesignal::point [wave_file [file join $folder wave_0.3] [list $gamma $gamma]]
} -returnCodes error -match glob -result {waveform */probe_0.3 does not exist}

test largesignal-probe-short {a probe shorter than its two windows fails} -body {
    punvar::largesignal::probe [period_file [file join $scratch probe_short] [lrepeat 5 $gamma]]
} -returnCodes error -match glob -result {probe */probe_short holds 2 whole windows of 2 periods, fewer than the lead and two windows}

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
        point_files $folder $word [lmap k {0 1 2} {moved $gamma [expr {$step * $k}] 0.0}]
    }
    return $folder
}

proc fake_job {name folder {kind level}} {
    global tt
    set punvar::largesignal::jobs($name) [dict create kind $kind corner $tt power 3 folder $folder]
}

test largesignal-reach {the bench stops an unsettled point at the last whole window within the limit} -body {
    set kept $punvar::largesignal::limit_periods
    set result {}
    foreach limit {400 401 402} {
        set punvar::largesignal::limit_periods $limit
        lappend result [punvar::largesignal::reach]
    }
    set punvar::largesignal::limit_periods $kept
    set result
} -result {394 394 402}

test largesignal-limit-misses {a level with a point still drifting at the limit does not hold} -setup {
    punvar::largesignal::prepare $bench [punvar::ngspice::kit_library] [file join $cases block.spice] $runs \
        [punvar::largesignal::limits [punvar::corners::specs $limits]]
    set kept $punvar::largesignal::limit_periods
    set punvar::largesignal::limit_periods 26
    set punvar::largesignal::states(tt) {low -5 high 11}
    fake_job limit [level_folder limit {0.3}]
} -body {
    set job [lindex [punvar::largesignal::follow limit ""] 0]
    list [dict get $job name] $punvar::largesignal::states(tt) $punvar::largesignal::unsettled([list level tt 3])
} -cleanup {
    set punvar::largesignal::limit_periods $kept
} -result {large_level_tt_m1 {low -5 high 3} 0.3}

test largesignal-limit-fails-check {a point of the -40 dBm check still drifting at the limit fails} -setup {
    punvar::largesignal::prepare $bench "" "" $runs {}
    set kept $punvar::largesignal::limit_periods
    set punvar::largesignal::limit_periods 26
    fake_job limit_check [level_folder limit_check {0.3}] check
} -body {
    punvar::largesignal::follow limit_check ""
} -cleanup {
    set punvar::largesignal::limit_periods $kept
} -returnCodes error -result {at tt and 3 dBm the points at 0.3 V did not settle within 26 periods}

test largesignal-left-early {a point that the run left before it settled fails} -setup {
    punvar::largesignal::prepare $bench "" "" $runs {}
    fake_job early [level_folder early {0.6}]
} -body {
    punvar::largesignal::follow early ""
} -returnCodes error -result {at tt and 3 dBm the run left points before they settled: 0.6 V after 26 periods}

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

test largesignal-bench-deck {the deck sets the power, the limit, the stop's bounds and the probes after the title} -body {
    set deck [punvar::largesignal::deck $bench [punvar::ngspice::kit_library] $tt [file join $cases block.spice] -7]
    set lines [split $deck \n]
    list [lindex $lines 0] [lsearch -inline $lines ".param power_dbm = *"] [lsearch -all -inline $lines ".csparam *"] \
        [lsearch -inline $lines "foreach point *"]
} -result {{phase_term reflection coefficient at 2.44 GHz under drive over the control range} {.param power_dbm = -7} {{.csparam periods = 400} {.csparam turn_deg = 0.04995} {.csparam loss_db = 0.004995} {.csparam lead = 2} {.csparam probe_window = 2} {.csparam probe_shift = -0.01} {.csparam probe_floor = 1e-10}} {foreach point 0 0.3 0.6 0.9 1.2 1.5 1.8 2.1 2.4 2.7 3.0 3.3}}

test largesignal-hold-deck {a hold run's deck never agrees, moves no start and runs to its limit} -body {
    set deck [punvar::largesignal::deck $bench [punvar::ngspice::kit_library] $tt [file join $cases block.spice] -7 \
        {limit_periods 1200 agree_deg 0.0 agree_db 0.0 probe_floor 1e300}]
    lsearch -all -inline [split $deck \n] ".csparam *"
} -result {{.csparam periods = 1200} {.csparam turn_deg = 0.0} {.csparam loss_db = 0.0} {.csparam lead = 2} {.csparam probe_window = 2} {.csparam probe_shift = -0.01} {.csparam probe_floor = 1e300}}

test largesignal-hold-deck-setting {a setting a hold run may not replace is refused} -body {
    punvar::largesignal::deck $bench [punvar::ngspice::kit_library] $tt [file join $cases block.spice] -7 {lead 0}
} -returnCodes error -result {the deck's setting lead can't be replaced}

test largesignal-hold-periods {a hold run shorter than four windows is refused} -body {
    punvar::largesignal::hold [dict create root $root netlist [file join $cases block.spice] limits_path $limits \
        corner_name sf_hot power -7 periods 31 runs [file join $scratch hold] kit "" workers 1]
} -returnCodes error -result {a hold run needs a whole number of at least 32 periods, not 31}

test largesignal-hold-netlist {a hold run without its netlist fails} -body {
    punvar::largesignal::hold [dict create root $root netlist [file join $cases absent.spice] limits_path $limits \
        corner_name sf_hot power -7 periods 1200 runs [file join $scratch hold] kit "" workers 1]
} -returnCodes error -match glob -result {*absent.spice can't be read}

test largesignal-hold-power {a power that is not whole dBm fails with the command} -body {
    lassign [punvar_command largesignal-hold --restored [file join $cases block.spice] --power -7.5 \
        --runs [file join $scratch runs]] status stdout stderr
    list $status [string match "*the power must be whole dBm, not -7.5*" $stderr]
} -result {1 1}

test largesignal-held-worst {the largest differences over a hold run's points, in either order} -body {
    set one [list 0 $gamma [moved $gamma -0.03 0.0] 18]
    set two [list 0.3 $gamma [moved $gamma 0.01 0.0004] 18]
    set result {}
    foreach pairs [list [list $one $two] [list $two $one]] {
        lassign [punvar::largesignal::held_differences $pairs] rows deg db
        lappend result [format %.4f $deg] [format %.4f $db] [lindex $rows 1 3]
    }
    set result
} -result {0.0300 0.0004 +0.030 0.0300 0.0004 -0.010}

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

# A level's table on the study's grid whose phase falls evenly by cut_deg
# up to 3.0 V and by last_deg more at 3.3 V, at 1.41 dB of loss
proc level_table {cut_deg last_deg} {
    global pi
    set rows {}
    foreach vctl [punvar::largesignal::grid] {
        set deg [expr {$vctl <= 3.0 + 1e-9 ? -$cut_deg * $vctl / 3.0 : -$cut_deg - $last_deg}]
        lappend rows [list $vctl [expr {0.85 * cos($deg * $pi / 180.0)}] [expr {0.85 * sin($deg * $pi / 180.0)}]]
    }
    return $rows
}

test largesignal-level-cut-misses {a range of 45.03 deg that is 44.98 deg with the control cut to 3.0 V misses there} -body {
    punvar::largesignal::level_misses [level_table 44.98 0.05] \
        [punvar::largesignal::limits [punvar::corners::specs $limits]]
} -result {{phase_range_deg to 3.0 V}}

test largesignal-level-cut-holds {a range of 45.03 deg that is 45.01 deg with the control cut holds} -body {
    punvar::largesignal::level_misses [level_table 45.01 0.02] \
        [punvar::largesignal::limits [punvar::corners::specs $limits]]
} -result {}

test largesignal-level-whole-misses {a range of 44.99 deg is missed once, over the whole range} -body {
    punvar::largesignal::level_misses [level_table 44.97 0.02] \
        [punvar::largesignal::limits [punvar::corners::specs $limits]]
} -result phase_range_deg

test largesignal-level-short {a level's table that does not reach past 3.0 V fails} -body {
    punvar::largesignal::level_misses [lrange [level_table 46.0 0.0] 0 10] \
        [punvar::largesignal::limits [punvar::corners::specs $limits]]
} -returnCodes error -result {a level's table of 11 points does not reach past the cut to 3.0 V}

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

# the fresh study against the committed one

set committed [file join $cases committed.tcl]
set fresh_largest {tt {dbm 3 bound found} sf_hot {dbm -8 bound found}}
set fresh_figures {tt {3 {phase_range_deg 45.90 loss_variation_db 0.640 loss_mean_db 1.740}} sf_hot {-8 {phase_range_deg 45.30 loss_variation_db 0.120 loss_mean_db 1.570}}}

# a copy of value with the entry at path set to entry
proc changed {value args} {
    dict set value {*}$args
    return $value
}

proc committed_verdicts {largest figures} {
    global committed
    lmap row [punvar::largesignal::against_committed $largest $figures $committed] {lindex $row 7}
}

test largesignal-committed-same {the same powers and figures hold} -body {
    committed_verdicts $fresh_largest $fresh_figures
} -result {1 1 1 1 1 1 1 1}

test largesignal-committed-power {a power 1 dB apart fails, in either sense} -body {
    list [committed_verdicts [changed $fresh_largest tt dbm 4] $fresh_figures] \
        [committed_verdicts [changed $fresh_largest sf_hot dbm -9] $fresh_figures]
} -result {{0 1 1 1 1} {1 1 1 1 0}}

test largesignal-committed-bound {a corner that now holds to the top of the span fails} -body {
    committed_verdicts [changed $fresh_largest sf_hot {dbm -8 bound {at least}}] $fresh_figures
} -result {1 1 1 1 0}

test largesignal-committed-within {a phase range 0.049 deg and a mean loss 0.0049 dB off hold} -body {
    set figures [changed $fresh_figures tt 3 phase_range_deg 45.949]
    dict set figures sf_hot -8 loss_mean_db 1.5651
    committed_verdicts $fresh_largest $figures
} -result {1 1 1 1 1 1 1 1}

test largesignal-committed-past {a phase range 0.051 deg low and a loss variation 0.0051 dB high fail} -body {
    set figures [changed $fresh_figures tt 3 phase_range_deg 45.849]
    dict set figures sf_hot -8 loss_variation_db 0.1251
    committed_verdicts $fresh_largest $figures
} -result {1 0 1 1 1 1 0 1}

test largesignal-committed-corner {a corner the committed study lacks fails} -body {
    punvar::largesignal::against_committed [changed $fresh_largest ff_hot {dbm 0 bound found}] $fresh_figures $committed
} -returnCodes error -match glob -result {the committed large-signal study *committed.tcl has no corner ff_hot}

test largesignal-committed-garbled {a committed study that is not Tcl fails} -body {
    set path [file join $scratch garbled_committed.tcl]
    set channel [open $path w]
    puts $channel "set largest \{tt \{dbm 3"
    close $channel
    punvar::largesignal::against_committed $fresh_largest $fresh_figures $path
} -returnCodes error -match glob -result {the committed large-signal study * can't be read as Tcl*}

test largesignal-committed-missing {a committed study that is not there fails} -body {
    punvar::largesignal::against_committed $fresh_largest $fresh_figures [file join $scratch absent.tcl]
} -returnCodes error -match glob -result {the committed large-signal study * can't be read}

# the form comparison's column

test largesignal-forms-row {the least power with every corner that sets it, in either order} -body {
    set one {tt {dbm 3 bound found missed phase_range_deg} sf_hot {dbm -8 bound found missed phase_range_deg} ss_cold {dbm -8 bound found missed loss_mean_db} ff_hot {dbm -6 bound found}}
    set other [dict create]
    foreach name [lreverse [dict keys $one]] {
        dict set other $name [dict get $one $name]
    }
    list [punvar::largesignal::forms_row pair_n $one] [punvar::largesignal::forms_row pair_n $other]
} -result {{pair_n -8 {sf_hot, ss_cold} phase_range_deg +3} {pair_n -8 {sf_hot, ss_cold} phase_range_deg +3}}

test largesignal-forms-row-below {a corner below the span sets the row} -body {
    punvar::largesignal::forms_row pair_p {tt {dbm -5 bound found missed phase_range_deg} ff_hot {dbm -20 bound below missed phase_range_deg}}
} -result {pair_p {below -20} ff_hot phase_range_deg -5}

test largesignal-forms-row-top {a form that holds at +10 dBm everywhere shows the bound} -body {
    punvar::largesignal::forms_row single_p {tt {dbm 10 bound {at least}} ff_hot {dbm 10 bound {at least}}}
} -result {single_p {at least +10} {ff_hot, tt} - {at least +10}}

test largesignal-forms-row-missing {a corner without its power fails} -body {
    punvar::largesignal::forms_row pair_n {tt {bound found}}
} -returnCodes error -result {the study of pair_n has no dbm at tt}

test largesignal-forms-table {a study that ended gives its row and one that failed says so} -body {
    set out [makeDirectory largesignal_forms_table]
    foreach form {pair_n pair_p single_n} {
        file mkdir [file join $out $form]
        set channel [open [file join $out $form largest.tcl] w]
        puts $channel {set largest {tt {dbm 3 bound found missed phase_range_deg} sf_hot {dbm -5 bound found missed phase_range_deg}}}
        close $channel
    }
    file mkdir [file join $out single_p]
    set channel [open [file join $out single_p failed.txt] w]
    puts $channel "at tt and -40 dBm the points at 0.9 V did not settle within 394 periods"
    close $channel
    set lines [split [string trim [punvar::largesignal::forms_table $out]] \n]
    list [llength $lines] [string match "single_p*not decided*at tt and -40 dBm*" [lindex $lines end-1]] \
        [regexp -inline {pair_n\s+-5\s+sf_hot} [lindex $lines 3]]
} -result {8 1 {{pair_n   -5                  sf_hot}}}

test largesignal-forms-table-missing {a form without a study fails} -body {
    set out [makeDirectory largesignal_forms_table_missing]
    punvar::largesignal::forms_table $out
} -returnCodes error -match glob -result {pair_n has no study under *}

test largesignal-forms-unknown {a form that is not one of the four fails} -body {
    punvar::largesignal::forms [dict create root $root names nokit forms_folder $scratch limits_path $limits \
        out $scratch runs $scratch kit "" workers 1]
} -returnCodes error -result {nokit is not one of the forms pair_n, pair_p, single_n, single_p}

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

test largesignal-pool-follow-last {a run started by another goes after the queued ones} -body {
    set deck "a pool test\nR1 a 0 1\nV1 a 0 dc 1\n.control\nop\necho $punvar::ngspice::done\n.endc\n.end\n"
    set jobs [lmap name {first other} {dict create name $name folder [file join $runs pool $name] deck $deck}]
    set second [dict create name second folder [file join $runs pool second] deck $deck]
    dict keys [punvar::ngspice::run_pool $jobs 1 [list apply {{second name log} {
        expr {$name eq "first" ? [list $second] : {}}
    }} $second]]
} -result {first other second}

test largesignal-pool-follow-error {an error after a run fails the pool} -body {
    set deck "a pool test\nR1 a 0 1\nV1 a 0 dc 1\n.control\nop\necho $punvar::ngspice::done\n.endc\n.end\n"
    punvar::ngspice::run_pool [list [dict create name first folder [file join $runs pool first] deck $deck]] 1 \
        [list apply {{name log} {error "nothing follows $name"}}]
} -returnCodes error -result {after ngspice run first: nothing follows first}

# corners and the command

test largesignal-corners {a locked corner, a crossing, every locked corner and every crossing} -body {
    set locked [punvar::corners::read $limits]
    list [lmap corner [punvar::largesignal::corners_of {tt sf_low_hot} $locked "" $limits] {dict get $corner name}] \
        [llength [punvar::largesignal::corners_of {locked tt} $locked "" $limits]] \
        [llength [punvar::largesignal::corners_of {locked grid sf_low_hot} $locked "" $limits]]
} -result {{tt sf_low_hot} 13 43}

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
