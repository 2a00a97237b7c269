# A deliberate test fault: a plain spiral whose bulk tap's met1 runs on as a
# closed ring round the turns, 2 um wide, its sides through the tap's centre.
set numbers {3 6e-6 1.6e-6 60e-6}
set name [lnasize::layout::spiral::write [pwd] {*}$numbers spiral_met1_ring]
set handle [open $name.mag]
set text [read $handle]
close $handle
lassign {1 1} scale divisor
regexp -line {^magscale (\d+) (\d+)} $text -> scale divisor
regexp -line {^rlabel metal1 (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ bulk$} $text -> left - right -
# nm of one unit of the .mag file
set unit [expr {10.0 * $scale / $divisor}]
set corner [expr {round(($left + $right) / 2.0 * $unit)}]
foreach {x0 y0 x1 y1} [list -1 -1 1 -1 -1 1 1 1 -1 -1 -1 1 1 -1 1 1] {
    box values [expr {$x0 * $corner - 1000}]nm [expr {$y0 * $corner - 1000}]nm [expr {$x1 * $corner + 1000}]nm [expr {$y1 * $corner + 1000}]nm
    paint m1
}
save $name
gds write $name.gds
