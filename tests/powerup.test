source [file join [file dirname [info script]] common.tcl]

set kit [lnasize::kit::load sky130]
set tt [lnasize::kit::corner $kit tt]
set design [file join $::home designs sky130_2.4]
set runs [file join $::scratch powerup]
file delete -force $runs

# a copy of the design whose gate feed resistor is scale times as long
proc slowed {scale} {
    set folder [file join $::runs design-$scale]
    file mkdir $folder
    foreach path [glob [file join $::design *.*]] {
        file copy -force $path $folder
    }
    set path [file join $folder lna_sky130_stage1.spice]
    set text [lnasize::stage1::read_file $path]
    if {![regexp -line {^(XRbias .* l=)(\S+)$} $text line head length]} {
        error "the schematic has no XRbias line"
    }
    set handle [open $path w]
    puts $handle [string map [list $line $head[expr {$length * $scale}]] $text]
    close $handle
    return $folder
}

proc powerup {folder name} {
    lnasize::stage1::bench $::kit $folder stage1_powerup $::tt [file join $::runs $name]
}

test powerup-settle-1 {the settling time follows the gate feed's time constant: twice the resistor, about twice the time} -body {
    set one [dict get [powerup $design nominal] settle_ns]
    set two [dict get [powerup [slowed 2] double] settle_ns]
    set ratio [expr {$two / $one}]
    expr {$ratio > 1.6 && $ratio < 2.3 ? "ok" : "$one ns and $two ns"}
} -result ok

test powerup-settle-2 {a stage whose bias never comes within 1 % in the run fails the run} -body {
    powerup [slowed 100] slow
} -returnCodes error -match glob -result {ngspice failed in *: Error: measure  settle_time  when(WHEN) : out of interval*}

test powerup-settle-3 {a stage that settles only near the end of the run reads a final error under 1 % and a settling time near the end} -body {
    set values [powerup [slowed 1.9] late]
    list [expr {[dict get $values final_error_pct] < 1}] [expr {[dict get $values settle_ns] > 750}]
} -result {1 1}

cleanupTests
