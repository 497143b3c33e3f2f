namespace eval punvar::cli {
    namespace export figures rp loss range
}

proc punvar::cli::figures {arguments} {
    set usage "usage: punvar figures TABLE"
    if {[llength $arguments] != 1} {
        error $usage
    }
    set path [lindex $arguments 0]
    if {[string match -* $path]} {
        error "unknown option $path\n$usage"
    }

    set values [punvar::figures::figures [punvar::figures::read_table $path]]
    dict for {name value} $values {
        puts [format "%s = %.6g" $name $value]
    }
}

# Options of the form --name value, checked as numbers here and against
# their ranges by the equations. An empty default makes an option required.
proc punvar::cli::numbers {arguments defaults usage} {
    return [words $arguments $defaults $usage punvar::rtps::real]
}

proc punvar::cli::rp {arguments} {
    set values [numbers $arguments {rs {} z0 50.0} "usage: punvar rp --rs OHM \[--z0 OHM\]"]
    puts [format "Rp = %.1f ohm" [punvar::rtps::optimum_rp [dict get $values rs] [dict get $values z0]]]
}

proc punvar::cli::loss {arguments} {
    set values [numbers $arguments {rs {} z0 50.0} "usage: punvar loss --rs OHM \[--z0 OHM\]"]
    puts [format "loss = %.4f dB" [punvar::rtps::constant_loss_db [dict get $values rs] [dict get $values z0]]]
}

# Type 1 without --rp, Type 2 with it
proc punvar::cli::range {arguments} {
    set usage "usage: punvar range --rs OHM --cmin F --cmax F \[--rp OHM\] \[--l H\] \[--freq HZ\] \[--z0 OHM\]"
    set values [numbers $arguments {rs {} cmin {} cmax {} rp none l 0.0 freq 2.44e9 z0 50.0} $usage]
    dict with values {}
    if {$rp eq "none"} {
        set range [punvar::rtps::phase_range_type1_deg $rs $l $cmax $cmin $freq $z0]
    } else {
        set range [punvar::rtps::phase_range_type2_deg $rs $rp $l $cmax $cmin $freq $z0]
    }
    puts [format "phase range = %.3f deg" $range]
}

# Options of the form --name value, taken as words. An empty default makes
# an option required, and check, where given, is called with each option
# and its value.
proc punvar::cli::words {arguments defaults usage {check ""}} {
    set values $defaults
    set given {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {![string match --* $word]} {
            error "unexpected argument \"$word\"\n$usage"
        }
        set name [string range $word 2 end]
        if {![dict exists $defaults $name]} {
            error "unknown option $word\n$usage"
        }
        if {$name in $given} {
            error "$word is given twice\n$usage"
        }
        if {[llength $arguments] == 0} {
            error "$word needs a value\n$usage"
        }
        set arguments [lassign $arguments value]
        if {$check ne ""} {
            {*}$check $word $value
        }
        lappend given $name
        dict set values $name $value
    }
    dict for {name value} $values {
        if {$value eq "" && $name ni $given} {
            error "--$name is required\n$usage"
        }
    }
    return $values
}

proc punvar::cli::characterise {root arguments} {
    set usage "usage: punvar characterise \[--limits FILE\] \[--out DIR\] \[--runs DIR\] \[--kit NAME\] \[--workers N\]"
    set defaults [dict create \
        limits [file join $root signoff phase_term.limits.toml] \
        out [file join $root build fits] \
        runs [file join $root build runs] \
        kit - workers -]
    set values [words $arguments $defaults $usage]
    set kit [kit_name [dict get $values kit]]
    set workers [expr {[dict get $values workers] eq "-" ? "" : [dict get $values workers]}]
    lassign [punvar::characterise::run [dict get $values limits] [dict get $values out] \
        [dict get $values runs] $kit $workers] count kit nqs workers seconds
    puts [format "characterise: %d ngspice runs (%d on the kit cards, %d with acnqsmod = 1) on %d workers in %.1f s" \
        $count $kit $nqs $workers $seconds]
}

proc punvar::cli::report {root arguments} {
    set usage "usage: punvar report characterisation \[--fits DIR\] --out FILE"
    set arguments [lassign $arguments kind]
    if {$kind ne "characterisation"} {
        error "unknown report \"$kind\"\n$usage"
    }
    set values [words $arguments [dict create fits [file join $root build fits] out ""] $usage]
    set text [punvar::report::characterisation [dict get $values fits]]
    set path [dict get $values out]
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts $channel $text
    close $channel
}

