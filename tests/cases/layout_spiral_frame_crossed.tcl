# A deliberate test fault: the shield's frame with its gap closed on li1
# but not met1, and its li1 cut where its met1 runs on across the right
# side, near the top where no strip ends. Neither closes a loop alone;
# joined by mcon they close one round the spiral's centre.
set numbers {3 6e-6 1.6e-6 60e-6}
set name [lnasize::layout::spiral::write [pwd] {*}$numbers spiral_frame_crossed shield]
set shield [lnasize::spiral::shield {*}$numbers]
set half [dict get $shield half]
lassign [lindex [dict get $shield frame] 2] left bottom - top
lassign [lindex [dict get $shield frame] 1] right - outside -
proc um {args} {
    lmap value $args {format %.3fum [expr {$value * 1e6}]}
}
box values {*}[um -$half $bottom $left $top]
paint li
# Erasing mcon takes its li1 and met1 with it, which are painted again; the
# cut in li1 clears mcon by more than its met1 surround.
box values {*}[um $right [expr {$half - 2.7e-6}] $outside [expr {$half - 0.5e-6}]]
erase mcon
paint li
paint m1
box values {*}[um $right [expr {$half - 2.2e-6}] $outside [expr {$half - 1e-6}]]
erase li
save $name
gds write $name.gds
