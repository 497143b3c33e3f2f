package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require punvar

set folder [file join $root build tests equations]
set omega [expr {2 * acos(-1) * 2.44e9}]

proc within {tolerance expected actual} {
    expr {abs($expected - $actual) <= $tolerance}
}

source [file join $root tests command.tcl]

# Gamma of Z against Z0 written out directly, for Rp parallel to Rs + jX
proc direct_gamma {rs rp x z0} {
    set branch [list $rs $x]
    if {$rp eq "none"} {
        set z $branch
    } else {
        set z [punvar::complex::div [punvar::complex::mul [list $rp 0.0] $branch] \
            [punvar::complex::add [list $rp 0.0] $branch]]
    }
    return [punvar::complex::div [punvar::complex::sub $z [list $z0 0.0]] \
        [punvar::complex::add $z [list $z0 0.0]]]
}

# difference of two phases folded into -180 to 180 deg
proc phase_difference {a b} {
    set d [expr {fmod($a - $b, 360.0)}]
    if {$d > 180.0} {
        set d [expr {$d - 360.0}]
    } elseif {$d < -180.0} {
        set d [expr {$d + 360.0}]
    }
    return $d
}

set reactances {-2000 -500 -100 -50 -10 -1e-3 0 1e-3 10 50 100 500 2000}

# complex helper

test equations-complex-1 {products and quotients of a known pair} -body {
    set a {3.0 4.0}
    set b {1.0 -2.0}
    list [punvar::complex::mul $a $b] [punvar::complex::div $a $b] \
        [punvar::complex::abs2 $a] [punvar::complex::arg_deg {0.0 -1.0}]
} -result {{11.0 -2.0} {-1.0 2.0} 25.0 -90.0}

test equations-complex-2 {division by zero fails} -body {
    punvar::complex::div {1.0 1.0} {0.0 0.0}
} -returnCodes error -result {complex division by zero}

test equations-complex-3 {the argument of zero fails} -body {
    punvar::complex::arg_deg {0.0 0.0}
} -returnCodes error -result {the argument of zero is undefined}

# Eq. (7)

test equations-rp-1 {Eq. (7) gives 1002.5 ohm for Rs = 2.5 ohm} -body {
    format %.1f [punvar::rtps::optimum_rp 2.5]
} -result 1002.5

test equations-rp-2 {Eq. (7) gives 560.0 ohm for Rs = 4.5 ohm} -body {
    format %.1f [punvar::rtps::optimum_rp 4.5]
} -result 560.0

# Rs Rp^2 - Z0^2 Rp - Rs Z0^2 = 0 is Eq. (6) cleared of its denominators
test equations-rp-3 {Eq. (7) solves Eq. (6) over four decades of Rs and two Z0} -body {
    set worst 0.0
    foreach z0 {50.0 75.0} {
        foreach rs {0.01 0.1 1.0 2.5 4.5 10.0 30.0 100.0} {
            set rp [punvar::rtps::optimum_rp $rs $z0]
            set polynomial [expr {($rs * $rp * $rp - $z0 * $z0 * $rp - $rs * $z0 * $z0) / ($rs * $rp * $rp)}]
            set worst [expr {max($worst, abs($polynomial), abs([punvar::rtps::balance $rs $rp $z0]))}]
        }
    }
    expr {$worst < 1e-12}
} -result 1

test equations-rp-4 {Eq. (6) is not met a little away from the Rp of Eq. (7)} -body {
    set rp [punvar::rtps::optimum_rp 2.5]
    list [expr {abs([punvar::rtps::balance 2.5 [expr {$rp * 1.01}]]) > 1e-5}] \
        [expr {abs([punvar::rtps::balance 2.5 [expr {$rp * 0.99}]]) > 1e-5}]
} -result {1 1}

# Eq. (8)

test equations-loss-1 {Eq. (8) at Rs = 2.5 and 4.5 ohm, by hand} -body {
    list [format %.4f [punvar::rtps::constant_loss_db 2.5]] [format %.4f [punvar::rtps::constant_loss_db 4.5]]
} -result {0.8671 1.5551}