proc punvar::cli::restore {root arguments} {
    set usage "usage: punvar restore \[--extracted FILE\] \[--design FILE\] \[--schematic FILE\] \[--limits FILE\] \[--out DIR\] \[--runs DIR\] \[--kit NAME\] \[--workers N\]"
    set defaults [dict create \
        extracted [file join $root build extracted phase_term.spice] \
        design [file join $root design phase_term.tcl] \
        schematic [file join $root netlist phase_term.spice] \
        limits [file join $root signoff phase_term.limits.toml] \
        out [file join $root build restored] \
        runs [file join $root build runs] \
        kit - workers -]
    set values [words $arguments $defaults $usage]
    set workers [pool_size [dict get $values workers]]
    lassign [punvar::restore::run [dict create root $root \
        extracted [dict get $values extracted] design_path [dict get $values design] \
        schematic [dict get $values schematic] limits [dict get $values limits] \
        out [dict get $values out] runs [dict get $values runs] \
        kit [kit_name [dict get $values kit]] \
        workers $workers]] text holds
    puts $text
    if {!$holds} {
        error "a binding rf row on the kit cards, or an NQS row that the sizing kept, is missed on the restored netlist"
    }
}

proc punvar::cli::crossings {root arguments} {
    set usage "usage: punvar crossings \[--extracted FILE\] \[--design FILE\] \[--limits FILE\] \[--cut VOLTS\] \[--table FILE\] \[--out DIR\] \[--runs DIR\] \[--kit NAME\] \[--workers N\]"
    set defaults [dict create \
        extracted [file join $root build extracted phase_term.spice] \
        design [file join $root design phase_term.tcl] \
        limits [file join $root signoff phase_term.limits.toml] \
        cut 3.0 \
        table [file join $root build crossings crossings_tables.rst] \
        out [file join $root build crossings] \
        runs [file join $root build runs] \
        kit - workers -]
    set values [words $arguments $defaults $usage]
    punvar::rtps::real "--cut" [dict get $values cut]
    lassign [punvar::restore::crossings [dict create root $root \
        extracted [dict get $values extracted] design_path [dict get $values design] \
        limits [dict get $values limits] cut_volts [dict get $values cut] \
        table_path [dict get $values table] out [dict get $values out] runs [dict get $values runs] \
        kit [kit_name [dict get $values kit]] workers [pool_size [dict get $values workers]]]] \
        text holds seconds count cut_count
    puts $text
    puts [format "crossings: %d crossings and %d with the control cut, in %.1f s; tables in %s" \
        $count $cut_count $seconds [dict get $values table]]
    if {!$holds} {
        error "a binding row is missed at a crossing"
    }
}

proc punvar::cli::compare {root arguments} {
    set usage "usage: punvar compare \[--design FILE\] \[--margins FILE\] \[--fits DIR\] \[--restored FILE\] \[--nqs FILE\] \[--schematic FILE\] \[--values FILE\] \[--limits FILE\] \[--out DIR\] \[--runs DIR\] \[--kit NAME\] \[--workers N\]"
    set defaults [dict create \
        design [file join $root design phase_term.tcl] \
        margins [file join $root design margins.tcl] \
        fits [file join $root build fits] \
        restored [file join $root build restored figures.tcl] \
        nqs [file join $root build restored nqs.tcl] \
        schematic [file join $root build restored schematic.tcl] \
        values [file join $root build signoff phase_term spec values.csv] \
        limits [file join $root signoff phase_term.limits.toml] \
        out [file join $root build floorplan] \
        runs [file join $root build runs] \
        kit - workers -]
    set values [words $arguments $defaults $usage]
    set workers [pool_size [dict get $values workers]]
    puts [punvar::compare::run [dict create root $root \
        design_path [dict get $values design] margins_path [dict get $values margins] \
        fits_folder [dict get $values fits] restored_path [dict get $values restored] \
        nqs_path [dict get $values nqs] \
        schematic_path [dict get $values schematic] \
        values_path [dict get $values values] \
        limits [dict get $values limits] out [dict get $values out] runs [dict get $values runs] \
        kit [kit_name [dict get $values kit]] \
        workers $workers]]
}

