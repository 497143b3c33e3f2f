namespace eval punvar::largesignal {
    # the control grid of the study
    variable step 0.3
    variable points 12
    # A point has settled when two successive windows agree within the
    # bounds over the spread that its probes give, and has not when none
    # have by the limit. The bench pauses after each window and stops a
    # point once its last two windows agree a little within the bounds, so
    # that the first pair that agrees here is never past its end.
    variable window 8
    variable agree_deg 0.05
    variable agree_db 0.005
    variable stop_share 0.999
    variable limit_periods 400
    # the periods of the source's start before any window of a point or
    # of its probes
    variable lead 2
    # The probes before each point's transient (the bench says why): the
    # periods of each of their two windows, the second probe's start from
    # the point in volts, and the squared difference of the first two
    # probes' drifts above which the start is moved
    variable probe_window 2
    variable probe_shift -0.01
    variable probe_floor 1e-10
    variable lowest_dbm -20
    variable highest_dbm 10
    # a matched 50 ohm load at -10 dBm sees 0.1 V peak
    variable calibration_dbm -10
    variable calibration_volts 0.1
    variable calibration_db 0.1
    variable check_dbm -40
    variable check_goal {phase_range_deg 0.3 loss_variation_db 0.02 loss_mean_db 0.02}
    # the fresh study's figures at the largest power against the committed
    # study's, as the datasheet's tables made after the runs are held
    variable committed_goal {phase_range_deg 0.05 loss_variation_db 0.005 loss_mean_db 0.005}
    # the binding rows, their figures and bounds
    variable rows {phase_range_deg min loss_variation_db max loss_mean_db max}
    variable columns {time rf src}

    namespace export grid fundamental read_wave windows agree settled probe spread point bench_words \
        coarse_bench deck next_power narrow bisect misses level_misses reach hold held_differences against_committed forms forms_table \
        forms_row calibration_error check_rows prepare calibration calibrate run
}

proc punvar::largesignal::grid {} {
    variable step
    variable points
    set values {}
    for {set i 0} {$i < $points} {incr i} {
        lappend values [expr {$i * $step}]
    }
    return $values
}

# The complex amplitude at frequency, as {re im} of A exp(j phi) for
# A cos(omega t + phi), of values sampled at times. The samples must be
# evenly spaced and span whole periods, each standing for one step, so n
# samples span n steps; anything else is refused, because a part period
# leaks the other harmonics into the fundamental.
proc punvar::largesignal::fundamental {times values frequency} {
    set count [llength $values]
    if {[llength $times] != $count} {
        error "[llength $times] times for $count samples"
    }
    if {$count < 3} {
        error "$count samples are too few for a fundamental"
    }
    set first [lindex $times 0]
    set step [expr {([lindex $times end] - $first) / ($count - 1.0)}]
    if {$step <= 0} {
        error "the samples do not advance in time"
    }
    set k 0
    foreach time $times {
        if {abs($time - $first - $k * $step) > 0.01 * $step} {
            error "sample $k at $time s is off the even step of $step s"
        }
        incr k
    }
    set periods [expr {$count * $step * $frequency}]
    set whole [expr {round($periods)}]
    if {$whole < 1 || abs($periods - $whole) > 1e-3} {
        error [format "the samples span %.4f periods, not a whole number" $periods]
    }
    if {$count <= 2 * $whole} {
        error "$count samples over $whole periods are too few for the fundamental"
    }

    set start [expr {2.0 * acos(-1.0) * $frequency * $first}]
    set turn [expr {2.0 * acos(-1.0) * $whole / $count}]
    set re 0.0
    set im 0.0
    set k 0
    foreach value $values {
        set angle [expr {$start + $turn * $k}]
        set re [expr {$re + $value * cos($angle)}]
        set im [expr {$im - $value * sin($angle)}]
        incr k
    }
    return [list [expr {2.0 * $re / $count}] [expr {2.0 * $im / $count}]]
}

# The waveform that the bench writes for one point, as {times rf src}.
proc punvar::largesignal::read_wave {path} {
    variable columns
    if {![file exists $path]} {
        error "waveform $path does not exist"
    }
    set lines [split [punvar::ngspice::read_text $path] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $columns} {
        error "$path line 1: header must be \"$columns\", found \"[string trim [lindex $lines 0]]\""
    }
    set times {}
    set rf {}
    set src {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] == 0} {
            continue
        }
        if {[llength $tokens] != 3} {
            error "$path line $number: expected 3 numbers (time, rf, src), found [llength $tokens]"
        }
        set where "$path line $number"
        lappend times [punvar::figures::number [lindex $tokens 0] $where time]
        lappend rf [punvar::figures::number [lindex $tokens 1] $where rf]
        lappend src [punvar::figures::number [lindex $tokens 2] $where src]
    }
    if {[llength $times] == 0} {
        error "waveform $path has no samples"
    }
    return [list $times $rf $src]
}

