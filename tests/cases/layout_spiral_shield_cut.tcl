# A deliberate test fault: a shielded spiral whose frame is cut on both
# sides of its tie corner, so that the strips and the frame float and only
# the corner reaches the bulk pin and the p+ tap.
set numbers {3 6e-6 1.6e-6 60e-6}
set name [lnasize::layout::spiral::write [pwd] {*}$numbers spiral_shield_cut shield]
set shield [lnasize::spiral::shield {*}$numbers]
set half [dict get $shield half]
lassign [dict get $shield tie] - outside_bottom outside -
proc um {args} {
    lmap value $args {format %.3fum [expr {$value * 1e6}]}
}
# Erasing mcon takes its li1 and met1 with it, which are painted again; each
# cut clears mcon by more than its met1 surround, and the tap's licon too.
foreach {cut clear} [list \
    [list [expr {$half - 1e-6}] $outside_bottom $half -$half] [list [expr {$half - 1.5e-6}] $outside_bottom [expr {$half + 0.1e-6}] -$half] \
    [list $half -$half $outside [expr {-$half + 1e-6}]] [list $half [expr {-$half - 0.1e-6}] $outside [expr {-$half + 1.5e-6}]]] {
    box values {*}[um {*}$clear]
    erase mcon
    paint li
    paint m1
    box values {*}[um {*}$cut]
    erase li
    erase m1
}
save $name
gds write $name.gds
