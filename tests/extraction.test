source [file join [file dirname [info script]] common.tcl]
source [file join $::home layout sky130 extract.tcl]
namespace import lnasize::complex::*

set kit [lnasize::kit::load sky130]
set band [lnasize::kit::band 2.4]
set tt [lnasize::kit::corner $kit tt]
set out [file join $::scratch extraction]
file delete -force $out
file mkdir $out
set sizes [file join $::home designs sky130_2.4 stage1_sizes.tcl]
set schematic [file join $::home designs sky130_2.4 lna_sky130_stage1.spice]
exec tclsh [file join $::home layout sky130 stage1.tcl] $sizes $schematic $out
set extracted [file join $out lna_sky130_stage1.extracted.spice]
exec tclsh [file join $::home layout sky130 extract.tcl] $out $extracted

# The design with a spiral of each kind, Lg1 shielded, Ls1 plain and Ld1
# stacked, its loop drawn from the design's schematic.
set kinds [file join $::scratch extraction_kinds]
file delete -force $kinds
set mixed_design [edited [file dirname $sizes] [file join $::scratch extraction_design] stage1_sizes.tcl {apply {{text} {
    foreach {part kind} {lg1 shield ls1 plain ld1 stack} {
        if {![regsub -line "^($part .kind )\\w+" $text "\\1$kind" text]} {
            error "the sizes file has no $part line with a kind"
        }
    }
    return $text
}}}]
file mkdir $kinds
exec tclsh [file join $::home layout sky130 stage1.tcl] [file join $mixed_design stage1_sizes.tcl] $schematic $kinds
set mixed [file join $kinds lna_sky130_stage1.extracted.spice]
exec tclsh [file join $::home layout sky130 extract.tcl] $kinds $mixed

# Y11 and Y21 of a spiral between p1 and p2 with the bulk grounded, from the
# lines given, at the band centre
proc twoport {lines p1 p2 bulk folder} {
    set f [dict get $::band centre]
    set model [file join $lnasize::library spice inductor2_sky130.spice]
    set body [lnasize::spice::for_ngspice $::kit [join $lines \n]]
    set deck [join [list "* spiral two-port" [lnasize::spice::header $::kit $::tt] ".include $model" $body \
        "Vone $p1 0 dc 0 ac 1" "Vtwo $p2 0 dc 0 ac 0" "Vbulk $bulk 0 dc 0" ".control" "ac lin 1 $f $f" \
        "let y11 = -i(Vone)" "let y21 = -i(Vtwo)" \
        "let y11r = real(y11)" "let y11i = imag(y11)" "let y21r = real(y21)" "let y21i = imag(y21)" "print y11r y11i y21r y21i" ".endc" ".end"] \n]
    set values [lnasize::spice::run $folder $deck]
    list [list [dict get $values y11r] [dict get $values y11i]] [list [dict get $values y21r] [dict get $values y21i]]
}

# The extraction's lines of a spiral: its device line, the two halves of its
# capacitance and its substrate branch, which a shield's resistance alone
# makes for a shielded spiral.
proc spiral_lines {path name} {
    set text [lnasize::stage1::read_file $path]
    set lines [lsearch -all -inline -regexp [split $text \n] "^(X$name |C${name}_|Rsubstrate_$name |Csubstrate_$name )"]
    set wanted [expr {[regexp { shield=1$} [lindex $lines 0]] ? 4 : 5}]
    if {[llength $lines] != $wanted} {
        error "$path holds [llength $lines] lines of $name, not its device line, two halves and a substrate branch"
    }
    return $lines
}

# the gaps of an extracted spiral's Y11 and Y21 from its model's, each
# "ok" under 10 %
proc against_model {path name folder} {
    set lines [spiral_lines $path $name]
    if {![regexp "^X$name (\\S+) (\\S+) (\\S+) (.*) sub=0( shield=1| stack=1)?$" [lindex $lines 0] -> p1 p2 bulk sizes kind]} {
        error "[lindex $lines 0] is no device line of the extraction"
    }
    lassign [twoport $lines $p1 $p2 $bulk [file join $folder extracted]] y11 y21
    lassign [twoport [list "X$name $p1 $p2 $bulk $sizes$kind"] $p1 $p2 $bulk [file join $folder model]] m11 m21
    set result {}
    foreach name {y11 y21} found [list $y11 $y21] model [list $m11 $m21] {
        set gap [expr {[magnitude [sub $found $model]] / [magnitude $model]}]
        lappend result $name [expr {$gap < 0.1 ? "ok" : "[format %.3g $gap] apart: extracted $found, model $model"}]
    }
    return $result
}

# The extraction's lines of a spiral as a dict: its kind and numbers from the
# device line, and each branch element's value by name.
proc spiral_elements {path name} {
    set lines [spiral_lines $path $name]
    set found [dict create kind plain]
    foreach word [lrange [lindex $lines 0] 5 end] {
        lassign [split $word =] key value
        if {$key in {shield stack} && $value} {
            dict set found kind $key
        } else {
            dict set found $key $value
        }
    }
    foreach line [lrange $lines 1 end] {
        dict set found [lindex $line 0] [list [lrange $line 1 2] [lnasize::layout::extract::value [lindex $line 3]]]
    }
    return $found
}