# Each whole window of a waveform from its start, as {gamma rf src}:
# Gamma = 2 V(rf) / V(src) - 1 of the fundamentals, and the two
# fundamentals. A window is periods long (window unless given). The step
# must give a whole number of samples a period.
proc punvar::largesignal::windows {wave {periods ""}} {
    variable window
    if {$periods eq ""} {
        set periods $window
    }
    lassign $wave times rf src
    set frequency $punvar::characterise::frequency
    if {[llength $times] < 2} {
        error "a waveform of [llength $times] samples has no window"
    }
    set step [expr {[lindex $times 1] - [lindex $times 0]}]
    if {$step <= 0} {
        error "the waveform does not advance in time"
    }
    set per_period [expr {1.0 / ($frequency * $step)}]
    if {abs($per_period - round($per_period)) > 1e-3} {
        error [format "a step of %.6g s gives %.4f samples a period, not a whole number" $step $per_period]
    }
    set size [expr {$periods * int(round($per_period))}]
    set result {}
    for {set first 0} {$first + $size <= [llength $times]} {incr first $size} {
        set last [expr {$first + $size - 1}]
        set part [lrange $times $first $last]
        set at_rf [fundamental $part [lrange $rf $first $last] $frequency]
        set at_src [fundamental $part [lrange $src $first $last] $frequency]
        set gamma [punvar::complex::sub [punvar::complex::scale [punvar::complex::div $at_rf $at_src] 2.0] {1.0 0.0}]
        lappend result [list $gamma $at_rf $at_src]
    }
    return $result
}

# Whether two Gammas agree within the settling bounds over spread, in
# phase and in loss
proc punvar::largesignal::agree {one other {spread 1}} {
    variable agree_deg
    variable agree_db
    set turn [expr {[punvar::complex::arg_deg $other] - [punvar::complex::arg_deg $one]}]
    set turn [expr {$turn - 360.0 * round($turn / 360.0)}]
    set loss [expr {10.0 * log10([punvar::complex::abs2 $one] / [punvar::complex::abs2 $other])}]
    # a hair of rounding is allowed, so that a difference of exactly the
    # bound agrees
    return [expr {abs($turn) * $spread <= $agree_deg * (1 + 1e-9) && abs($loss) * $spread <= $agree_db * (1 + 1e-9)}]
}

# the index of the later window of the first two successive windows that
# agree within the bounds over spread, or -1 where none do
proc punvar::largesignal::settled {gammas {spread 1}} {
    for {set i 1} {$i < [llength $gammas]} {incr i} {
        if {[agree [lindex $gammas [expr {$i - 1}]] [lindex $gammas $i] $spread]} {
            return $i
        }
    }
    return -1
}

# A probe's waveform as {level drift}: Gamma over its second window and
# its change from the first, the windows being probe_window periods each
# after the lead. The probe must hold both windows.
proc punvar::largesignal::probe {path} {
    variable lead
    variable probe_window
    if {$lead % $probe_window != 0} {
        error "a lead of $lead periods is no whole number of probe windows of $probe_window"
    }
    set parts [windows [read_wave $path] $probe_window]
    set first [expr {$lead / $probe_window}]
    if {[llength $parts] < $first + 2} {
        error "probe $path holds [llength $parts] whole windows of $probe_window periods, fewer than the lead and two windows"
    }
    set one [lindex $parts $first 0]
    set two [lindex $parts [expr {$first + 1}] 0]
    return [list $two [punvar::complex::sub $two $one]]
}

# The factor by which the settling bounds shrink, from the first two
# probes, each {level drift}: the change of level between them over the
# change of their drifts is q / (1 - q), q being what is left of the slow
# mode after one probe window; after a window of 8 periods q8 = q^(8 /
# probe_window) is left, and what is still to come after a change d
# between two windows is d q8 / (1 - q8). At least 1, and 1 where the
# drifts do not differ.
proc punvar::largesignal::spread {first second} {
    variable window
    variable probe_window
    lassign $first level_one drift_one
    lassign $second level_two drift_two
    set norm [punvar::complex::abs2 [punvar::complex::sub $drift_two $drift_one]]
    if {$norm <= 0} {
        return 1.0
    }
    set factor [expr {sqrt([punvar::complex::abs2 [punvar::complex::sub $level_two $level_one]] / $norm)}]
    set left [expr {($factor / (1.0 + $factor)) ** (double($window) / $probe_window)}]
    return [expr {max(1.0, $left / (1.0 - $left))}]
}

# One point's run: whether it settled, the periods it took with the lead,
# the spread of its bounds, and the Gamma and fundamentals of the window
# where it did. The waveform wave_V, which starts after the lead, lies
# beside its probes probe_V and shifted_V.
proc punvar::largesignal::point {path} {
    variable window
    variable lead
    set parts [windows [read_wave $path]]
    if {[llength $parts] < 2} {
        error "waveform $path holds [llength $parts] whole windows of $window periods, at least 2 are needed"
    }
    set folder [file dirname $path]
    set word [string range [file tail $path] [string length wave_] end]
    set spread [spread [probe [file join $folder probe_$word]] [probe [file join $folder shifted_$word]]]
    set index [settled [lmap part $parts {lindex $part 0}] $spread]
    if {$index < 0} {
        return [dict create settled 0 periods [expr {$lead + [llength $parts] * $window}] spread $spread]
    }
    lassign [lindex $parts $index] gamma rf src
    return [dict create settled 1 periods [expr {$lead + ($index + 1) * $window}] spread $spread \
        gamma $gamma rf $rf src $src]
}

