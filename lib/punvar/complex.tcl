namespace eval punvar::complex {
    namespace export add sub mul div abs2 arg_deg
}

# a complex number is the list {re im}

proc punvar::complex::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc punvar::complex::sub {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc punvar::complex::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc punvar::complex::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {double($br) * $br + double($bi) * $bi}]
    if {$d == 0.0} {
        error "complex division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc punvar::complex::abs2 {a} {
    lassign $a re im
    return [expr {double($re) * $re + double($im) * $im}]
}

proc punvar::complex::arg_deg {a} {
    lassign $a re im
    if {$re == 0 && $im == 0} {
        error "the argument of zero is undefined"
    }
    return [expr {atan2($im, $re) * 180.0 / acos(-1.0)}]
}
