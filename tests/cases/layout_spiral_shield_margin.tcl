# A deliberate test fault: a shielded spiral whose shield reaches 5 um past
# its turns where the model's reaches 3 um.
set numbers {3 6e-6 1.6e-6 60e-6}
set kept $lnasize::spiral::shield
dict set lnasize::spiral::shield margin 5e-6
set name [lnasize::layout::spiral::write [pwd] {*}$numbers spiral_shield_margin shield]
set lnasize::spiral::shield $kept