# The control values of the bench's one "foreach point" line, which must
# be the study's grid.
proc punvar::largesignal::bench_words {text} {
    set found [regexp -all -line -inline {^foreach point\s+(.*)$} $text]
    if {[llength $found] != 2} {
        error "the large-signal bench has [expr {[llength $found] / 2}] \"foreach point\" lines, not one"
    }
    set words [regexp -all -inline {\S+} [lindex $found 1]]
    set grid [grid]
    if {[llength $words] != [llength $grid]} {
        error "the large-signal bench loops over [llength $words] control points, not [llength $grid]"
    }
    foreach word $words value $grid {
        if {![punvar::rtps::finite $word] || abs($word - $value) > 1e-9} {
            error "the large-signal bench's control point \"$word\" is not $value V of the grid"
        }
    }
    return $words
}

# The rf bench with its control grid set to the study's grid: the rf
# bench must name its points and step in one vctl line and its points in
# its vectors and in one loop.
proc punvar::largesignal::coarse_bench {text} {
    variable step
    variable points
    set full $punvar::characterise::points
    set fine $punvar::characterise::step
    set lines [regexp -all -line "^let vctl = vector\\($full\\) \\* $fine\\s*$" $text]
    set loops [regexp -all "while i < $full\\M" $text]
    if {$lines != 1 || $loops != 1} {
        error "the rf bench names its $full points of $fine V in $lines vctl lines and $loops loops, not in one each"
    }
    regsub -all -line "^let vctl = vector\\($full\\) \\* $fine\\s*$" $text "let vctl = vector($points) * $step" text
    regsub -all "vector\\($full\\)" $text "vector($points)" text
    regsub -all "while i < $full\\M" $text "while i < $points" text
    return $text
}

# The large-signal bench at a corner and power, with the models, the
# netlist, the power, the limit and the bounds of its stop after its title
proc punvar::largesignal::deck {bench library corner netlist power {overrides {}}} {
    variable stop_share
    variable lead
    variable probe_window
    variable probe_shift
    # a hold run replaces some of the settings, by variable name, in this
    # deck only
    set settings [dict create]
    foreach name {limit_periods agree_deg agree_db probe_floor} {
        dict set settings $name [set [namespace current]::$name]
    }
    dict for {name value} $overrides {
        if {![dict exists $settings $name]} {
            error "the deck's setting $name can't be replaced"
        }
        dict set settings $name $value
    }
    dict with settings {}
    set head [punvar::ngspice::model_lines $library $corner]
    lappend head ".temp [dict get $corner temp]" ".include [file normalize $netlist]" \
        ".param power_dbm = $power" ".csparam periods = $limit_periods" \
        ".csparam turn_deg = [expr {$agree_deg * $stop_share}]" ".csparam loss_db = [expr {$agree_db * $stop_share}]" \
        ".csparam lead = $lead" ".csparam probe_window = $probe_window" \
        ".csparam probe_shift = $probe_shift" ".csparam probe_floor = $probe_floor"
    set text [punvar::ngspice::deck $bench $head]
    bench_words $text
    return $text
}

# The bisection on whole dBm between lowest_dbm and highest_dbm. Every
# power up to low holds and every power from high fails, so it starts one
# below and one above the span and ends when they meet: low is then the
# largest power that holds, lowest_dbm - 1 where none does.
proc punvar::largesignal::start {} {
    variable lowest_dbm
    variable highest_dbm
    return [dict create low [expr {$lowest_dbm - 1}] high [expr {$highest_dbm + 1}]]
}

# the next power to run, or "" once the bisection has ended; Tcl's integer
# division rounds down, also below zero
proc punvar::largesignal::next_power {state} {
    set low [dict get $state low]
    set high [dict get $state high]
    if {$high - $low <= 1} {
        return ""
    }
    return [expr {($low + $high) / 2}]
}

proc punvar::largesignal::narrow {state power holds} {
    dict set state [expr {$holds ? "low" : "high"}] $power
    return $state
}

# The bisection with a command that tells whether a power holds. Returns
# the largest power that holds and the powers tried.
proc punvar::largesignal::bisect {holds} {
    set state [start]
    set tried {}
    while {[set power [next_power $state]] ne ""} {
        lappend tried $power
        set state [narrow $state $power [{*}$holds $power]]
    }
    return [list [dict get $state low] $tried]
}

# the binding rows that figures miss, by figure name
proc punvar::largesignal::misses {figures limits} {
    set missed {}
    dict for {figure entry} $limits {
        lassign $entry bound limit
        set value [dict get $figures $figure]
        if {($bound eq "min" && $value < $limit) || ($bound eq "max" && $value > $limit)} {
            lappend missed $figure
        }
    }
    return $missed
}

# The binding rows that a level's Gamma table (in the grid's order) misses:
# over the whole control range, and with the control cut to the
# datasheet's cut, where a row missed only there is named with the cut
proc punvar::largesignal::level_misses {table limits} {
    variable step
    set cut [expr {int(round($punvar::datasheet::cut_volts / $step)) + 1}]
    if {[llength $table] <= $cut} {
        error "a level's table of [llength $table] points does not reach past the cut to $punvar::datasheet::cut_volts V"
    }
    set missed [misses [punvar::figures::binding $table] $limits]
    foreach figure [misses [punvar::figures::binding [lrange $table 0 [expr {$cut - 1}]]] $limits] {
        if {$figure ni $missed} {
            lappend missed "$figure to $punvar::datasheet::cut_volts V"
        }
    }
    return $missed
}

# {figure {bound limit}} of the binding rows, from the limits file
proc punvar::largesignal::limits {specs} {
    variable rows
    set limits [dict create]
    foreach {figure bound} $rows {
        dict set limits $figure [list $bound [punvar::corners::limit $specs rf.$figure $bound]]
    }
    return $limits
}

