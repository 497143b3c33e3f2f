namespace eval punvar::complex {
    namespace export add sub mul div abs2 arg_deg scale sqrt exp theta_coth solve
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

proc punvar::complex::scale {a k} {
    lassign $a re im
    return [list [expr {$re * $k}] [expr {$im * $k}]]
}

# the principal root, whose real part is not negative
proc punvar::complex::sqrt {a} {
    lassign $a re im
    set modulus [expr {hypot($re, $im)}]
    set root_re [expr {sqrt(($modulus + $re) / 2.0)}]
    set root_im [expr {sqrt(max(($modulus - $re) / 2.0, 0.0))}]
    if {$im < 0} {
        set root_im [expr {-$root_im}]
    }
    return [list $root_re $root_im]
}

proc punvar::complex::exp {a} {
    lassign $a re im
    set magnitude [expr {exp($re)}]
    return [list [expr {$magnitude * cos($im)}] [expr {$magnitude * sin($im)}]]
}

# theta coth(theta) - 1 for theta with a real part that is not negative. The
# series is used near zero, where the closed form loses its digits.
proc punvar::complex::theta_coth {theta} {
    lassign $theta re im
    if {$re < 0} {
        error "theta_coth needs a real part that is not negative"
    }
    set square [mul $theta $theta]
    if {hypot($re, $im) < 1e-3} {
        return [sub [scale $square [expr {1.0 / 3.0}]] [scale [mul $square $square] [expr {1.0 / 45.0}]]]
    }
    set decay [exp [scale $theta -2.0]]
    set coth [div [add {1.0 0.0} $decay] [sub {1.0 0.0} $decay]]
    return [sub [mul $theta $coth] {1.0 0.0}]
}

# Solves A x = b by Gaussian elimination with partial pivoting. A is a list
# of rows and b a list, both of complex numbers.
proc punvar::complex::solve {matrix vector} {
    set n [llength $vector]
    if {[llength $matrix] != $n} {
        error "the matrix has [llength $matrix] rows for $n unknowns"
    }
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        set best [abs2 [lindex $matrix $k $k]]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set size [abs2 [lindex $matrix $i $k]]
            if {$size > $best} {
                set best $size
                set pivot $i
            }
        }
        if {$best == 0.0} {
            error "the network is singular"
        }
        if {$pivot != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $row
            set value [lindex $vector $k]
            lset vector $k [lindex $vector $pivot]
            lset vector $pivot $value
        }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [div [lindex $matrix $i $k] [lindex $matrix $k $k]]
            for {set j $k} {$j < $n} {incr j} {
                lset matrix $i $j [sub [lindex $matrix $i $j] [mul $factor [lindex $matrix $k $j]]]
            }
            lset vector $i [sub [lindex $vector $i] [mul $factor [lindex $vector $k]]]
        }
    }
    set x [lrepeat $n {0.0 0.0}]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $vector $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [sub $sum [mul [lindex $matrix $i $j] [lindex $x $j]]]
        }
        lset x $i [div $sum [lindex $matrix $i $i]]
    }
    return $x
}