proc punvar::cli::size {root arguments} {
    set usage "usage: punvar size \[--margins FILE\] \[--fits DIR\] \[--limits FILE\] \[--design FILE\] \[--table FILE\] \[--results FILE\] \[--workers N\]"
    set defaults [dict create \
        margins [file join $root design margins.tcl] \
        fits [file join $root build fits] \
        limits [file join $root signoff phase_term.limits.toml] \
        design [file join $root build size phase_term.tcl] \
        table [file join $root build size sizing_tables.rst] \
        results [file join $root build size results.tcl] \
        workers -]
    set values [words $arguments $defaults $usage]
    set options [dict create \
        margins_path [dict get $values margins] fits_folder [dict get $values fits] \
        limits [dict get $values limits] design_out [dict get $values design] \
        table_path [dict get $values table] results_path [dict get $values results] \
        out [file dirname [dict get $values results]] root $root \
        workers [pool_size [dict get $values workers]]]
    set sized [punvar::size::run $options]
    set drawn [dict get $sized drawn]
    set winner [dict get $sized winner]
    set design [dict get $sized design]
    puts [format "size: %d searches of %d forms on %d workers in %.1f s" [dict get $sized jobs] \
        [llength $punvar::size::forms] [dict get $options workers] [dict get $sized searched]]
    puts "size: winner over the four forms [punvar::size::describe $winner], [format %.0f [dict get $winner area]] um2"
    puts "size: design [punvar::size::describe $drawn], [format %.0f [punvar::floorplan::area $design]] um2,\
        Rp [dict get $design rp_model] l = [dict get $design rp_l] um, written to [dict get $options design_out]"
    if {[punvar::size::describe $winner] ne [punvar::size::describe $drawn]} {
        puts "size: the winner is not the design, because layout/phase_term.tcl draws only [join $punvar::size::drawable {, }]"
    }
    puts [format "size: NQS rows held by the trim: %s" \
        [expr {[llength [dict get $design nqs_kept]] ? [join [dict get $design nqs_kept] {, }] : "none"}]]
    puts [format "size: predicted loss variation of the rp_quarter fault (four parallel copies of Rp): %.3f dB at worst" \
        [dict get $sized quarter]]
    puts [format "size: wall time %.1f s" [dict get $sized seconds]]
}

# each form's candidate as a lumped schematic, run against its prediction
proc punvar::cli::forms {root arguments} {
    set usage "usage: punvar forms \[--results FILE\] \[--fits DIR\] \[--limits FILE\] \[--table FILE\] \[--out DIR\] \[--runs DIR\] \[--kit NAME\] \[--workers N\]"
    set defaults [dict create \
        results [file join $root build size results.tcl] \
        fits [file join $root build fits] \
        limits [file join $root signoff phase_term.limits.toml] \
        table [file join $root build forms forms_tables.rst] \
        out [file join $root build forms] \
        runs [file join $root build runs] \
        kit - workers -]
    set values [words $arguments $defaults $usage]
    lassign [punvar::compare::forms_run [dict create \
        results_path [dict get $values results] fits_folder [dict get $values fits] \
        limits [dict get $values limits] table_path [dict get $values table] \
        out [dict get $values out] runs [dict get $values runs] root $root \
        kit [kit_name [dict get $values kit]] workers [pool_size [dict get $values workers]]]] \
        rows misses seconds
    puts [format "forms: %d rows of lumped schematic runs beside their predictions; tables in %s" \
        [llength $rows] [dict get $values table]]
    puts [format "forms: lumped schematics beyond the goal of their predictions: %s" \
        [expr {[llength $misses] ? [join [lmap row $misses {join [list [lindex $row 0] [lindex $row 2]] " at "}] {, }] : "none"}]]
    puts [format "forms: wall time %.1f s" $seconds]
}

# the NQS study
proc punvar::cli::study {root arguments} {
    set usage "usage: punvar study \[--attempts FILE\] \[--margins FILE\] \[--fits DIR\] \[--limits FILE\] \[--table FILE\] \[--out DIR\] \[--runs DIR\] \[--kit NAME\] \[--workers N\]"
    set defaults [dict create \
        attempts [file join $root design nqs_attempts.tcl] \
        margins [file join $root design margins.tcl] \
        fits [file join $root build fits] \
        limits [file join $root signoff phase_term.limits.toml] \
        table [file join $root build study nqs_study_tables.rst] \
        out [file join $root build study] \
        runs [file join $root build runs] \
        kit - workers -]
    set values [words $arguments $defaults $usage]
    set options [dict create \
        attempts_path [dict get $values attempts] margins_path [dict get $values margins] \
        fits_folder [dict get $values fits] limits [dict get $values limits] \
        table_path [dict get $values table] out [dict get $values out] runs [dict get $values runs] \
        root $root kit [kit_name [dict get $values kit]] workers [pool_size [dict get $values workers]]]
    lassign [punvar::study::run $options] results chosen seconds
    dict for {name entry} $results {
        set verdicts [dict get $entry verdicts]
        puts "study: $name, [punvar::study::describe [dict get $entry design]]: rows met\
            [llength [dict get $verdicts met]], missed [join [dict get $verdicts missed] {, }]"
    }
    puts "study: best attempt $chosen, drawn, extracted and restored; tables in [dict get $options table_path]"
    puts [format "study: wall time %.1f s" $seconds]
}