# The largest deviation in dB of the fundamental at rf from the
# calibration's voltage over the points of the calibration run.
proc punvar::largesignal::calibration_error {entries} {
    variable calibration_volts
    set worst ""
    dict for {word entry} $entries {
        set volts [expr {sqrt([punvar::complex::abs2 [dict get $entry rf]])}]
        if {$volts <= 0} {
            error "the calibration's fundamental at rf is zero at $word V"
        }
        set deviation [expr {20.0 * log10($volts / $calibration_volts)}]
        if {$worst eq "" || abs($deviation) > abs($worst)} {
            set worst $deviation
        }
    }
    if {$worst eq ""} {
        error "the calibration run has no point"
    }
    return $worst
}

# each figure of the large-signal run beside the small-signal one, as
# {figure large small difference goal pass}
proc punvar::largesignal::check_rows {large small} {
    variable check_goal
    set result {}
    dict for {figure goal} $check_goal {
        set one [dict get $large $figure]
        set other [dict get $small $figure]
        set difference [expr {$one - $other}]
        lappend result [list $figure $one $other $difference $goal [expr {abs($difference) <= $goal}]]
    }
    return $result
}

# The Gamma table of a level's settled points, in the grid's order
proc punvar::largesignal::table {entries} {
    set rows {}
    foreach word [lsort -real [dict keys $entries]] {
        lappend rows [list $word {*}[dict get $entries $word gamma]]
    }
    return $rows
}

# A job of the study: kind calibration, check or level, at a corner and
# power
proc punvar::largesignal::job {kind corner power} {
    variable context
    variable jobs
    set name [join [list large $kind [dict get $corner name] [string map {- m} $power]] _]
    set folder [file join [dict get $context runs] largesignal $name]
    set netlist [dict get $context [expr {$kind eq "calibration" ? "load" : "netlist"}]]
    set jobs($name) [dict create kind $kind corner $corner power $power folder $folder]
    return [dict create name $name folder $folder \
        deck [deck [dict get $context bench] [dict get $context library] $corner $netlist $power]]
}

# the periods at which the bench stops a point that has not settled: the
# lead and the whole windows within the limit
proc punvar::largesignal::reach {} {
    variable lead
    variable window
    variable limit_periods
    return [expr {$lead + (($limit_periods - $lead) / $window) * $window}]
}

# The jobs that follow a finished run: the bisection's next power after a
# level. A level with a point that has not settled by the limit does not
# hold, since its figures are not known; in the calibration and the check
# such a point is an error, and so is a point whose run ended short of the
# limit before it settled.
proc punvar::largesignal::follow {name log} {
    variable jobs
    variable levels
    variable unsettled
    variable states
    variable context
    variable limit_periods
    if {![info exists jobs($name)]} {
        return {}
    }
    set job $jobs($name)
    set corner [dict get $job corner]
    set power [dict get $job power]
    set kind [dict get $job kind]
    set key [list $kind [dict get $corner name] $power]
    set open {}
    set short {}
    foreach word [dict get $context words] {
        set entry [point [file join [dict get $job folder] wave_$word]]
        if {[dict get $entry settled]} {
            dict set levels($key) $word $entry
        } elseif {[dict get $entry periods] < [reach]} {
            lappend short "$word V after [dict get $entry periods]"
        } else {
            lappend open $word
        }
    }
    set where "at [dict get $corner name] and $power dBm"
    if {[llength $short] > 0} {
        error "$where the run left points before they settled: [join $short {, }] periods"
    }
    if {[llength $open] > 0 && $kind ne "level"} {
        error "$where the points at [join $open {, }] V did not settle within [reach] periods"
    }
    if {$kind ne "level"} {
        return {}
    }

    set name [dict get $corner name]
    if {[llength $open] > 0} {
        set unsettled($key) $open
        set holds 0
    } else {
        set holds [expr {[llength [level_misses [table $levels($key)] [dict get $context limits]]] == 0}]
    }
    set states($name) [narrow $states($name) $power $holds]
    set next [next_power $states($name)]
    if {$next eq ""} {
        return {}
    }
    return [list [job level $corner $next]]
}

# The corners of names: a locked corner, a crossing of the crossing grid,
# "locked" for every locked corner, "grid" for every crossing, or "worst"
# for the crossing with the least extra capacitance at rf as the datasheet
# finds it, from the Gamma tables of make restored in gamma.
proc punvar::largesignal::corners_of {names corners gamma limits} {
    set known [concat $corners [punvar::corners::grid $corners]]
    set found {}
    foreach name $names {
        if {$name eq "locked"} {
            set more $corners
        } elseif {$name eq "grid"} {
            set more [punvar::corners::grid $corners]
        } elseif {$name eq "worst"} {
            set more [punvar::corners::named $known [list [worst_crossing $gamma $corners $limits]]]
        } else {
            set more [punvar::corners::named $known [list $name]]
        }
        foreach corner $more {
            if {[dict get $corner name] ni [lmap item $found {dict get $item name}]} {
                lappend found $corner
            }
        }
    }
    if {[llength $found] == 0} {
        error "no corner is named"
    }
    return $found
}

