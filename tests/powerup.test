source [file join [file dirname [info script]] common.tcl]

set kit [lnasize::kit::load sky130]
set tt [lnasize::kit::corner $kit tt]
set design [file join $::home designs sky130_2.4]
set runs [file join $::scratch powerup]
file delete -force $runs

# a copy of the design whose gate feed resistor is scale times as long
proc slowed {scale} {
    edited $::design [file join $::runs design-$scale] lna_sky130_stage1.spice [list apply {{scale text} {
        if {![regexp -line {^(XRbias .* l=)(\S+)$} $text line head length]} {
            error "the schematic has no XRbias line"
        }
        string map [list $line $head[expr {$length * $scale}]] $text
    }} $scale]
}

proc powerup {folder name} {
    lnasize::stage1::bench $::kit $folder stage1_powerup $::tt [file join $::runs $name]
}

# the design with its 5 ns power-up bench also writing the stage current's
# distance from its operating point over time
proc traced {} {
    edited $::design [file join $::runs design-traced] stage1_powerup.sp {apply {{text} {
        if {[string first "print final_error_pct\n" $text] < 0} {
            error "the power-up bench prints no final_error_pct"
        }
        string map [list "print final_error_pct\n" "print final_error_pct\nset wr_singlescale\nwrdata error.txt error\n"] $text
    }}}
}

test powerup-settle-1 {the settling time against the last time, read from the waveform here, that the stage current is 1 % or more from its operating point} -body {
    set values [powerup [traced] traced]
    set last 0.0
    set previous {}
    foreach line [split [string trim [lnasize::stage1::read_file [file join $runs traced error.txt]]] \n] {
        lassign $line time error
        if {$previous ne "" && ([lindex $previous 1] - 0.01) * ($error - 0.01) <= 0 && $error != [lindex $previous 1]} {
            lassign $previous before was
            set last [expr {$before + ($time - $before) * (0.01 - $was) / ($error - $was)}]
        }
        set previous [list $time $error]
    }
    set measured [dict get $values settle_ns]
    expr {abs($measured - $last * 1e9) < 0.5 ? "ok" : "bench $measured ns, waveform [expr {$last * 1e9}] ns"}
} -result ok

test powerup-settle-2 {a stage whose bias never comes within 1 % in the run fails the run} -body {
    powerup [slowed 100] slow
} -returnCodes error -match glob -result {ngspice failed in *: Error: measure  settle_time  when(WHEN) : out of interval*}

test powerup-settle-3 {a slower gate feed settles later and still reads a final error under 1 %} -body {
    set nominal [powerup $design nominal]
    set values [powerup [slowed 1.9] late]
    list [expr {[dict get $values final_error_pct] < 1}] [expr {[dict get $values settle_ns] > [dict get $nominal settle_ns] + 100}]
} -result {1 1}

cleanupTests