test extraction-spiral-1 {an extracted spiral's two-port against its model at the band centre} -body {
    against_model $extracted Lg1 $out
} -result {y11 ok y21 ok}

test extraction-spiral-2 {every spiral of the extraction has its device line with its own branch off, two halves and a substrate branch} -body {
    lmap name {Lg1 Ls1 Ld1} {
        set lines [spiral_lines $extracted $name]
        regexp { sub=0( shield=1| stack=1)?$} [lindex $lines 0]
    }
} -result {1 1 1}

test extraction-ports-1 {the extraction is one subcircuit with the stage's ports in order} -body {
    regexp -line -inline {^\.subckt .*$} [lnasize::stage1::read_file $extracted]
} -result {{.subckt lna_sky130_stage1 in out vdd vss ibias}}

test extraction-kind-1 {the stage of each kind carries each spiral's kind on its device line} -body {
    lmap name {Lg1 Ls1 Ld1} {
        lindex [regexp -inline { sub=0.*$} [lindex [spiral_lines $mixed $name] 0]] 0
    }
} -result {{ sub=0 shield=1} { sub=0} { sub=0 stack=1}}

# Ls1 ends on its own bulk, vss, and has no two-port apart from it.
test extraction-kind-2 {a shielded and a stacked spiral's two-port against its model at the band centre} -body {
    lmap name {Lg1 Ld1} {
        list $name [against_model $mixed $name [file join $kinds $name]]
    }
} -result {{Lg1 {y11 ok y21 ok}} {Ld1 {y11 ok y21 ok}}}

test extraction-kind-3 {a shielded spiral reaches its bulk through the model's shield resistance alone, a stacked one through the substrate branch} -body {
    set centre [dict get $band centre]
    set result {}
    foreach name {Lg1 Ld1} {
        set found [spiral_elements $mixed $name]
        set model [lnasize::spiral::model $kit $tt [dict get $found nr_r] [dict get $found w] [dict get $found s] [dict get $found d] \
            $centre [dict get $found kind]]
        set branch [list [dict get $found kind]]
        foreach {element key} [list Rsubstrate_$name Rsub Csubstrate_$name Csub] {
            if {![dict exists $found $element]} {
                lappend branch "no $element"
                continue
            }
            lassign [dict get $found $element] nodes value
            lappend branch [expr {$nodes eq [list substrate_$name vss] && abs($value / [dict get $model $key] - 1) < 1e-4 ? "$key ok" : "$element $nodes $value"}]
        }
        lappend result $name $branch
    }
    set result
} -result {Lg1 {shield {Rsub ok} {no Csubstrate_Lg1}} Ld1 {stack {Rsub ok} {Csub ok}}}

test extraction-capacitance-1 {only the capacitors from the spiral's own net make its capacitance} -body {
    set path [file join $::home tests cases extraction_capacitance.spice]
    list [format %.4g [lnasize::layout::extract::capacitance $path {p1 p2}]] [format %.4g [lnasize::layout::extract::capacitance $path]]
} -result {3.862e-14 2.238e-13}

# Magic's capacitance over the model's 2 Cox + Cs must lie within this
# factor either way: Magic gives a plain spiral some 17 % more than the
# model, and a factor of 2 is a fault.
set spread 1.5

test extraction-capacitance-2 {Magic's capacitance of a shielded, a plain and a stacked spiral cell lies near the model's} -body {
    set centre [dict get $band centre]
    set result {}
    foreach name {Lg1 Ls1 Ld1} {
        set found [spiral_elements $mixed $name]
        set magic [expr {[lindex [dict get $found C${name}_p1] 1] + [lindex [dict get $found C${name}_p2] 1]}]
        set cell [lnasize::layout::extract::capacitance [file join $kinds extract lna_sky130_stage1_$name.spice] {p1 p2}]
        set model [lnasize::spiral::model $kit $tt [dict get $found nr_r] [dict get $found w] [dict get $found s] [dict get $found d] \
            $centre [dict get $found kind]]
        set wanted [expr {2 * [dict get $model Cox] + [dict get $model Cs]}]
        set ratio [expr {$magic / $wanted}]
        puts "$name [dict get $found kind]: Magic [format %.1f [expr {$magic * 1e15}]] fF, model [format %.1f [expr {$wanted * 1e15}]] fF, ratio [format %.3f $ratio]"
        lappend result $name [dict get $found kind] [expr {abs($cell / $magic - 1) < 1e-4}] \
            [expr {$ratio < $spread && $ratio > 1.0 / $spread ? "near" : "ratio [format %.3f $ratio]"}]
    }
    set result
} -result {Lg1 shield 1 near Ls1 plain 1 near Ld1 stack 1 near}

cleanupTests
