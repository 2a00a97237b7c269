# A deliberate test fault: a stacked spiral without via4 along the right
# side of its middle turn, whose met4 there joins its met5 only at the
# corners.
set numbers {3 6e-6 1.6e-6 60e-6}
set name [lnasize::layout::spiral::write [pwd] {*}$numbers spiral_stack_novia stack]
set a [lnasize::spiral::half 1 {*}[lrange $numbers 1 end]]
set half [expr {[lindex $numbers 1] / 2}]
box values {*}[lmap value [list [expr {$a - $half}] [expr {-$a + $half}] [expr {$a + $half}] [expr {$a - $half}]] {
    format %.3fum [expr {$value * 1e6}]
}]
erase v4
paint m4
paint m5
save $name
gds write $name.gds
