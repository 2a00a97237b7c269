lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib]
package require lnasize
source [file join [file dirname [file normalize [info script]]] extract.tcl]

namespace eval lnasize::layout::lvs {
    variable cell lna_sky130_stage1
    variable script [file normalize [info script]]
}

# The schematic's spirals and other lines: each inductor2 line becomes an
# instance of a black box named after the spiral's cell, lna_sky130_stage1_Lg1
# for XLg1, with pins p1 p2 bulk. Returns the subcircuit's header, the
# spirals' numbers (n w s d in metres and the kind that shield=1 or stack=1
# gives) by cell name, and the lines for netgen, the others with sizes in
# microns as Magic writes them.
proc lnasize::layout::lvs::parse {path} {
    variable cell
    lassign [lnasize::layout::extract::subcircuit $path $cell] header lines
    set kit [lnasize::kit::load sky130]
    set spirals [dict create]
    set body {}
    foreach words $lines {
        set model [lindex [lsearch -all -inline -not $words *=*] end]
        if {[string equal -nocase $model inductor2]} {
            set nodes [lrange $words 1 3]
            if {[llength [lsearch -all -inline -not $words *=*]] != 5} {
                error "$path: [lindex $words 0] is an inductor2 line without three nodes"
            }
            set values [dict create]
            foreach word [lsearch -all -inline $words *=*] {
                lassign [split $word =] key value
                dict set values [string tolower $key] $value
            }
            foreach key {w s d nr_r} {
                if {![dict exists $values $key]} {
                    error "$path: [lindex $words 0] has no $key"
                }
            }
            set kinds {}
            foreach kind {shield stack} {
                if {![dict exists $values $kind]} {
                    continue
                }
                set flag [dict get $values $kind]
                if {$flag ni {0 1}} {
                    error "$path: [lindex $words 0] has $kind=$flag, not 0 or 1"
                }
                if {$flag} {
                    lappend kinds $kind
                }
            }
            if {[llength $kinds] > 1} {
                error "$path: [lindex $words 0] has both shield=1 and stack=1"
            }
            set name [regsub -nocase {^x} [lindex $words 0] ""]
            set black ${cell}_$name
            dict set spirals $black [dict create n [dict get $values nr_r] \
                w [lnasize::layout::extract::value [dict get $values w]] \
                s [lnasize::layout::extract::value [dict get $values s]] \
                d [lnasize::layout::extract::value [dict get $values d]] \
                kind [expr {[llength $kinds] ? [lindex $kinds 0] : "plain"}]]
            lappend body "[lindex $words 0] [join $nodes " "] $black"
        } else {
            lappend body [lnasize::spice::for_ngspice $kit [join $words " "]]
        }
    }
    list $header $spirals $body
}

# The schematic for netgen, with each spiral a black box. Returns the
# spirals' numbers by cell name.
proc lnasize::layout::lvs::schematic {path output} {
    lassign [parse $path] header spirals body
    set text {}
    foreach black [dict keys $spirals] {
        lappend text ".subckt $black p1 p2 bulk" ".ends"
    }
    lappend text [join $header " "] {*}$body ".ends" ".end"
    set handle [open $output w]
    puts $handle [join $text \n]
    close $handle
    return $spirals
}

proc lnasize::layout::lvs::spirals {drawn wanted} {
    set lines {}
    dict for {name numbers} $wanted {
        if {![dict exists $drawn $name]} {
            lappend lines "the layout has no spiral cell $name"
            continue
        }
        foreach key {n w s d} {
            set scale [expr {$key eq "n" ? 1.0 : 1e9}]
            set have [dict get $drawn $name $key]
            set want [dict get $numbers $key]
            if {abs($have - $want) * $scale > 0.5} {
                lappend lines "$name is drawn with $key $have, the schematic has $want"
            }
        }
        if {[dict get $drawn $name kind] ne [dict get $numbers kind]} {
            lappend lines "$name is drawn with kind [dict get $drawn $name kind], the schematic has [dict get $numbers kind]"
        }
    }
    foreach name [dict keys $drawn] {
        if {![dict exists $wanted $name]} {
            lappend lines "$name is drawn but the schematic has no spiral of that name"
        }
    }
    return $lines
}

# Magic's extraction of the stage in folder, every spiral an abstract
# black box, against the schematic in netgen. Writes its files into work
# and returns netgen's verdict line; stops on any difference.
proc lnasize::layout::lvs::run {folder schematic work} {
    variable cell
    set folder [file normalize $folder]
    set schematic [file normalize $schematic]
    set work [file normalize $work]
    foreach path [list [file join $folder $cell.mag] $schematic] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    file mkdir $work
    # no report of an earlier run may stand in for this one
    foreach name {schematic.spice layout.spice spirals.tcl lvs.report netgen.log magic.log} {
        file delete [file join $work $name]
    }
    set wanted [schematic $schematic [file join $work schematic.spice]]
    lnasize::layout::extract::magic $work [format {
        set numbers [lnasize::layout::extract::abstract %1$s]
        extract do local
        extract no capacitance
        extract no coupling
        extract no resistance
        extract all
        ext2spice lvs
        ext2spice hierarchy on
        ext2spice blackbox on
        ext2spice -o %2$s
        set handle [open %3$s w]
        puts $handle $numbers
        close $handle
    } [list $folder] [list [file join $work layout.spice]] [list [file join $work spirals.tcl]]]
    set handle [open [file join $work spirals.tcl]]
    set drawn [read $handle]
    close $handle

    set setup [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
    set report [file join $work lvs.report]
    set log [file join $work netgen.log]
    set saved [pwd]
    cd $work
    set failed [catch {exec netgen -batch lvs [list layout.spice $cell] [list schematic.spice $cell] $setup $report -blackbox >& $log}]
    cd $saved
    set verdict ""
    if {[file readable $report]} {
        set handle [open $report]
        set text [read $handle]
        close $handle
        regexp -line {^Final result: (.*)$} $text -> verdict
        # netgen calls circuits with wrong sizes a match, and says so below
        if {[regexp -line {^Property errors were found\.$} $text found]} {
            append verdict " $found"
        }
    }
    if {$verdict eq ""} {
        error "netgen gave no verdict[expr {$failed ? " and failed" : ""}]; see $log"
    }
    set lines [spirals $drawn $wanted]
    if {$verdict ne "Circuits match uniquely."} {
        lappend lines "Final result: $verdict (see $report)"
    }
    if {[llength $lines]} {
        error [join $lines \n]
    }
    return "Final result: $verdict"
}

# From a shell: tclsh lvs.tcl LAYOUT_FOLDER SCHEMATIC WORK_FOLDER
if {[info exists argv0] && [file normalize $argv0] eq $lnasize::layout::lvs::script} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh [info script] LAYOUT_FOLDER SCHEMATIC WORK_FOLDER"
        exit 2
    }
    if {[catch {lnasize::layout::lvs::run {*}$argv} problem]} {
        puts stderr "stand-in lvs: $problem"
        exit 1
    }
    puts $problem
}