# one worker's share of the searches of punvar size
proc punvar::cli::size_part {root arguments} {
    set usage "usage: punvar size-part --margins FILE --fits DIR --limits FILE --jobs FILE --results FILE"
    set values [words $arguments {margins {} fits {} limits {} jobs {} results {}} $usage]
    set context [punvar::size::context [dict create margins_path [dict get $values margins] \
        fits_folder [dict get $values fits] limits [dict get $values limits]]]
    set jobs [punvar::design::read_value [dict get $values jobs] "size jobs" jobs]
    set results [punvar::size::part $context $jobs]
    set channel [open [dict get $values results] w]
    puts $channel [list set results $results]
    close $channel
}

proc punvar::cli::benchmark {root arguments} {
    set values [words $arguments {workers -} "usage: punvar benchmark \[--workers N\]"]
    set workers [pool_size [dict get $values workers]]
    lassign [punvar::benchmark::run $root $workers] text agree
    puts $text
    if {!$agree} {
        error "the table and ngspice bisections do not agree within $punvar::benchmark::agreement_deg deg"
    }
}

proc punvar::cli::sections {root arguments} {
    set usage "usage: punvar sections \[--design FILE\] \[--runs DIR\] \[--kit NAME\] \[--workers N\]"
    set defaults [dict create \
        design [file join $root design phase_term.tcl] \
        runs [file join $root build runs] \
        kit - workers -]
    set values [words $arguments $defaults $usage]
    lassign [punvar::sections::run [dict get $values design] [dict get $values runs] \
        [kit_name [dict get $values kit]] [pool_size [dict get $values workers]]] text - ratio holds
    puts $text
    if {!$holds} {
        lassign $punvar::sections::bounds low high
        error [format "the ratio %.3f lies outside %.1f to %.1f" $ratio $low $high]
    }
}

# the option defaults of "-": as many workers as processors, and the kit
# under PDK_ROOT
proc punvar::cli::pool_size {value} {
    if {$value eq "-"} {
        return [punvar::characterise::workers]
    }
    return $value
}

proc punvar::cli::kit_name {value} {
    return [expr {$value eq "-" ? "" : $value}]
}

# an optional -o OUTPUT and at most one positional argument
proc punvar::cli::output_option {arguments usage} {
    set output {}
    set rest {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {$word eq "-o"} {
            if {[llength $arguments] == 0} {
                error "-o needs a path\n$usage"
            }
            set arguments [lassign $arguments output]
        } elseif {[string match -* $word]} {
            error "unknown option $word\n$usage"
        } else {
            lappend rest $word
        }
    }
    if {[llength $rest] > 1} {
        error $usage
    }
    return [list $output [lindex $rest 0]]
}

proc punvar::cli::schematic {root arguments} {
    lassign [output_option $arguments "usage: punvar schematic \[DESIGN\] \[-o SCH\]"] output path
    if {$path eq ""} {
        set path [file join $root design phase_term.tcl]
    }
    if {$output eq ""} {
        set output [file join $root xschem $punvar::schematic::cell.sch]
    }
    set design [punvar::design::load $path]
    set source [punvar::schematic::relative $root $path]
    set bench [file join $root benches phase_term_rf.sp]
    set control [punvar::schematic::control_section $bench]

    # the symbol and the testbench beside the schematic, named after it
    set stem [file rootname $output]
    punvar::schematic::write $design $source $output
    punvar::schematic::write_symbol $design $source $stem.sym
    punvar::schematic::write_bench [file tail $stem] $control \
        [punvar::schematic::relative $root $bench] ${stem}_tb.sch
}

proc punvar::cli::netlist {root arguments} {
    lassign [output_option $arguments "usage: punvar netlist \[SCH\] \[-o SPICE\]"] output path
    if {$path eq ""} {
        set path [file join $root xschem $punvar::schematic::cell.sch]
    }
    set cell [file rootname [file tail $path]]
    if {$output eq ""} {
        set output [file join $root netlist $cell.spice]
    }
    file mkdir [file dirname $output]
    punvar::schematic::netlist $root $path $output
}