test equations-loss-2 {Eq. (8) equals ((Rp - Z0) / (Rp + Z0))^2 at the Rp of Eq. (7)} -body {
    set worst 0.0
    foreach rs {0.1 2.5 4.5 8.8 30.0} {
        set rp [punvar::rtps::optimum_rp $rs]
        set expected [expr {(($rp - 50.0) / ($rp + 50.0)) ** 2}]
        set worst [expr {max($worst, abs([punvar::rtps::constant_loss $rs] - $expected))}]
    }
    expr {$worst < 1e-12}
} -result 1

test equations-loss-3 {the mean loss stays within 3 dB only below about 8.8 ohm} -body {
    list [expr {[punvar::rtps::constant_loss_db 8.79] < 3.0}] [expr {[punvar::rtps::constant_loss_db 8.81] > 3.0}]
} -result {1 1}

# Eq. (1), (2), (4) and (5) against direct evaluation

test equations-gamma-1 {Eq. (1) equals (Z - Z0) / (Z + Z0) with Z = Rs + jX} -body {
    set worst 0.0
    foreach rs {0.0 2.5 30.0} {
        foreach x $::reactances {
            set d [punvar::complex::sub [punvar::rtps::gamma_type1 $rs $x] [direct_gamma $rs none $x 50.0]]
            set worst [expr {max($worst, abs([lindex $d 0]), abs([lindex $d 1]))}]
        }
    }
    expr {$worst < 1e-12}
} -result 1

test equations-gamma-2 {Eq. (4) equals (Z - Z0) / (Z + Z0) with Z = Rp || (Rs + jX)} -body {
    set worst 0.0
    foreach {rs rp} {0.0 1000.0 2.5 1002.5 4.5 560.0 10.0 30.0 2.5 50.0} {
        foreach x $::reactances {
            set d [punvar::complex::sub [punvar::rtps::gamma_type2 $rs $rp $x] [direct_gamma $rs $rp $x 50.0]]
            set worst [expr {max($worst, abs([lindex $d 0]), abs([lindex $d 1]))}]
        }
    }
    expr {$worst < 1e-12}
} -result 1

test equations-phase-1 {Eq. (2) lags the phase of Eq. (1) by exactly 90 deg} -body {
    set worst 0.0
    foreach rs {0.0 2.5 30.0} {
        foreach x $::reactances {
            set arg [punvar::complex::arg_deg [direct_gamma $rs none $x 50.0]]
            set d [phase_difference [punvar::rtps::phase_type1_deg $rs $x] [expr {$arg - 90.0}]]
            set worst [expr {max($worst, abs($d))}]
        }
    }
    expr {$worst < 1e-9}
} -result 1

test equations-phase-2 {Eq. (5) lags the phase of Eq. (4) by exactly 90 deg} -body {
    set worst 0.0
    foreach {rs rp} {0.0 1000.0 2.5 1002.5 4.5 560.0 10.0 30.0 2.5 50.0} {
        foreach x $::reactances {
            set arg [punvar::complex::arg_deg [direct_gamma $rs $rp $x 50.0]]
            set d [phase_difference [punvar::rtps::phase_type2_deg $rs $rp $x] [expr {$arg - 90.0}]]
            set worst [expr {max($worst, abs($d))}]
        }
    }
    expr {$worst < 1e-9}
} -result 1

test equations-phase-3 {Eq. (5) tends to Eq. (2) as Rp grows} -body {
    set x -80.0
    within 1e-4 [punvar::rtps::phase_type1_deg 2.5 $x] [punvar::rtps::phase_type2_deg 2.5 1e9 $x]
} -result 1

test equations-reactance-1 {the series reactance with and without L} -body {
    set c 1.3e-12
    set l 2e-9
    list [within 1e-9 [expr {-1.0 / ($::omega * $c)}] [punvar::rtps::reactance 2.44e9 0 $c]] \
        [within 1e-9 [expr {$::omega * $l - 1.0 / ($::omega * $c)}] [punvar::rtps::reactance 2.44e9 $l $c]]
} -result {1 1}