proc punvar::largesignal::worst_crossing {gamma corners limits} {
    set points [expr {int(round($punvar::datasheet::cut_volts / $punvar::characterise::step)) + 1}]
    set limit [punvar::corners::limit [punvar::corners::specs $limits] rf.phase_range_deg min]
    set tables [dict create]
    foreach corner [punvar::corners::grid $corners] {
        set name [dict get $corner name]
        dict set tables $name [punvar::characterise::read_gamma [file join $gamma crossing_$name.txt]]
    }
    return [lindex [punvar::datasheet::headrooms $tables $points $limit] 1]
}

# The context of the study's jobs: the bench, the kit's model library,
# the block's netlist, a 50 ohm netlist in its place for the calibration,
# the binding rows and the bench's control words. The jobs and results of
# an earlier study are dropped.
proc punvar::largesignal::prepare {bench library netlist runs limits} {
    variable context
    variable jobs
    variable levels
    variable unsettled
    variable states
    array unset jobs
    array unset levels
    array unset unsettled
    array unset states
    set load [file join $runs largesignal load_50.spice]
    punvar::schematic::save $load "* generated by punvar largesignal: 50 ohm in place of the block, for the calibration\n.subckt\
        phase_term rf ctl gnd\nR1 rf gnd 50\n.ends phase_term\n"
    set context [dict create runs $runs bench $bench library $library netlist $netlist load $load limits $limits \
        words [bench_words [punvar::ngspice::read_text $bench]]]
}

# the finished calibration at a corner: the deviation in dB and whether it
# is within the goal
proc punvar::largesignal::calibration {corner} {
    variable levels
    variable calibration_dbm
    variable calibration_db
    set deviation [calibration_error $levels([list calibration [dict get $corner name] $calibration_dbm])]
    return [list $deviation [expr {abs($deviation) <= $calibration_db}]]
}

# The calibration alone with the given bench at a corner, as calibration
# returns it
proc punvar::largesignal::calibrate {bench library corner runs workers} {
    variable calibration_dbm
    prepare $bench $library "" $runs {}
    punvar::ngspice::run_pool [list [job calibration $corner $calibration_dbm]] \
        $workers punvar::largesignal::follow
    return [calibration $corner]
}


# The largest power of each corner of largest, with its figures in
# figures, against a committed study read from path: the same power and
# bound, and at that power the binding figures within goal. A corner that
# the committed study lacks, or a figure missing from either, fails.
# Returns {corner dbm committed_dbm figure difference pass} rows.
proc punvar::largesignal::against_committed {largest figures path} {
    variable committed_goal
    set committed_largest [punvar::design::read_data $path "the committed large-signal study" largest]
    set committed_figures [punvar::design::read_data $path "the committed large-signal study" figures]
    set rows {}
    dict for {name entry} $largest {
        if {![dict exists $committed_largest $name]} {
            error "the committed large-signal study $path has no corner $name"
        }
        set other [dict get $committed_largest $name]
        foreach key {dbm bound} {
            if {![dict exists $other $key]} {
                error "the committed large-signal study $path has no $key at $name"
            }
        }
        set same [expr {[dict get $entry dbm] == [dict get $other dbm] && [dict get $entry bound] eq [dict get $other bound]}]
        lappend rows [list $name [dict get $entry bound] [dict get $entry dbm] [dict get $other bound] [dict get $other dbm] \
            power - $same]
        if {!$same || [dict get $entry bound] eq "below"} {
            continue
        }
        set power [dict get $entry dbm]
        dict for {figure goal} $committed_goal {
            foreach source [list $figures $committed_figures] {
                if {![dict exists $source $name $power $figure]} {
                    error "no $figure at $name and $power dBm in the fresh or the committed large-signal study"
                }
            }
            set difference [expr {[dict get $figures $name $power $figure] - [dict get $committed_figures $name $power $figure]}]
            lappend rows [list $name [dict get $entry bound] $power [dict get $other bound] [dict get $other dbm] \
                $figure $difference [expr {abs($difference) <= $goal}]]
        }
    }
    return $rows
}

