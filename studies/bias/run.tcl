lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib]
package require lnasize

set study [file dirname [file normalize [info script]]]
set kit [lnasize::kit::load sky130]
set corners [dict create]
foreach corner [dict get $kit corners] {
    dict set corners [dict get $corner name] $corner
}
# the crossings take the passive corners that the kit pairs with their process
foreach {name process vdd temp res} {
    ss_cold ss 1.62 -40 high
    ss_room ss 1.62 27 high
    ff_hot ff 1.62 85 low
} {
    dict set corners $name [dict create name $name process $process vdd $vdd temp $temp res $res cap $res]
}

proc cells {} {
    global kit study
    set text ".include [file join $lnasize::library spice inductor2_sky130.spice]\n"
    foreach name {stage1_core lna_sky130_bias stage1_replica} {
        set handle [open [file join $study $name.spice]]
        set cell [read $handle]
        close $handle
        append text [lnasize::spice::for_ngspice $kit $cell] \n
        if {$name ne "stage1_core"} {
            append text [lnasize::spice::for_ngspice $kit [broken $cell]] \n
        }
    }
    return $text
}

# The loop broken at the gate of the sense follower, for the loop-gain
# bench: a large inductor carries the DC of ibias to the gate and a large
# capacitor couples the gate to the new port drive, so the operating point
# stays and only the gate's few femtofarads leave ibias.
proc broken {cell} {
    set cell [regsub -all {(?n)^(\.subckt|\.ends) (\S+)} $cell {\1 \2_broken}]
    set cell [regsub {(?n)^(\.subckt \S+ .*)$} $cell {\1 drive}]
    set cell [regsub {(?n)^(Xbias .* )lna_sky130_bias$} $cell {\1drive lna_sky130_bias_broken}]
    if {[regsub {(?n)^(XMsense \S+) ibias } $cell {\1 sense_gate } cell]} {
        regsub {(?n)^\.ends} $cell "Lbreak ibias sense_gate 1e9\nCbreak sense_gate drive 1\n.ends" cell
    }
    return $cell
}

# One bench at one corner and reference current. Parameters given as
# name=value words after the corners are appended to the deck.
proc bench {name corner scale folder parameters} {
    global kit study corners
    set path [expr {[file exists $name] ? $name : [file join $study $name.sp]}]
    set handle [open $path]
    set body [regsub {(?n)^\.end\s*$} [read $handle] ""]
    close $handle
    set text "* $name at $corner, ibias_scale $scale\n"
    append text [lnasize::spice::header $kit [dict get $corners $corner]] [cells] [lnasize::spice::for_ngspice $kit $body]
    append text ".param ibias_scale=$scale\n"
    foreach parameter $parameters {
        append text ".param $parameter\n"
    }
    lnasize::spice::run $folder "$text.end\n"
}

set parameters [lsearch -all -inline $argv *=*]
set words [lsearch -all -inline -not $argv *=*]
set name [lindex $words 0]
set chosen [lrange $words 1 end]
set scales {0.9 1.0 1.1}
if {[set at [lsearch $chosen -scale]] >= 0} {
    set scales [split [lindex $chosen $at+1] ,]
    set chosen [lreplace $chosen $at $at+1]
}
if {![llength $chosen]} {
    set chosen [dict keys $corners]
}
set output [file join [file dirname [file dirname $study]] build bias [file rootname [file tail $name]]]
foreach corner $chosen {
    foreach scale $scales {
        set values [bench $name $corner $scale [file join $output $corner-$scale] $parameters]
        puts -nonewline [format "%-10s %-4s" $corner $scale]
        dict for {key value} $values {
            puts -nonewline [format " %s=%.6g" $key $value]
        }
        puts ""
        flush stdout
    }
}