# the Verilog-A model from the Gamma tables of a restored run
proc punvar::cli::model {root arguments} {
    set usage "usage: punvar model \[--restored DIR\] \[--limits FILE\] \[--out FILE\] \[--runs DIR\] \[--kit NAME\] \[--workers N\]"
    set defaults [dict create \
        restored [file join $root build restored] \
        limits [file join $root signoff phase_term.limits.toml] \
        out [file join $root models phase_term.va] \
        runs [file join $root build runs] \
        kit - workers -]
    set values [words $arguments $defaults $usage]
    lassign [punvar::model::run [dict create restored [dict get $values restored] \
        limits [dict get $values limits] out [dict get $values out] runs [dict get $values runs] \
        kit [kit_name [dict get $values kit]] workers [pool_size [dict get $values workers]]]] terms rps
    set ohms [lsort -real [dict values $rps]]
    puts [format "model: %d tables, Rp %.1f to %.1f ohm over the corners; written to %s" \
        [dict size $terms] [lindex $ohms 0] [lindex $ohms end] [dict get $values out]]
}

# the committed model compiled, run through OSDI at every corner against
# the fresh restored runs, and its own terms through Eq. (4) and (5)
proc punvar::cli::model_check {root arguments} {
    set usage "usage: punvar model-check \[--model FILE\] \[--osdi FILE\] \[--restored DIR\] \[--limits FILE\] \[--runs DIR\] \[--workers N\]"
    set defaults [dict create \
        model [file join $root models phase_term.va] \
        osdi [file join $root build model check phase_term.osdi] \
        restored [file join $root build restored] \
        limits [file join $root signoff phase_term.limits.toml] \
        runs [file join $root build runs] \
        workers -]
    set values [words $arguments $defaults $usage]
    dict with values {}
    lassign [punvar::model::check $model $osdi $restored $limits $runs [pool_size $workers]] text holds
    puts $text
    if {!$holds} {
        error "the model misses the restored runs or its own equations beyond the goal"
    }
}

# the CACE datasheet and its templates
proc punvar::cli::datasheet {root arguments} {
    set usage "usage: punvar datasheet \[--limits FILE\] \[--out DIR\]"
    set defaults [dict create \
        limits [file join $root signoff phase_term.limits.toml] \
        out [file join $root cace]]
    set values [words $arguments $defaults $usage]
    foreach name [punvar::datasheet::write $root [dict get $values limits] [dict get $values out]] {
        puts "datasheet: [file join [dict get $values out] $name]"
    }
}

# CACE on the schematic netlist at every locked corner
proc punvar::cli::cace_run {root arguments} {
    set usage "usage: punvar cace-run \[--cace PROGRAM\] \[--limits FILE\] \[--out FILE\] \[--kit NAME\] \[--workers N\]"
    set defaults [dict create \
        cace [file join $root build cace venv bin cace] \
        limits [file join $root signoff phase_term.limits.toml] \
        out [file join $root build cace figures.tcl] \
        kit - workers -]
    set values [words $arguments $defaults $usage]
    lassign [punvar::compare::cace_simulate [dict create root $root cace [dict get $values cace] \
        limits [dict get $values limits] out [dict get $values out] \
        kit [kit_name [dict get $values kit]] workers [pool_size [dict get $values workers]]]] code figures
    puts [format "cace-run: %d corners, CACE exit status %d (%s); figures in %s" [dict size $figures] $code \
        [expr {$code == 0 ? "every row met" : "a row failed"}] [dict get $values out]]
}

# CACE's figures against the rf and leak decks on the same netlist
proc punvar::cli::cace {root arguments} {
    set usage "usage: punvar cace \[--figures FILE\] \[--restored DIR\] \[--limits FILE\]"
    set defaults [dict create \
        figures [file join $root build cace figures.tcl] \
        restored [file join $root build restored] \
        limits [file join $root signoff phase_term.limits.toml]]
    set values [words $arguments $defaults $usage]
    lassign [punvar::compare::cace_run [dict create figures_path [dict get $values figures] \
        restored [dict get $values restored] limits [dict get $values limits]]] text holds
    puts $text
    if {!$holds} {
        error "a CACE figure differs from the deck's on the schematic netlist beyond the goal"
    }
}