# The calibration, then the comparison at check_dbm with the rf deck and
# the bisection per corner in one pool whose runs start the ones that
# follow them. Writes the figures of every level and the largest power
# per corner to out, holds them against the committed study where one is
# named, and returns the text to print and whether the calibration, the
# comparison, every corner's lowest power and the committed study hold.
proc punvar::largesignal::run {options} {
    variable context
    variable jobs
    variable levels
    variable unsettled
    variable states
    variable calibration_dbm
    variable calibration_db
    variable calibration_volts
    variable check_dbm
    variable lowest_dbm
    variable highest_dbm
    dict with options {}
    set begin [clock milliseconds]
    set data [file join $out largest.tcl]
    file delete $data

    foreach path [list $netlist $limits_path] {
        if {![file readable $path]} {
            error "$path can't be read"
        }
    }
    set library [punvar::ngspice::kit_library $kit]
    set locked [punvar::corners::read $limits_path]
    set gamma [file join [file dirname $netlist] gamma]
    set study [corners_of $corner_names $locked $gamma $limits_path]
    set checked [corners_of $check_names $locked $gamma $limits_path]
    set limits [limits [punvar::corners::specs $limits_path]]
    set bench [file join $root benches phase_term_large.sp]
    prepare $bench $library $netlist $runs $limits
    set words [dict get $context words]
    set folder [file join $runs largesignal]
    set coarse [file join $folder phase_term_rf_coarse.sp]
    punvar::schematic::save $coarse [coarse_bench [punvar::ngspice::read_text [file join $root benches phase_term_rf.sp]]]

    # the bisections first, since their runs follow each other
    set queue {}
    set tt [lindex [punvar::corners::named $locked tt] 0]
    foreach corner $study {
        set name [dict get $corner name]
        set states($name) [start]
        lappend queue [job level $corner [next_power $states($name)]]
    }
    foreach corner $checked {
        set name [dict get $corner name]
        lappend queue [dict create name large_ac_$name folder [file join $folder large_ac_$name] \
            deck [punvar::restore::deck $coarse $library $corner $netlist]]
        lappend queue [job check $corner $check_dbm]
    }
    lappend queue [job calibration $tt $calibration_dbm]
    punvar::ngspice::run_pool $queue $workers punvar::largesignal::follow
    lassign [calibration $tt] deviation calibrated

    # the comparison with the rf deck
    set check [dict create]
    set agreed 1
    foreach corner $checked {
        set name [dict get $corner name]
        set small_table [punvar::figures::read_table [file join $folder large_ac_$name gamma.txt]]
        foreach row $small_table value [grid] {
            if {abs([lindex $row 0] - $value) > 1e-6} {
                error "the rf deck's table at $name has vctl [lindex $row 0] where the grid has $value"
            }
        }
        set small [punvar::figures::binding $small_table]
        set large [punvar::figures::binding [table $levels([list check $name $check_dbm])]]
        set rows [check_rows $large $small]
        dict set check $name [dict create large $large small $small \
            holds [expr {[llength [lsearch -all -index 5 $rows 0]] == 0}]]
        if {![dict get $check $name holds]} {
            set agreed 0
        }
    }

    # the bisection per corner
    set figures [dict create]
    set largest [dict create]
    set bottom 1
    foreach corner $study {
        set name [dict get $corner name]
        set powers [dict create]
        set keys {}
        foreach job [array names jobs] {
            set entry $jobs($job)
            if {[dict get $entry kind] eq "level" && [dict get $entry corner name] eq $name} {
                lappend keys [list level $name [dict get $entry power]]
            }
        }
        foreach key [lsort -index 2 -integer $keys] {
            set power [lindex $key 2]
            if {[info exists unsettled($key)]} {
                # a level with a point that did not settle has no figures
                dict set powers $power [dict create missed settling unsettled $unsettled($key) periods [reach]]
                continue
            }
            set entries $levels($key)
            set values [punvar::figures::binding [table $entries]]
            dict set values missed [level_misses [table $entries] $limits]
            dict set values periods [tcl::mathfunc::max {*}[lmap {word entry} $entries {dict get $entry periods}]]
            dict set powers $power $values
        }
        dict set figures $name $powers
        set low [dict get $states($name) low]
        set high [dict get $states($name) high]
        set bound [expr {$low == $highest_dbm ? "at least" : ($low < $lowest_dbm ? "below" : "found")}]
        if {$bound eq "below"} {
            set bottom 0
        }
        set entry [dict create dbm [expr {$bound eq "below" ? $lowest_dbm : $low}] bound $bound]
        if {$bound ne "at least"} {
            dict set entry above $high
            dict set entry missed [dict get $powers $high missed]
            if {[dict exists $powers $high unsettled]} {
                dict set entry unsettled [dict get $powers $high unsettled]
            }
        }
        dict set largest $name $entry
    }
    set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]

    set shown_netlist [file normalize $netlist]
    set prefix "[file normalize $root]/"
    if {[string first $prefix $shown_netlist] == 0} {
        set shown_netlist [string range $shown_netlist [string length $prefix] end]
    }
    set text "# generated by punvar largesignal from $shown_netlist, do not edit\n"
    append text "# the source's fundamental at rf into 50 ohm at $calibration_dbm dBm, its deviation from\
        $calibration_volts V in dB\n"
    append text [list set calibration [dict create dbm $calibration_dbm deviation_db $deviation holds $calibrated]]\n
    append text "# the binding figures at $check_dbm dBm beside the rf deck's on the same [llength $words] points\n"
    append text [list set check $check]\n
    append text "# the binding figures per corner and available power in dBm, the rows missed and the longest\
        settling in periods; a level with a point that did not settle within [reach] periods misses\
        settling, names the points and has no figures\n"
    append text [list set figures $figures]\n
    append text "# the largest available power in dBm at which every binding row holds, per corner, by bisection\
        between $lowest_dbm and $highest_dbm dBm: found, at least $highest_dbm, or below $lowest_dbm; above is the\
        least power that misses a row, with the rows it misses\n"
    append text [list set largest $largest]\n
    punvar::schematic::save $data $text

    set lines {}
    lappend lines [format "calibration: 50 ohm in place of the block at %d dBm gives %.4f dB against %.2f V at rf (goal %.2f dB): %s" \
        $calibration_dbm $deviation $calibration_volts $calibration_db [expr {$calibrated ? "pass" : "FAIL"}]]
    set table [list [list corner figure "$check_dbm dBm" "rf deck" difference goal verdict]]
    foreach corner $checked {
        set name [dict get $corner name]
        foreach row [check_rows [dict get $check $name large] [dict get $check $name small]] {
            lassign $row figure one other difference goal holds
            set format [expr {[string match phase_* $figure] ? "%.2f" : "%.3f"}]
            lappend table [list $name $figure [format $format $one] [format $format $other] \
                [format %+.3f $difference] $goal [expr {$holds ? "pass" : "FAIL"}]]
        }
    }
    lappend lines "the binding figures at $check_dbm dBm against the rf deck on the same [llength $words] points:" \
        [punvar::figures::rst_table $table]
    set table [list [list corner "largest power (dBm)" "missed above" "phase range (deg)" "loss variation (dB)" \
        "mean loss (dB)" "settled within (periods)" "longest settling (periods)"]]
    dict for {name entry} $largest {
        set bound [dict get $entry bound]
        set dbm [dict get $entry dbm]
        set shown [punvar::datasheet::shown_power $entry]
        set missed -
        if {[dict exists $entry missed]} {
            set missed [join [dict get $entry missed] {, }]
            if {[dict exists $entry unsettled]} {
                append missed " ([join [dict get $entry unsettled] {, }] V)"
            }
            append missed " at [format %+d [dict get $entry above]]"
        }
        if {$bound eq "below"} {
            set at [dict get $figures $name $lowest_dbm]
        } else {
            set at [dict get $figures $name $dbm]
        }
        set longest [tcl::mathfunc::max {*}[lmap {power values} [dict get $figures $name] {dict get $values periods}]]
        set shown_figures {}
        foreach figure {phase_range_deg loss_variation_db loss_mean_db} format {%.2f %.3f %.3f} {
            lappend shown_figures [expr {[dict exists $at $figure] ? [format $format [dict get $at $figure]] : "-"}]
        }
        lappend table [list $name $shown $missed {*}$shown_figures [dict get $at periods] $longest]
    }
    lappend lines "the largest available power at which every binding row holds, by bisection to 1 dB (figures at\
        that power, or at $lowest_dbm dBm where it fails):" [punvar::figures::rst_table $table]
    set kept 1
    if {$committed ne ""} {
        set rows [against_committed $largest $figures $committed]
        set table [list [list corner "largest power (dBm)" "committed (dBm)" figure difference goal verdict]]
        foreach row $rows {
            lassign $row name bound dbm other_bound other_dbm figure difference holds
            if {!$holds} {
                set kept 0
            }
            set goal [expr {$figure eq "power" ? "equal" : [dict get $punvar::largesignal::committed_goal $figure]}]
            set shown -
            if {$figure ne "power"} {
                set shown [format %+.4f $difference]
            }
            lappend table [list $name "$bound [format %+d $dbm]" "$other_bound [format %+d $other_dbm]" $figure $shown \
                $goal [expr {$holds ? "pass" : "STALE"}]]
        }
        lappend lines "the largest power and its figures against the committed study $committed:" \
            [punvar::figures::rst_table $table]
    }
    lappend lines [format "largesignal: %d ngspice runs on %d workers in %.1f s; figures in %s" \
        [expr {[array size jobs] + [llength $checked]}] $workers $seconds $data]
    return [list [join $lines \n] [expr {$calibrated && $agreed && $bottom && $kept}]]
}

