lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib]
package require lnasize

set study [file dirname [file normalize [info script]]]
set output [file join [file dirname [file dirname $study]] build bias]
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

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The loop broken at the gate of the sense follower. A large inductor
# carries the DC of ibias to the gate and a large capacitor couples the
# gate to the new port drive, so the operating point stays. A copy of the
# follower and its sink keeps the gate's load on ibias.
proc broken {cell} {
    set cell [regsub -all {(?n)^(\.subckt|\.ends) (\S+)} $cell {\1 \2_broken}]
    set cell [regsub {(?n)^(\.subckt \S+ .*)$} $cell {\1 drive}]
    set cell [regsub {(?n)^(Xbias .* )lna_sky130_bias$} $cell {\1drive lna_sky130_bias_broken}]
    if {[regexp {(?n)^XMsense (\S+) ibias sense (.*)$} $cell -> drain rest]
            && [regexp {(?n)^XMsense_sink sense (.*)$} $cell -> sink]} {
        regsub {(?n)^(XMsense \S+) ibias } $cell {\1 sense_gate } cell
        set lines [list "XMsense_load $drain ibias sense_load $rest" "XMsense_load_sink sense_load $sink" \
            "Lbreak ibias sense_gate 1e9" "Cbreak sense_gate drive 1" ".ends"]
        regsub {(?n)^\.ends} $cell [join $lines \n] cell
    }
    return $cell
}

proc cells {} {
    global kit study
    set text ".include [file join $lnasize::library spice inductor2_sky130.spice]\n"
    foreach name {stage1_core lna_sky130_bias stage1_replica} {
        set cell [read_text [file join $study $name.spice]]
        append text [lnasize::spice::for_ngspice $kit $cell] \n
        if {$name ne "stage1_core"} {
            append text [lnasize::spice::for_ngspice $kit [broken $cell]] \n
        }
    }
    return $text
}

# One bench at one corner and reference current, run as signoff runs a
# bench: the corner's models and supply, then the cells, then the deck.
# With a seed, the kit's mismatch is switched on and drawn from that seed.
proc bench {name corner scale folder parameters {seed {}}} {
    global kit study corners
    set path [expr {[file exists $name] ? $name : [file join $study $name.sp]}]
    set body [regsub {(?n)^\.end\s*$} [read_text $path] ""]
    set header [lnasize::spice::header $kit [dict get $corners $corner]]
    if {$seed ne ""} {
        regsub {(?n)^(\.option seed=)\d+} $header "\\1$seed" header
        lappend parameters MC_MM_SWITCH=1
    }
    set text "* $name at $corner, ibias_scale $scale\n$header[cells][lnasize::spice::for_ngspice $kit $body]"
    foreach parameter [concat ibias_scale=$scale $parameters] {
        append text ".param $parameter\n"
    }
    lnasize::spice::run $folder "$text.end\n"
}

proc show {label values} {
    puts -nonewline [format "%-22s" $label]
    dict for {key value} $values {
        puts -nonewline [format " %s=%.6g" $key $value]
    }
    puts ""
    flush stdout
}

# tclsh run.tcl bench ?corner ...? ?-scales 0.9,1.0? ?-seeds count? ?name=value ...?
set parameters [lsearch -all -inline $argv *=*]
set words [lsearch -all -inline -not $argv *=*]
set name [lindex $words 0]
set chosen [lrange $words 1 end]
set scales {0.9 1.0 1.1}
set seeds {{}}
foreach option {-scales -seeds} {
    if {[set at [lsearch $chosen $option]] >= 0} {
        set value [lindex $chosen $at+1]
        set chosen [lreplace $chosen $at $at+1]
        if {$option eq "-scales"} {
            set scales [split $value ,]
        } else {
            set seeds {}
            for {set seed 1} {$seed <= $value} {incr seed} {
                lappend seeds $seed
            }
        }
    }
}
if {![llength $chosen]} {
    set chosen [dict keys $corners]
}
foreach corner $chosen {
    foreach scale $scales {
        set samples {}
        foreach seed $seeds {
            set label "$corner $scale"
            set folder [file join $output [file rootname [file tail $name]] [join [concat $corner-$scale $parameters] -]]
            if {$seed ne ""} {
                append label " seed $seed"
                append folder -$seed
            }
            set values [bench $name $corner $scale $folder $parameters $seed]
            show $label $values
            lappend samples $values
        }
        if {[llength $samples] > 1} {
            set mean {}
            set deviation {}
            foreach key [dict keys [lindex $samples 0]] {
                set list [lmap values $samples {dict get $values $key}]
                set average [expr {[tcl::mathop::+ {*}$list] / [llength $list]}]
                set squares [lmap value $list {expr {($value - $average) ** 2}}]
                dict set mean $key $average
                dict set deviation $key [expr {sqrt([tcl::mathop::+ {*}$squares] / ([llength $list] - 1))}]
            }
            show "$corner $scale mean" $mean
            show "$corner $scale deviation" $deviation
        }
    }
}
