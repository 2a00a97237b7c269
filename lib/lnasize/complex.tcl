# Complex numbers are lists {re im}.
namespace eval lnasize::complex {
    namespace export *
}

proc lnasize::complex::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc lnasize::complex::sub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc lnasize::complex::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc lnasize::complex::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {double($br * $br + $bi * $bi)}]
    if {$d == 0} {
        error "complex division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc lnasize::complex::scale {a k} {
    list [expr {[lindex $a 0] * $k}] [expr {[lindex $a 1] * $k}]
}

proc lnasize::complex::conj {a} {
    list [lindex $a 0] [expr {-[lindex $a 1]}]
}

proc lnasize::complex::abs2 {a} {
    expr {[lindex $a 0] ** 2 + [lindex $a 1] ** 2}
}

proc lnasize::complex::magnitude {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc lnasize::complex::inverse {a} {
    div {1 0} $a
}

# Solves A x = b by Gaussian elimination with partial pivoting. A is a list
# of rows of complex entries, b a list of complex entries.
proc lnasize::complex::solve {matrix vector} {
    set n [llength $vector]
    for {set i 0} {$i < $n} {incr i} {
        lappend rows [concat [lindex $matrix $i] [list [lindex $vector $i]]]
    }
    for {set column 0} {$column < $n} {incr column} {
        set best $column
        set size [abs2 [lindex $rows $column $column]]
        for {set i [expr {$column + 1}]} {$i < $n} {incr i} {
            set candidate [abs2 [lindex $rows $i $column]]
            if {$candidate > $size} {
                set best $i
                set size $candidate
            }
        }
        if {$size == 0} {
            error "singular circuit matrix at column $column"
        }
        if {$best != $column} {
            set swap [lindex $rows $best]
            lset rows $best [lindex $rows $column]
            lset rows $column $swap
        }
        set pivot [lindex $rows $column]
        set inverse [inverse [lindex $pivot $column]]
        # a circuit matrix is sparse, so only the pivot row's nonzero
        # entries are carried down
        set nonzero {}
        for {set j $column} {$j <= $n} {incr j} {
            lassign [lindex $pivot $j] pr pi
            if {$pr != 0 || $pi != 0} {
                lappend nonzero $j $pr $pi
            }
        }
        for {set i [expr {$column + 1}]} {$i < $n} {incr i} {
            set row [lindex $rows $i]
            lassign [mul [lindex $row $column] $inverse] fr fi
            if {$fr == 0 && $fi == 0} continue
            foreach {j pr pi} $nonzero {
                lassign [lindex $row $j] rr ri
                lset row $j [list [expr {$rr - ($fr * $pr - $fi * $pi)}] [expr {$ri - ($fr * $pi + $fi * $pr)}]]
            }
            lset rows $i $row
        }
    }
    set x [lrepeat $n {0 0}]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set row [lindex $rows $i]
        set sum [lindex $row $n]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [sub $sum [mul [lindex $row $j] [lindex $x $j]]]
        }
        lset x $i [div $sum [lindex $row $i]]
    }
    return $x
}