# The form comparison's large-signal column: the study at every locked
# corner on the lumped schematic of each form of names that punvar forms
# wrote under forms, each form's figures in out/FORM/largest.tcl. A corner
# that misses a row at the lowest power (a candidate that fails the
# small-signal rows) is reported as such, not as an error; a study that
# fails (a point of its calibration or -40 dBm check that does not settle,
# say) leaves its message in out/FORM/failed.txt instead of figures.
# Returns the text of the runs.
proc punvar::largesignal::forms {options} {
    dict with options {}
    set lines {}
    foreach form $names {
        if {$form ni $punvar::size::forms} {
            error "$form is not one of the forms [join $punvar::size::forms {, }]"
        }
        set netlist [file join $forms_folder $form lumped.spice]
        if {![file readable $netlist]} {
            error "the lumped schematic $netlist of $form can't be read; run punvar forms first"
        }
        set folder [file join $out $form]
        file delete [file join $folder largest.tcl] [file join $folder failed.txt]
        if {[catch {run [dict create root $root netlist $netlist limits_path $limits_path \
                corner_names locked check_names tt committed "" out $folder \
                runs [file join $runs $form] kit $kit workers $workers]} result]} {
            punvar::schematic::save [file join $folder failed.txt] "$result\n"
            lappend lines "$form: the study failed: $result"
        } else {
            lappend lines "$form:" [lindex $result 0]
        }
    }
    return [join $lines \n]
}

# The column's table from the studies under out, one row a form: its
# figures where its study ended, or "not decided" with the first line of
# the study's failure. A form with neither fails.
proc punvar::largesignal::forms_table {out} {
    set rows [list [list form "largest power (dBm)" "set by" "missed 1 dB above" "at tt (dBm)"]]
    foreach form $punvar::size::forms {
        set figures [file join $out $form largest.tcl]
        set failed [file join $out $form failed.txt]
        if {[file exists $figures]} {
            lappend rows [forms_row $form [punvar::design::read_data $figures "the study of $form" largest]]
        } elseif {[file exists $failed]} {
            set message [lindex [split [string trim [punvar::ngspice::read_text $failed]] \n] 0]
            if {$message eq ""} {
                error "the failure $failed of $form's study is empty"
            }
            lappend rows [list $form "not decided" - $message -]
        } else {
            error "$form has no study under $out: neither $figures nor $failed"
        }
    }
    return "[punvar::figures::rst_table $rows]\n"
}

