source [file join [file dirname [info script]] common.tcl]

set kit [lnasize::kit::load sky130]
set tt [lnasize::kit::corner $kit tt]
set design [file join $::home designs sky130_2.4]
set runs [file join $::scratch loop]
file delete -force $runs

# a copy of the design with the compensation MIM's sides scaled
proc compensated {scale} {
    edited $::design [file join $::runs design-$scale] lna_sky130_stage1.spice [list apply {{scale text} {
        if {![regexp -line {^(Xcompensation .* w=)(\S+) l=(\S+)$} $text line head w l]} {
            error "the schematic has no Xcompensation line"
        }
        string map [list $line "$head[expr {$w * $scale}] l=[expr {$l * $scale}]"] $text
    }} $scale]
}

proc margin {folder name} {
    lnasize::stage1::bench $::kit $folder stage1_loop $::tt [file join $::runs $name]
}

test loop-margin-1 {the loop gain reproduces the closed-loop impedance at ibias, and doubled or with its sign turned it does not} -body {
    set values [margin $design nominal]
    list [expr {[dict get $values closure_db] < 0.5}] [expr {[dict get $values doubled_db] > 3}] [expr {[dict get $values swapped_db] > 3}] \
        [expr {[dict get $values phase_margin_deg] > 45 && [dict get $values phase_margin_deg] < 90}]
} -result {1 1 1 1}

test loop-margin-2 {a Miller capacitor of a quarter the area raises the unity-gain frequency and lowers the margin, and the loop gain still closes} -body {
    set nominal [margin $design nominal-2]
    set small [margin [compensated 0.5] small]
    list [expr {[dict get $small unity_mhz] > 1.5 * [dict get $nominal unity_mhz]}] \
        [expr {[dict get $small phase_margin_deg] < [dict get $nominal phase_margin_deg] - 5}] [expr {[dict get $small closure_db] < 0.5}]
} -result {1 1 1}

set cell lna_sky130_stage1
set follower {XMsense vdd ibias sense vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1}

test loop-break-1 {the follower is found with its source and drain either way round, and only its gate moves} -body {
    set one [lnasize::stage1::broken ".subckt $cell in out vdd vss ibias\n$follower\n.ends" $cell]
    set other [lnasize::stage1::broken ".subckt $cell in out vdd vss ibias\nX7 sense ibias vdd vss sky130_fd_pr__nfet_01v8 w=6 l=2\n.ends" $cell]
    list [lindex [split $one \n] 0] [lindex [split $one \n] 1] [lindex [split $other \n] 1] [llength [lsearch -all [split $one \n] {Lloop_break ibias loop_gate 1e9}]]
} -result {{.subckt lna_sky130_stage1_broken in out vdd vss ibias} {XMsense vdd loop_gate sense vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1} {X7 sense loop_gate vdd vss sky130_fd_pr__nfet_01v8 w=6 l=2} 1}

test loop-break-2 {a cell without the follower, or with two, cannot be broken} -body {
    lmap body [list "XMreplica ibias bias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15" "$follower\n[string map {XMsense XMsense_copy} $follower]"] {
        catch {lnasize::stage1::broken ".subckt $cell in out vdd vss ibias\n$body\n.ends" $cell} message
        set message
    }
} -result [list "the cell $cell has 0 nMOS with its gate on ibias and vdd on one side, not the one follower that senses ibias" "the cell $cell has 2 nMOS with its gate on ibias and vdd on one side, not the one follower that senses ibias"]

test loop-command-1 {the margin command without signoff's environment stops} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach {name value} $saved {unset ::env($name)}
} -body {
    catch {exec [info nameofexecutable] [file join $::home bin lnasize] margin 2>@1} message
    lindex [split $message \n] 0
} -cleanup {
    array set ::env $saved
} -result {lnasize: margin needs SIGNOFF_HEADER, which signoff sets for a command bench}

test loop-command-2 {the margin command prints the figures of the same run from signoff's header and cells} -body {
    set folder [file join $runs command]
    file mkdir $folder
    set model [file join $lnasize::library spice inductor2_sky130.spice]
    set handle [open [file join $folder header.spice] w]
    puts $handle [lnasize::spice::header $kit $tt]
    close $handle
    set handle [open [file join $folder cells.spice] w]
    puts $handle ".include $model\n[lnasize::spice::for_ngspice $kit [lnasize::stage1::read_file [file join $design lna_sky130_stage1.spice]]]"
    close $handle
    set ::env(SIGNOFF_HEADER) [file join $folder header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $folder cells.spice]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_IBIAS_SCALE) 1
    try {
        set printed [exec [info nameofexecutable] [file join $::home bin lnasize] margin]
    } finally {
        unset ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST) ::env(SIGNOFF_DIR) ::env(SIGNOFF_IBIAS_SCALE)
    }
    regexp -line {^phase_margin_deg = (\S+)$} $printed -> command
    set direct [dict get [margin $design direct] phase_margin_deg]
    expr {abs($command - $direct) < 0.01 ? "ok" : "command $command, direct $direct"}
} -result ok

cleanupTests