# the datasheet's part from committed inputs
proc punvar::cli::datasheet_design {root arguments} {
    set usage "usage: punvar datasheet-design \[--design FILE\] \[--fits DIR\] \[--limits FILE\] \[--cace FILE\] \[--out FILE\]"
    set defaults [dict create \
        design [file join $root design phase_term.tcl] \
        fits [file join $root build fits] \
        limits [file join $root signoff phase_term.limits.toml] \
        cace [file join $root build cace figures.tcl] \
        out [file join $root build views doc phase_term_design.rst]]
    set values [words $arguments $defaults $usage]
    set design [punvar::design::load [dict get $values design]]
    set form [dict get $design form]
    set folder [dict get $values fits]
    set fits [dict create $form [punvar::fits::folder $folder $form]]
    dict set fits resistor [dict get $fits $form resistor]
    set nqs_fits [dict create $form [punvar::fits::folder [file join $folder nqs] $form $folder]]
    set cace [punvar::design::read_data [dict get $values cace] "CACE's figures" cace]
    set path [dict get $values out]
    punvar::schematic::save $path [punvar::datasheet::design_text $design $fits $nqs_fits [dict get $values limits] $cace]
    puts "datasheet-design: $path"
}

# the datasheet's part after the runs
proc punvar::cli::datasheet_runs {root arguments} {
    set usage "usage: punvar datasheet-runs \[--values FILE\] \[--restored DIR\] \[--large FILE\] \[--design FILE\] \[--limits FILE\] \[--out FILE\] \[--plots DIR\] \[--runs DIR\] \[--kit NAME\]"
    set defaults [dict create \
        values [file join $root build signoff phase_term spec values.csv] \
        restored [file join $root build restored] \
        large [file join $root data largesignal.tcl] \
        design [file join $root design phase_term.tcl] \
        limits [file join $root signoff phase_term.limits.toml] \
        out [file join $root build datasheet phase_term_runs.rst] \
        plots [file join $root build datasheet plots] \
        runs [file join $root build runs] \
        kit -]
    set values [words $arguments $defaults $usage]
    lassign [punvar::datasheet::runs_text [dict get $values values] [dict get $values restored] \
        [dict get $values large] [dict get $values limits] [punvar::design::load [dict get $values design]] \
        [dict get $values runs] \
        [punvar::ngspice::kit_library [kit_name [dict get $values kit]]]] text least extra gamma
    punvar::schematic::save [dict get $values out] $text
    set names [lmap corner [punvar::corners::read [dict get $values limits]] {dict get $corner name}]
    punvar::datasheet::write_plots $gamma $names $least [dict get $values plots]
    puts [format "datasheet-runs: %s; the least extra capacitance at rf, %.1f fF, at %s" \
        [dict get $values out] [expr {$extra * 1e15}] $least]
}

# the committed after-run datasheet against the fresh runs
proc punvar::cli::datasheet_check {root arguments} {
    set usage "usage: punvar datasheet-check \[--committed FILE\] \[--values FILE\] \[--restored DIR\] \[--large FILE\] \[--design FILE\] \[--limits FILE\] \[--runs DIR\] \[--kit NAME\]"
    set defaults [dict create \
        committed [file join $root doc phase_term_runs.rst] \
        large [file join $root data largesignal.tcl] \
        design [file join $root design phase_term.tcl] \
        values [file join $root build signoff phase_term spec values.csv] \
        restored [file join $root build restored] \
        limits [file join $root signoff phase_term.limits.toml] \
        runs [file join $root build runs] \
        kit -]
    set values [words $arguments $defaults $usage]
    lassign [punvar::compare::datasheet_check [dict create root $root \
        committed_path [dict get $values committed] values_path [dict get $values values] \
        design_path [dict get $values design] \
        restored [dict get $values restored] large_path [dict get $values large] limits [dict get $values limits] \
        runs [dict get $values runs] fresh_path [file join $root build datasheet phase_term_runs.rst] \
        kit [kit_name [dict get $values kit]]]] text holds
    puts $text
    if {!$holds} {
        error "the after-run datasheet is stale, or its extra capacitance misses the phase range limit"
    }
}

