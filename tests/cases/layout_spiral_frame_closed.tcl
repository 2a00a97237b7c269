# A deliberate test fault: the shield's frame with its gap closed on li1,
# which makes the li1 of the spiral cell a loop round the spiral's centre.
set numbers {3 6e-6 1.6e-6 60e-6}
set name [lnasize::layout::spiral::write [pwd] {*}$numbers spiral_frame_closed shield]
lassign [lindex [dict get [lnasize::spiral::shield {*}$numbers] frame] 2] left bottom - top
set half [dict get [lnasize::spiral::shield {*}$numbers] half]
box values {*}[lmap value [list -$half $bottom $left $top] {format %.3fum [expr {$value * 1e6}]}]
paint li
save $name
gds write $name.gds