# |Gamma|^2 with the balancing Rp

test equations-flat-1 {with the Rp of Eq. (7), |Gamma|^2 equals Eq. (8) at every X} -body {
    set result {}
    foreach rs {2.5 4.5} {
        set rp [punvar::rtps::optimum_rp $rs]
        set worst 0.0
        foreach x $::reactances {
            set power [punvar::complex::abs2 [punvar::rtps::gamma_type2 $rs $rp $x]]
            set worst [expr {max($worst, abs($power - [punvar::rtps::constant_loss $rs]))}]
        }
        lappend result [expr {$worst < 1e-12}]
    }
    set result
} -result {1 1}

test equations-flat-2 {with L and C over a decade through resonance, the loss stays at Eq. (8)} -body {
    set rp [punvar::rtps::optimum_rp 2.5]
    set losses {}
    for {set k 0} {$k <= 10} {incr k} {
        set c [expr {0.4e-12 * 10 ** ($k / 10.0)}]
        set power [punvar::complex::abs2 [punvar::rtps::gamma_type2 2.5 $rp [punvar::rtps::reactance 2.44e9 3e-9 $c]]]
        lappend losses [expr {-10 * log10($power)}]
    }
    set sorted [lsort -real $losses]
    list [expr {[lindex $sorted end] - [lindex $sorted 0] < 1e-9}] \
        [within 1e-9 [punvar::rtps::constant_loss_db 2.5] [lindex $sorted 0]]
} -result {1 1}

test equations-flat-3 {half the balancing Rp leaves the loss varying by over 0.1 dB} -body {
    set rp [expr {[punvar::rtps::optimum_rp 2.5] / 2}]
    set losses {}
    foreach x $::reactances {
        lappend losses [expr {-10 * log10([punvar::complex::abs2 [punvar::rtps::gamma_type2 2.5 $rp $x]])}]
    }
    set sorted [lsort -real $losses]
    expr {[lindex $sorted end] - [lindex $sorted 0] > 0.1}
} -result 1

# Eq. (9)

# With Rs = 0 and no Rp the best range for a ratio r is 2 (2 atan(sqrt(r)) - 90 deg),
# reached when the geometric mean of the two reactances is Z0.
test equations-range-1 {Eq. (9) for a lossless ratio of 4 centred on Z0, against the closed form} -body {
    set centre [expr {1.0 / ($::omega * 50.0)}]
    set cmin [expr {$centre / 2}]
    set cmax [expr {$centre * 2}]
    set expected [expr {2 * (2 * atan(2.0) * 180 / acos(-1) - 90)}]
    list [within 1e-9 $expected [punvar::rtps::phase_range_type1_deg 0 0 $cmax $cmin 2.44e9]] \
        [within 1e-9 $expected [punvar::rtps::phase_range_type1_deg 0 0 $cmin $cmax 2.44e9]]
} -result {1 1}

test equations-range-2 {Eq. (9) for Type 2 with L, Cmax and Cmin in both orders} -body {
    set forward [punvar::rtps::phase_range_type2_deg 4.5 560.0 1e-9 2.0e-12 0.7e-12 2.44e9]
    set backward [punvar::rtps::phase_range_type2_deg 4.5 560.0 1e-9 0.7e-12 2.0e-12 2.44e9]
    set x1 [punvar::rtps::reactance 2.44e9 1e-9 2.0e-12]
    set x2 [punvar::rtps::reactance 2.44e9 1e-9 0.7e-12]
    set direct [phase_difference [punvar::complex::arg_deg [direct_gamma 4.5 560.0 $x1 50.0]] \
        [punvar::complex::arg_deg [direct_gamma 4.5 560.0 $x2 50.0]]]
    list [expr {$forward == $backward}] [within 1e-9 [expr {abs($direct)}] $forward] [expr {$forward > 10}]
} -result {1 1 1}

test equations-range-3 {equal capacitances give no range} -body {
    punvar::rtps::phase_range_type2_deg 2.5 1002.5 0 1e-12 1e-12 2.44e9
} -result 0.0