# the detector sized over the corners, its design file, schematic and the
# search's tables
proc punvar::cli::detector {root arguments} {
    set usage "usage: punvar detector \[--block FILE\] \[--limits FILE\] \[--design FILE\] \[--schematic FILE\] \[--table FILE\] \[--runs DIR\] \[--kit NAME\] \[--workers N\]"
    set defaults [dict create \
        block [file join $root netlist phase_term.spice] \
        limits [file join $root signoff phase_term.limits.toml] \
        design [file join $root build views design detector.tcl] \
        schematic [file join $root build views xschem detector.sch] \
        table [file join $root build views doc detector_sizing.rst] \
        runs [file join $root build runs] \
        kit - workers -]
    set values [words $arguments $defaults $usage]
    set start [clock milliseconds]
    set block [dict get $values block]
    if {![file readable $block]} {
        error "the block's netlist $block can't be read"
    }
    set workers [pool_size [dict get $values workers]]
    lassign [punvar::detector::search [dict create block $block limits [dict get $values limits] \
        runs [file join [dict get $values runs] detector_search] kit [kit_name [dict get $values kit]] \
        workers $workers]] design figures results count
    set path [dict get $values design]
    set source [punvar::schematic::relative $root $path]
    if {[string match build/views/* $source]} {
        set source [string range $source [string length build/views/] end]
    }
    punvar::schematic::save $path [punvar::detector::design_text $design \
        "a search on [punvar::schematic::relative $root $block] at every locked corner"]
    punvar::schematic::write_detector $design $source [dict get $values schematic]
    punvar::schematic::save [dict get $values table] [punvar::detector::sizing_text $design $figures $results \
        [punvar::schematic::relative $root $block]]
    foreach result $results {
        lassign $result load candidate - worst meets
        puts [format "detector: load L %s um, R_REF %s um: worst %.2f fF, %.2f nA, %.2f mV, %s us  %s" $load \
            [dict get $candidate rref_l] [lindex [dict get $worst cin_ff] 0] [lindex [dict get $worst supply_na] 0] \
            [lindex [dict get $worst step_mv] 0] [punvar::detector::formatted [lindex [dict get $worst rise_us] 0] %.2f] \
            [expr {$meets ? "met" : "missed"}]]
    }
    puts [format "detector: load L %s um and R_REF %s um written to %s; %d ngspice runs on %d workers in %.1f s" \
        [dict get $design p_l] [dict get $design rref_l] $path $count $workers \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# the detector's benches at every corner with the restored block, run and
# written as the tables of doc/detector_tables.rst, or held against them
proc punvar::cli::detector_bench {root arguments command} {
    set usage "usage: punvar $command \[--restored FILE\] \[--netlist FILE\] \[--limits FILE\] \[--committed FILE\] \[--out FILE\] \[--runs DIR\] \[--kit NAME\] \[--workers N\]"
    set defaults [dict create \
        restored [file join $root build restored phase_term.spice] \
        netlist [file join $root netlist detector.spice] \
        limits [file join $root signoff phase_term.limits.toml] \
        committed [file join $root doc detector_tables.rst] \
        out [file join $root build detector detector_tables.rst] \
        runs [file join $root build runs] \
        kit - workers -]
    set values [words $arguments $defaults $usage]
    set start [clock milliseconds]
    set committed [expr {$command eq "detector-check" ? [dict get $values committed] : ""}]
    lassign [punvar::compare::detector_run [dict create restored [dict get $values restored] \
        netlist [dict get $values netlist] limits [dict get $values limits] committed $committed \
        runs [dict get $values runs] kit [kit_name [dict get $values kit]] \
        workers [pool_size [dict get $values workers]]]] text tables holds
    punvar::schematic::save [dict get $values out] $tables
    puts $text
    puts [format "%s: tables in %s; wall time %.1f s" $command [dict get $values out] \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
    if {!$holds} {
        error "a target is missed, the hand calculation disagrees or the committed tables are stale"
    }
}

proc punvar::cli::detector_runs {root arguments} {
    detector_bench $root $arguments detector-runs
}

proc punvar::cli::detector_check {root arguments} {
    detector_bench $root $arguments detector-check
}

# the benches' output step against a direct carrier run at one corner
proc punvar::cli::detector_envelope {root arguments} {
    set usage "usage: punvar detector-envelope \[--corner NAME\] \[--vctl VOLTS\] \[--restored FILE\] \[--netlist FILE\] \[--limits FILE\] \[--runs DIR\] \[--kit NAME\]"
    set defaults [dict create \
        corner tt vctl 3.3 \
        restored [file join $root build restored phase_term.spice] \
        netlist [file join $root netlist detector.spice] \
        limits [file join $root signoff phase_term.limits.toml] \
        runs [file join $root build runs] \
        kit -]
    set values [words $arguments $defaults $usage]
    set start [clock milliseconds]
    lassign [punvar::compare::detector_envelope [dict create corner [dict get $values corner] \
        vctl [dict get $values vctl] restored [dict get $values restored] netlist [dict get $values netlist] \
        limits [dict get $values limits] runs [dict get $values runs] kit [kit_name [dict get $values kit]]]] text holds
    puts "detector-envelope: $text"
    puts [format "detector-envelope: wall time %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
    if {!$holds} {
        error "the carrier run has not settled or differs from the benches' step beyond the agreement"
    }
}

# the large-signal study: the calibration, the comparison with the rf deck
# and the largest available power per corner
proc punvar::cli::largesignal {root arguments} {
    set usage "usage: punvar largesignal \[--restored FILE\] \[--limits FILE\] \[--corners NAMES\] \[--check NAMES\] \[--committed FILE|-\] \[--out DIR\] \[--runs DIR\] \[--kit NAME\] \[--workers N\]"
    set defaults [dict create \
        restored [file join $root build restored phase_term.spice] \
        limits [file join $root signoff phase_term.limits.toml] \
        corners tt,sf_hot,worst \
        check tt \
        committed - \
        out [file join $root build largesignal] \
        runs [file join $root build runs] \
        kit - workers -]
    set values [words $arguments $defaults $usage]
    lassign [punvar::largesignal::run [dict create root $root \
        netlist [dict get $values restored] limits_path [dict get $values limits] \
        corner_names [split [dict get $values corners] ,] check_names [split [dict get $values check] ,] \
        committed [expr {[dict get $values committed] eq "-" ? "" : [dict get $values committed]}] \
        out [dict get $values out] runs [dict get $values runs] \
        kit [kit_name [dict get $values kit]] workers [pool_size [dict get $values workers]]]] text holds
    puts $text
    if {!$holds} {
        error "the calibration, the comparison with the rf deck, a corner's lowest power or the committed study fails"
    }
}

proc punvar::cli::largesignal_hold {root arguments} {
    set usage "usage: punvar largesignal-hold \[--restored FILE\] \[--limits FILE\] \[--corner NAME\] \[--power DBM\] \[--periods N\] \[--runs DIR\] \[--kit NAME\] \[--workers N\]"
    set defaults [dict create \
        restored [file join $root build restored phase_term.spice] \
        limits [file join $root signoff phase_term.limits.toml] \
        corner sf_hot power -6 periods 1200 \
        runs [file join $root build runs] \
        kit - workers -]
    set values [words $arguments $defaults $usage]
    if {![string is integer -strict [dict get $values power]]} {
        error "the power must be whole dBm, not [dict get $values power]"
    }
    lassign [punvar::largesignal::hold [dict create root $root \
        netlist [dict get $values restored] limits_path [dict get $values limits] \
        corner_name [dict get $values corner] power [dict get $values power] periods [dict get $values periods] \
        runs [dict get $values runs] kit [kit_name [dict get $values kit]] \
        workers [pool_size [dict get $values workers]]]] text deg db
    puts $text
    puts [format "largesignal-hold: the study within %.3f deg and %.4f dB of the held points" $deg $db]
}

proc punvar::cli::largesignal_forms {root arguments} {
    set usage "usage: punvar largesignal-forms \[--forms NAMES\] \[--lumped DIR\] \[--limits FILE\] \[--table FILE\] \[--out DIR\] \[--runs DIR\] \[--kit NAME\] \[--workers N\]"
    set defaults [dict create \
        forms [join $punvar::size::forms ,] \
        lumped [file join $root build forms] \
        limits [file join $root signoff phase_term.limits.toml] \
        table [file join $root build largesignal-forms forms_large_tables.rst] \
        out [file join $root build largesignal-forms] \
        runs [file join $root build runs largesignal-forms] \
        kit - workers -]
    set values [words $arguments $defaults $usage]
    puts [punvar::largesignal::forms [dict create root $root names [split [dict get $values forms] ,] \
        forms_folder [dict get $values lumped] limits_path [dict get $values limits] \
        out [dict get $values out] runs [dict get $values runs] \
        kit [kit_name [dict get $values kit]] workers [pool_size [dict get $values workers]]]]
    set table [punvar::largesignal::forms_table [dict get $values out]]
    punvar::schematic::save [dict get $values table] ".. generated by punvar largesignal-forms, do not edit\n\n$table"
    puts "largesignal-forms: [dict get $values table]"
}
