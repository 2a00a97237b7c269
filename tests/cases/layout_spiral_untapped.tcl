# A deliberate test fault: a shielded spiral without the p+ tap under its
# frame's tie corner, so that nothing ties the shield to the substrate.
set numbers {3 6e-6 1.6e-6 60e-6}
set name [lnasize::layout::spiral::write [pwd] {*}$numbers spiral_untapped shield]
box values {*}[lmap value [dict get [lnasize::spiral::shield {*}$numbers] tie] {format %.3fum [expr {$value * 1e6}]}]
erase psc
erase psd
paint li
paint m1
save $name
gds write $name.gds