# One form's row of the column from its largest powers by corner: the
# least power with every corner that sets it and the rows missed 1 dB
# above at the first of them by name, and the power at tt. Corners that miss a row
# at the lowest power (below it) set the row where there are any.
proc punvar::largesignal::forms_row {form largest} {
    set setting [punvar::datasheet::least_corners [punvar::datasheet::power_order $largest "the study of $form"]]
    set first [dict get $largest [lindex $setting 0]]
    set missed [expr {[dict exists $first missed] ? [join [dict get $first missed] {, }] : "-"}]
    set at_tt -
    if {[dict exists $largest tt]} {
        set at_tt [punvar::datasheet::shown_power [dict get $largest tt]]
    }
    return [list $form [punvar::datasheet::shown_power $first] [join $setting {, }] $missed $at_tt]
}

# The settling rule against hold runs at one corner and power: the study's
# level run, and the same points held to the limit of periods with no
# start moved and bounds that never agree, split over the workers. Each
# point's Gamma is taken from its settled window in the level run and
# from the last window of the hold run. Returns the text to print and the
# largest differences in phase and loss.
proc punvar::largesignal::hold {options} {
    variable window
    variable context
    dict with options {}
    foreach path [list $netlist $limits_path] {
        if {![file readable $path]} {
            error "$path can't be read"
        }
    }
    if {![string is integer -strict $periods] || $periods < 4 * $window} {
        error "a hold run needs a whole number of at least [expr {4 * $window}] periods, not $periods"
    }
    set library [punvar::ngspice::kit_library $kit]
    set locked [punvar::corners::read $limits_path]
    set corner [lindex [corners_of [list $corner_name] $locked "" $limits_path] 0]
    set bench [file join $root benches phase_term_large.sp]
    prepare $bench $library $netlist $runs {}
    set words [dict get $context words]
    set folder [file join $runs largesignal_hold]
    set level [dict create name hold_level folder [file join $folder level] \
        deck [deck $bench $library $corner $netlist $power]]
    set jobs [list $level]
    set groups [expr {min($workers, [llength $words])}]
    set held [deck $bench $library $corner $netlist $power \
        [dict create limit_periods $periods agree_deg 0.0 agree_db 0.0 probe_floor 1e300]]
    for {set k 0} {$k < $groups} {incr k} {
        set part {}
        for {set i $k} {$i < [llength $words]} {incr i $groups} {
            lappend part [lindex $words $i]
        }
        regsub -line {^foreach point .*$} $held "foreach point $part" text
        lappend jobs [dict create name hold_$k folder [file join $folder hold_$k] deck $text]
    }
    punvar::ngspice::run_pool $jobs $workers
    set pairs {}
    foreach word $words {
        set entry [point [file join $folder level wave_$word]]
        if {![dict get $entry settled]} {
            error "the level run's point at $word V did not settle"
        }
        set group [expr {[lsearch -exact $words $word] % $groups}]
        set parts [windows [read_wave [file join $folder hold_$group wave_$word]]]
        lappend pairs [list $word [dict get $entry gamma] [lindex $parts end 0] [dict get $entry periods]]
    }
    lassign [held_differences $pairs] rows worst_deg worst_db
    set study_table [lmap pair $pairs {list [lindex $pair 0] {*}[lindex $pair 1]}]
    set held_table [lmap pair $pairs {list [lindex $pair 0] {*}[lindex $pair 2]}]
    set figures [list [list run "phase range (deg)" "loss variation (dB)" "mean loss (dB)"]]
    foreach name {study held} table [list $study_table $held_table] {
        set values [punvar::figures::binding $table]
        lappend figures [list $name [format %.3f [dict get $values phase_range_deg]] \
            [format %.4f [dict get $values loss_variation_db]] [format %.4f [dict get $values loss_mean_db]]]
    }
    set text [join [list "the study's points at [dict get $corner name] and $power dBm against the same points held\
        for $periods periods:" [punvar::figures::rst_table $rows] [punvar::figures::rst_table $figures]] \n]
    return [list $text $worst_deg $worst_db]
}

# The table of a hold run's points, each {word study held periods} with the
# Gammas of the study and of the held run, and the largest differences in
# phase and in loss over the points, as {rows deg dB}
proc punvar::largesignal::held_differences {pairs} {
    set rows [list [list "Vctl (V)" "study (deg)" "held (deg)" "difference (deg)" "study (dB)" "held (dB)" \
        "difference (dB)" "study periods"]]
    set worst_deg 0.0
    set worst_db 0.0
    foreach pair $pairs {
        lassign $pair word gamma last periods
        set turn [expr {[punvar::complex::arg_deg $gamma] - [punvar::complex::arg_deg $last]}]
        set turn [expr {$turn - 360.0 * round($turn / 360.0)}]
        set loss [expr {-10.0 * log10([punvar::complex::abs2 $gamma] / [punvar::complex::abs2 $last])}]
        set worst_deg [expr {max($worst_deg, abs($turn))}]
        set worst_db [expr {max($worst_db, abs($loss))}]
        lappend rows [list $word [format %.3f [punvar::complex::arg_deg $gamma]] \
            [format %.3f [punvar::complex::arg_deg $last]] [format %+.3f $turn] \
            [format %.4f [expr {-10.0 * log10([punvar::complex::abs2 $gamma])}]] \
            [format %.4f [expr {-10.0 * log10([punvar::complex::abs2 $last])}]] [format %+.4f $loss] $periods]
    }
    return [list $rows $worst_deg $worst_db]
}
