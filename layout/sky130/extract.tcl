lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib]
package require lnasize
source [file join [file dirname [file normalize [info script]]] stage1.tcl]

namespace eval lnasize::layout::extract {
    variable cell lna_sky130_stage1
    variable script [file normalize [info script]]
}

# netlists are read as the drawing reads its schematic
interp alias {} lnasize::layout::extract::value {} lnasize::layout::stage1::value
interp alias {} lnasize::layout::extract::subcircuit {} lnasize::layout::stage1::subcircuit

# Inside Magic: loads the stage from folder and leaves each spiral below it
# as an abstract view that holds only its pins: the square at the outer end
# of its met5 line, the met4, via4 and met5 square at the end of its
# underpass with the met5 pad there, and its bulk pin. Magic then sees the
# two ends apart, and writes each spiral as a black box. Returns the
# spirals' numbers, n w s d in metres and the kind, by cell name.
proc lnasize::layout::extract::abstract {folder} {
    variable cell
    set path [file join $folder $cell.mag]
    if {![file readable $path]} {
        error "cannot read the layout $path"
    }
    load [file join $folder $cell]
    set spirals [dict create]
    foreach child [cellname list children $cell] {
        load $child
        set values [property spiral]
        if {$values eq ""} {
            error "$child below $cell is no spiral cell"
        }
        if {![dict exists $values kind]} {
            error "$child below $cell carries no spiral kind"
        }
        set numbers [dict filter $values key n w s d kind]
        dict set spirals $child $numbers
        set shapes [lnasize::layout::stage1::shapes [file join $folder $child.mag]]
        dict with numbers {}
        set geometry [lnasize::spiral::path $n $w $s $d]
        set half [expr {round($w * 1e9) / 2}]
        select top cell
        erase
        erase labels
        lassign [lmap value [lrange [dict get $geometry metal5] 0 1] {expr {round($value * 1e9)}}] x y
        lnasize::layout::stage1::rect m5 $x [expr {$y - $half}] [expr {$x + 2 * $half}] [expr {$y + $half}]
        lassign [lmap value [lrange [dict get $geometry underpass] 2 3] {expr {round($value * 1e9)}}] x y
        lnasize::layout::stage1::stack 4 5 [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
        set index 0
        foreach text {p1 p2 bulk} {
            if {![dict exists $shapes labels $text]} {
                error "$child has no pin $text"
            }
            lassign [dict get $shapes labels $text] type rect
            lnasize::layout::stage1::paint_box $type $rect
            lnasize::layout::stage1::name $text $type $rect [incr index]
        }
        property LEFview TRUE
    }
    load $cell
    select top cell
    return $spirals
}

# Inside Magic: Magic's capacitance of each spiral cell alone, in farads,
# by cell name: the capacitors that Magic writes from the spiral's net,
# which holds p1 and p2. A cell that holds its tap gives the substrate the
# name of the tap's net, bulk or a shield's, and a shield's own capacitance
# to the substrate is no part of the spiral's.
proc lnasize::layout::extract::spiral_capacitance {folder work} {
    variable cell
    set result [dict create]
    set handle [open [file join $folder $cell.mag]]
    set text [read $handle]
    close $handle
    extract do local
    foreach {- child} [regexp -all -inline -line {^use (\S+)} $text] {
        if {[dict exists $result $child]} {
            continue
        }
        load [file join $folder $child]
        extract all
        ext2spice format ngspice
        ext2spice cthresh 0
        ext2spice -o [file join $work $child.spice]
        dict set result $child [capacitance [file join $work $child.spice] {p1 p2}]
    }
    return $result
}

# The sum of the capacitors of a netlist that join two nets, in farads; with
# nets named, only those that join one of them to another net.
proc lnasize::layout::extract::capacitance {path {nets {}}} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set total 0.0
    foreach line $lines {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value] || $a eq $b} {
            continue
        }
        if {[llength $nets] && ($a in $nets) == ($b in $nets)} {
            continue
        }
        set total [expr {$total + [value $value]}]
    }
    return $total
}

# Runs Tcl in Magic with the kit's technology after loading this file.
# Stops with Magic's reason when the script fails.
proc lnasize::layout::extract::magic {work body} {
    variable script
    set log [file join $work magic.log]
    set text [format {lappend auto_path %s
source %s
cd %s
if {[catch {%s} problem]} {
    puts "FAILED: $problem"
    exit 1
}
exit 0} [list [file join $lnasize::home lib]] [list $script] [list $work] $body]
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {[catch {exec magic -dnull -noconsole -rcfile $rc >& $log << $text}]} {
        set handle [open $log]
        set output [read $handle]
        close $handle
        if {[regexp -line {^FAILED: (.*)$} $output -> reason]} {
            error "magic: $reason"
        }
        error "magic stopped; see $log"
    }
}