# validity limits

test equations-limit-1 {Rs just below zero fails, zero holds, in Eq. (1) and (4)} -body {
    list [catch {punvar::rtps::gamma_type1 -1e-12 -50} m1] $m1 \
        [catch {punvar::rtps::gamma_type2 -1e-12 1000 -50} m2] $m2 \
        [catch {punvar::rtps::gamma_type2 0 1000 -50}]
} -result {1 {Rs must not be negative, got -1e-12 ohm} 1 {Rs must not be negative, got -1e-12 ohm} 0}

test equations-limit-2 {Rs of zero fails in Eq. (7) and (8), a small Rs holds} -body {
    list [catch {punvar::rtps::optimum_rp 0} m1] $m1 [catch {punvar::rtps::constant_loss 0} m2] $m2 \
        [catch {punvar::rtps::optimum_rp 1e-9}] [catch {punvar::rtps::constant_loss 1e-9}]
} -result {1 {Rs must be greater than 0 ohm, got 0} 1 {Rs must be greater than 0 ohm, got 0} 0 0}

test equations-limit-3 {Z0 of zero fails in every equation} -body {
    set codes {}
    foreach call {
        {punvar::rtps::gamma_type1 2.5 -50 0}
        {punvar::rtps::phase_type1_deg 2.5 -50 0}
        {punvar::rtps::gamma_type2 2.5 1000 -50 0}
        {punvar::rtps::phase_type2_deg 2.5 1000 -50 0}
        {punvar::rtps::balance 2.5 1000 0}
        {punvar::rtps::optimum_rp 2.5 0}
        {punvar::rtps::constant_loss 2.5 0}
        {punvar::rtps::phase_range_type1_deg 2.5 0 2e-12 1e-12 2.44e9 0}
        {punvar::rtps::phase_range_type2_deg 2.5 1000 0 2e-12 1e-12 2.44e9 0}
    } {
        lappend codes [catch $call message] [string match "Z0 must be greater than 0 ohm*" $message]
    }
    lsort -unique $codes
} -result 1

test equations-limit-4 {Rp of zero fails, a small Rp holds} -body {
    list [catch {punvar::rtps::gamma_type2 2.5 0 -50} m] $m [catch {punvar::rtps::gamma_type2 2.5 1e-9 -50}]
} -result {1 {Rp must be greater than 0 ohm, got 0} 0}

test equations-limit-5 {C and frequency of zero and a negative L fail, L of zero holds} -body {
    list [catch {punvar::rtps::reactance 2.44e9 0 0} m1] $m1 \
        [catch {punvar::rtps::reactance 0 0 1e-12} m2] $m2 \
        [catch {punvar::rtps::reactance 2.44e9 -1e-18 1e-12} m3] $m3 \
        [catch {punvar::rtps::reactance 2.44e9 0 1e-12}]
} -result {1 {C must be greater than 0 F, got 0} 1 {frequency must be greater than 0 Hz, got 0} 1 {L must not be negative, got -1e-18 H} 0}

test equations-limit-6 {Eq. (2) fails just past Rs = Z0 and holds just below} -body {
    list [catch {punvar::rtps::phase_type1_deg 50.000001 -50} m] $m \
        [catch {punvar::rtps::phase_type1_deg 49.999999 -50}]
} -result {1 {Eq. (2) holds only for Rs below Z0 (50.0 ohm), got Rs = 50.000001 ohm} 0}

# Rs Rp - Rs Z0 - Rp Z0 changes sign at Rs = Rp Z0 / (Rp - Z0), 52.6316 ohm for Rp = 1 kohm
test equations-limit-7 {Eq. (5) fails just past its sign limit and holds just below} -body {
    set limit [expr {1000.0 * 50.0 / 950.0}]
    list [catch {punvar::rtps::phase_type2_deg [expr {$limit * (1 + 1e-9)}] 1000 -50} m] \
        [string match {Eq. (5) holds only while Rs Rp - Rs Z0 - Rp Z0 is negative*} $m] \
        [catch {punvar::rtps::phase_type2_deg [expr {$limit * (1 - 1e-9)}] 1000 -50}]
} -result {1 1 0}

