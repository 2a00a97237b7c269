# Writes the spiral layout check's expectations, one line "cell n w s d kind"
# for each inductor2 line of the schematic, as the stand-in LVS reads them.
source [file join [file dirname [file normalize [info script]]] lvs.tcl]

lassign $argv schematic
if {[catch {lnasize::layout::lvs::parse $schematic} parsed]} {
    puts stderr "expectations: $parsed"
    exit 1
}
set spirals [lindex $parsed 1]
if {![dict size $spirals]} {
    puts stderr "$schematic holds no inductor2 line"
    exit 1
}
dict for {cell numbers} $spirals {
    puts [join [list $cell {*}[lmap key {n w s d kind} {dict get $numbers $key}]]]
}