# Writes the project's extraction of the stage in folder to output: Magic's
# capacitance extraction with each spiral as its inductor2 line, sub=0 and
# its kind, and the spiral's own metal capacitance, from Magic's extraction
# of the spiral cell alone, split into halves from each end to a substrate
# node of that spiral. The node reaches the spiral's bulk net through the
# model's Rsub and Csub for a plain or stacked spiral, and through the
# model's shield resistance, its Rsub, alone for a shielded one. Every
# element but the kit devices and inductor2 lines is a plain R or C.
proc lnasize::layout::extract::write {folder output} {
    variable cell
    set folder [file normalize $folder]
    set output [file normalize $output]
    set work [file join [file dirname $output] extract]
    file delete $output
    file delete -force $work
    file mkdir $work
    magic $work [format {
        set spirals [lnasize::layout::extract::spiral_capacitance %1$s %2$s]
        set numbers [lnasize::layout::extract::abstract %1$s]
        extract do local
        extract do capacitance
        extract do coupling
        extract no resistance
        extract all
        ext2spice format ngspice
        ext2spice cthresh 0
        ext2spice hierarchy on
        ext2spice blackbox on
        ext2spice subcircuit top on
        ext2spice -o %3$s
        set handle [open %4$s w]
        puts $handle [list capacitance $spirals numbers $numbers]
        close $handle
    } [list $folder] [list $work] [list [file join $work $cell.spice]] [list [file join $work spirals.tcl]]]

    set handle [open [file join $work spirals.tcl]]
    set spirals [read $handle]
    close $handle
    lassign [subcircuit [file join $work $cell.spice] $cell] header lines
    # Rsub and Csub of the substrate follow the metal area alone, and the
    # frequency that the model asks for changes no branch; a shield's
    # resistance is its li1 and met1 at tt.
    set kit [lnasize::kit::load sky130]
    set corner [lnasize::kit::corner $kit tt]
    set centre [dict get [lnasize::kit::band 2.4] centre]
    set devices {}
    set wires {}
    set found {}
    foreach words $lines {
        set model [lindex [lsearch -all -inline -not $words *=*] end]
        if {[string match C* [lindex $words 0]]} {
            lappend wires [join $words " "]
        } elseif {[dict exists $spirals numbers $model]} {
            if {[llength $words] != 5} {
                error "Magic wrote spiral $model with [expr {[llength $words] - 2}] nodes, not three"
            }
            lassign $words - p1 p2 bulk
            set name [string range $model [string length ${cell}_] end]
            dict with spirals numbers $model {}
            set model_values [lnasize::spiral::model $kit $corner $n $w $s $d $centre $kind]
            set half [expr {[dict get $spirals capacitance $model] / 2.0}]
            lappend devices [lnasize::spiral::line $name $p1 $p2 $bulk $n $w $s $d 0 $kind]
            lappend wires \
                "C${name}_p1 $p1 substrate_$name [format %.6g $half]" \
                "C${name}_p2 $p2 substrate_$name [format %.6g $half]" \
                "Rsubstrate_$name substrate_$name $bulk [format %.6g [dict get $model_values Rsub]]"
            # the model's shield has no substrate capacitance
            if {$kind ne "shield"} {
                lappend wires "Csubstrate_$name substrate_$name $bulk [format %.6g [dict get $model_values Csub]]"
            }
            lappend found $model
        } elseif {[string match -nocase sky130_fd_pr__* $model]} {
            lappend devices [join $words " "]
        } else {
            error "Magic wrote '[join $words " "]', which is neither a kit device, a spiral nor a capacitor"
        }
    }
    foreach model [dict keys [dict get $spirals numbers]] {
        if {$model ni $found} {
            error "Magic wrote no instance of spiral $model"
        }
    }
    set text [list "* $cell: Magic's capacitance extraction, each spiral as its inductor2 line with its metal's capacitance to a substrate or shield node of its own" \
        [join $header " "] {*}$devices {*}$wires ".ends $cell"]
    set handle [open $output w]
    puts $handle [join $text \n]
    close $handle
    return $output
}

# From a shell: tclsh extract.tcl LAYOUT_FOLDER OUTPUT
if {[info exists argv0] && [file normalize $argv0] eq $lnasize::layout::extract::script} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh [info script] LAYOUT_FOLDER OUTPUT"
        exit 2
    }
    if {[catch {lnasize::layout::extract::write {*}$argv} problem]} {
        puts stderr "extraction: $problem"
        exit 1
    }
    puts [file normalize [lindex $argv 1]]
}