test equations-limit-8 {not a number, NaN, infinity and hexadecimal fail} -body {
    set messages {}
    foreach value {abc nan Inf 0x10 {} 1e400} {
        catch {punvar::rtps::optimum_rp $value} message
        lappend messages $message
    }
    join $messages \n
} -result {Rs must be a number, got "abc"
Rs must be a number, got "nan"
Rs must be a number, got "Inf"
Rs must be a number, got "0x10"
Rs must be a number, got ""
Rs 1e400 is out of range}

# commands

test equations-cli-1 {punvar rp for Rs = 2.5 and 4.5 ohm} -body {
    list [punvar_command rp --rs 2.5] [punvar_command rp --rs 4.5]
} -result {{0 {Rp = 1002.5 ohm} {}} {0 {Rp = 560.0 ohm} {}}}

test equations-cli-2 {punvar loss for Rs = 2.5 and 4.5 ohm} -body {
    list [punvar_command loss --rs 2.5] [punvar_command loss --rs 4.5]
} -result {{0 {loss = 0.8671 dB} {}} {0 {loss = 1.5551 dB} {}}}

test equations-cli-3 {Z0 given explicitly} -body {
    list [punvar_command rp --z0 50 --rs 2.5] [punvar_command rp --rs 2.5 --z0 75]
} -result {{0 {Rp = 1002.5 ohm} {}} {0 {Rp = 2252.5 ohm} {}}}

test equations-cli-4 {punvar range, lossless ratio of 4 centred on Z0, both orders} -body {
    set centre [expr {1.0 / ($::omega * 50.0)}]
    list [punvar_command range --rs 0 --cmin [expr {$centre / 2}] --cmax [expr {$centre * 2}]] \
        [punvar_command range --rs 0 --cmin [expr {$centre * 2}] --cmax [expr {$centre / 2}]]
} -result {{0 {phase range = 73.740 deg} {}} {0 {phase range = 73.740 deg} {}}}

test equations-cli-5 {punvar range with Rp and L} -body {
    punvar_command range --rs 4.5 --rp 560 --l 1e-9 --cmin 0.7e-12 --cmax 2.0e-12 --freq 2.44e9
} -result [list 0 [format "phase range = %.3f deg" \
    [punvar::rtps::phase_range_type2_deg 4.5 560.0 1e-9 2.0e-12 0.7e-12 2.44e9]] {}]

test equations-cli-bad-1 {Rs of zero and below fails} -body {
    list [punvar_command rp --rs 0] [punvar_command loss --rs -2.5]
} -result {{1 {} {punvar rp: Rs must be greater than 0 ohm, got 0}} {1 {} {punvar loss: Rs must be greater than 0 ohm, got -2.5}}}

test equations-cli-bad-2 {Z0 of zero and below fails} -body {
    list [punvar_command rp --rs 2.5 --z0 0] [punvar_command loss --rs 2.5 --z0 -50]
} -result {{1 {} {punvar rp: Z0 must be greater than 0 ohm, got 0}} {1 {} {punvar loss: Z0 must be greater than 0 ohm, got -50}}}

test equations-cli-bad-3 {a value that is not a number fails} -body {
    list [punvar_command rp --rs two] [punvar_command loss --rs nan] [punvar_command rp --rs 2.5 --z0 50ohm]
} -result {{1 {} {punvar rp: --rs must be a number, got "two"}} {1 {} {punvar loss: --rs must be a number, got "nan"}} {1 {} {punvar rp: --z0 must be a number, got "50ohm"}}}

test equations-cli-bad-5 {missing value, missing option, unknown option, repeated option and a bare word} -body {
    set first {}
    foreach arguments {{rp --rs} {loss} {rp --rs 2.5 --rp 1000} {loss --rs 2.5 --rs 4.5} {rp 2.5}
            {range --rs 2.5 --cmin 1e-12}} {
        lassign [punvar_command {*}$arguments] status stdout stderr
        lappend first $status [lindex [split $stderr \n] 0]
    }
    join $first \n
} -result {1
punvar rp: --rs needs a value
1
punvar loss: --rs is required
1
punvar rp: unknown option --rp
1
punvar loss: --rs is given twice
1
punvar rp: unexpected argument "2.5"
1
punvar range: --cmax is required}

