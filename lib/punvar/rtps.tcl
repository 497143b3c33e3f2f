namespace eval punvar::rtps {
    variable degrees_per_radian [expr {180.0 / acos(-1.0)}]

    namespace export finite real reactance gamma_type1 phase_type1_deg gamma_type2 \
        phase_type2_deg balance optimum_rp constant_loss constant_loss_db \
        phase_range_type1_deg phase_range_type2_deg
}

# A plain decimal with an optional exponent, finite. [string is double]
# alone would let nan, inf and hexadecimal through.
proc punvar::rtps::finite {value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return 0
    }
    return [expr {abs(double($value)) <= 1.7976931348623157e308}]
}

proc punvar::rtps::real {name value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return -code error -errorcode {PUNVAR RTPS VALUE} \
            "$name must be a number, got \"$value\""
    }
    if {![finite $value]} {
        return -code error -errorcode {PUNVAR RTPS VALUE} \
            "$name $value is out of range"
    }
    return [expr {double($value)}]
}

proc punvar::rtps::positive {name value unit} {
    set number [real $name $value]
    if {$number <= 0.0} {
        return -code error -errorcode {PUNVAR RTPS VALUE} \
            "$name must be greater than 0 $unit, got $value"
    }
    return $number
}

proc punvar::rtps::not_negative {name value unit} {
    set number [real $name $value]
    if {$number < 0.0} {
        return -code error -errorcode {PUNVAR RTPS VALUE} \
            "$name must not be negative, got $value $unit"
    }
    return $number
}

# X = omega L - 1 / (omega C), the reactance of the series branch
proc punvar::rtps::reactance {freq l c} {
    set freq [positive frequency $freq Hz]
    set l [not_negative L $l H]
    set c [positive C $c F]
    set omega [expr {2.0 * acos(-1.0) * $freq}]
    return [expr {$omega * $l - 1.0 / ($omega * $c)}]
}

# Eq. (1)
proc punvar::rtps::gamma_type1 {rs x {z0 50.0}} {
    set rs [not_negative Rs $rs ohm]
    set x [real X $x]
    set z0 [positive Z0 $z0 ohm]
    return [punvar::complex::div [list [expr {$rs - $z0}] $x] [list [expr {$rs + $z0}] $x]]
}

# Eq. (2) and (5) give the phase of -j Gamma, the transmission through a
# quadrature hybrid closed by two equal loads, so they lag the phase of Gamma
# by 90 deg. Their atan form is that phase only while the real part of the
# numerator of Eq. (1) or (4) is negative; past that it is 180 deg off, so
# the procedures refuse it.
proc punvar::rtps::phase_type1_deg {rs x {z0 50.0}} {
    variable degrees_per_radian
    set rs [not_negative Rs $rs ohm]
    set x [real X $x]
    set z0 [positive Z0 $z0 ohm]
    if {$rs >= $z0} {
        return -code error -errorcode {PUNVAR RTPS LIMIT} \
            "Eq. (2) holds only for Rs below Z0 ($z0 ohm), got Rs = $rs ohm"
    }
    return [expr {90.0 + $degrees_per_radian
        * (atan($x / ($rs - $z0)) - atan($x / ($rs + $z0)))}]
}

# real parts of the numerator and denominator of Eq. (4)
proc punvar::rtps::real_parts {rs rp z0} {
    return [list [expr {$rs * $rp - $rs * $z0 - $rp * $z0}] [expr {$rs * $rp + $rs * $z0 + $rp * $z0}]]
}

# Eq. (4)
proc punvar::rtps::gamma_type2 {rs rp x {z0 50.0}} {
    set rs [not_negative Rs $rs ohm]
    set rp [positive Rp $rp ohm]
    set x [real X $x]
    set z0 [positive Z0 $z0 ohm]
    lassign [real_parts $rs $rp $z0] a c
    return [punvar::complex::div [list $a [expr {$x * ($rp - $z0)}]] [list $c [expr {$x * ($rp + $z0)}]]]
}

# Eq. (5)
proc punvar::rtps::phase_type2_deg {rs rp x {z0 50.0}} {
    variable degrees_per_radian
    set rs [not_negative Rs $rs ohm]
    set rp [positive Rp $rp ohm]
    set x [real X $x]
    set z0 [positive Z0 $z0 ohm]
    lassign [real_parts $rs $rp $z0] a c
    if {$a >= 0.0} {
        return -code error -errorcode {PUNVAR RTPS LIMIT} \
            "Eq. (5) holds only while Rs Rp - Rs Z0 - Rp Z0 is negative, got $a ohm2 (Rs = $rs, Rp = $rp, Z0 = $z0 ohm)"
    }
    return [expr {90.0 + $degrees_per_radian
        * (atan($x * ($rp - $z0) / $a) - atan($x * ($rp + $z0) / $c))}]
}

# Eq. (6), its left side minus its right side, zero at the balancing Rp
proc punvar::rtps::balance {rs rp {z0 50.0}} {
    set rs [not_negative Rs $rs ohm]
    set rp [positive Rp $rp ohm]
    set z0 [positive Z0 $z0 ohm]
    lassign [real_parts $rs $rp $z0] a c
    set left [expr {($a / $c) ** 2}]
    set right [expr {(($rp - $z0) / ($rp + $z0)) ** 2}]
    return [expr {$left - $right}]
}

# Eq. (7)
proc punvar::rtps::optimum_rp {rs {z0 50.0}} {
    set rs [positive Rs $rs ohm]
    set z0 [positive Z0 $z0 ohm]
    return [expr {$z0 * $z0 / (2.0 * $rs) * (1.0 + sqrt(1.0 + (2.0 * $rs / $z0) ** 2))}]
}

# Eq. (8), |Gamma|^2 with the Rp of Eq. (7)
proc punvar::rtps::constant_loss {rs {z0 50.0}} {
    set rs [positive Rs $rs ohm]
    set z0 [positive Z0 $z0 ohm]
    set root [expr {sqrt($z0 * $z0 + 4.0 * $rs * $rs)}]
    return [expr {(($z0 + $root - 2.0 * $rs) / ($z0 + $root + 2.0 * $rs)) ** 2}]
}

proc punvar::rtps::constant_loss_db {rs {z0 50.0}} {
    return [expr {-10.0 * log10([constant_loss $rs $z0])}]
}

# Eq. (9) for Type 1, the capacitances in either order
proc punvar::rtps::phase_range_type1_deg {rs l c1 c2 freq {z0 50.0}} {
    set x1 [reactance $freq $l $c1]
    set x2 [reactance $freq $l $c2]
    return [expr {abs([phase_type1_deg $rs $x1 $z0] - [phase_type1_deg $rs $x2 $z0])}]
}

# Eq. (9) for Type 2
proc punvar::rtps::phase_range_type2_deg {rs rp l c1 c2 freq {z0 50.0}} {
    set x1 [reactance $freq $l $c1]
    set x2 [reactance $freq $l $c2]
    return [expr {abs([phase_type2_deg $rs $rp $x1 $z0] - [phase_type2_deg $rs $rp $x2 $z0])}]
}
