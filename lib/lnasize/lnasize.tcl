package require Tcl 8.6
package provide lnasize 0.1

namespace eval lnasize {
    variable home [file normalize [file join [file dirname [info script]] .. ..]]
    variable library [file dirname [file normalize [info script]]]
}

foreach part {kit spice complex spiral device noise parallel stage1 amplifier writer report proof main} {
    set path [file join $lnasize::library $part.tcl]
    if {[file exists $path]} {
        source $path
    }
}
unset part path