test equations-cli-bad-6 {punvar range past the limit of Eq. (2)} -body {
    punvar_command range --rs 60 --cmin 1e-12 --cmax 2e-12
} -result {1 {} {punvar range: Eq. (2) holds only for Rs below Z0 (50.0 ohm), got Rs = 60.0 ohm}}

# independent solution of Eq. (6)

test equations-sympy {sympy solves Eq. (6) and agrees with punvar rp and punvar loss} -body {
    set output [exec python3 [file join $root tests equations_sympy.py] 2>@1]
    regexp -all -line {^Rs = \S+ ohm: .* agree$} $output
} -result 2

# ideal R, C termination in ngspice

proc ideal_run {} {
    global root folder ideal_rp
    set run [file join $folder ideal]
    file delete -force $run
    file mkdir $run
    lassign [punvar_command rp --rs 2.5] status stdout stderr
    if {$status != 0 || ![regexp {^Rp = (\S+) ohm$} $stdout -> rp]} {
        error "punvar rp gave \"$stdout\" \"$stderr\""
    }
    set ideal_rp $rp
    set channel [open [file join $root tests cases equations ideal_termination.sp]]
    set lines [split [read $channel] \n]
    close $channel
    set channel [open [file join $run deck.sp] w]
    puts $channel [join [linsert $lines 1 ".param rp = $rp"] \n]
    close $channel
    set here [pwd]
    cd $run
    try {
        exec ngspice -b deck.sp > run.log 2>@1
    } finally {
        cd $here
    }

    # cap, Re and Im of Gamma a line
    set channel [open [file join $run gamma.txt]]
    set lines [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    set table {}
    foreach line $lines {
        if {[llength $line] != 3} {
            error "ideal termination: unexpected line \"$line\""
        }
        lappend table $line
    }
    return $table
}
set ideal [ideal_run]

test equations-ideal-1 {ngspice: |Gamma|^2 over C is flat within 0.001 dB and equals Eq. (8)} -body {
    set losses {}
    foreach row $ideal {
        lassign $row c re im
        lappend losses [expr {-10 * log10($re * $re + $im * $im)}]
    }
    set sorted [lsort -real $losses]
    set expected [punvar::rtps::constant_loss_db 2.5]
    list [llength $losses] [expr {[lindex $sorted end] - [lindex $sorted 0] <= 0.001}] \
        [within 0.001 $expected [lindex $sorted 0]] [within 0.001 $expected [lindex $sorted end]]
} -result {11 1 1 1}

test equations-ideal-2 {ngspice: the phase of Gamma less 90 deg equals Eq. (5) at three capacitances} -body {
    set rp $::ideal_rp
    set result {}
    foreach index {0 5 10} {
        lassign [lindex $ideal $index] c re im
        set simulated [expr {atan2($im, $re) * 180 / acos(-1) - 90}]
        set predicted [punvar::rtps::phase_type2_deg 2.5 $rp [punvar::rtps::reactance 2.44e9 0 $c]]
        lappend result [expr {abs([phase_difference $simulated $predicted]) <= 0.1}]
    }
    set result
} -result {1 1 1}

test equations-ideal-3 {ngspice: the decade of C spans the phase range of Eq. (9)} -body {
    set rp $::ideal_rp
    lassign [lindex $ideal 0] c1 re1 im1
    lassign [lindex $ideal end] c2 re2 im2
    set simulated [expr {abs([phase_difference [expr {atan2($im1, $re1) * 180 / acos(-1)}] \
        [expr {atan2($im2, $re2) * 180 / acos(-1)}]])}]
    within 0.1 [punvar::rtps::phase_range_type2_deg 2.5 $rp 0 $c1 $c2 2.44e9] $simulated
} -result 1

cleanupTests
