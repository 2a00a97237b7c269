source [file join [file dirname [info script]] common.tcl]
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

proc spiral_lines {path name} {
    set text [lnasize::stage1::read_file $path]
    set lines [lsearch -all -inline -regexp [split $text \n] "^(X$name |C${name}_|Rsubstrate_$name |Csubstrate_$name )"]
    if {[llength $lines] != 5} {
        error "$path holds [llength $lines] lines of $name, not its device line, two halves and a substrate branch"
    }
    return $lines
}

test extraction-spiral-1 {an extracted spiral's two-port against its model at the band centre} -body {
    set lines [spiral_lines $extracted Lg1]
    lassign [regexp -inline {^XLg1 (\S+) (\S+) (\S+) (.*) sub=0$} [lindex $lines 0]] - p1 p2 bulk sizes
    lassign [twoport $lines $p1 $p2 $bulk [file join $out extracted]] y11 y21
    lassign [twoport [list "XLg1 $p1 $p2 $bulk $sizes"] $p1 $p2 $bulk [file join $out model]] m11 m21
    set result {}
    foreach name {y11 y21} found [list $y11 $y21] model [list $m11 $m21] {
        set gap [expr {[magnitude [sub $found $model]] / [magnitude $model]}]
        lappend result $name [expr {$gap < 0.1 ? "ok" : "[format %.3g $gap] apart: extracted $found, model $model"}]
    }
    set result
} -result {y11 ok y21 ok}

test extraction-spiral-2 {every spiral of the extraction has its device line with its own branch off, two halves and a substrate branch} -body {
    lmap name {Lg1 Ls1 Ld1} {
        set lines [spiral_lines $extracted $name]
        regexp { sub=0$} [lindex $lines 0]
    }
} -result {1 1 1}

test extraction-ports-1 {the extraction is one subcircuit with the stage's ports in order} -body {
    regexp -line -inline {^\.subckt .*$} [lnasize::stage1::read_file $extracted]
} -result {{.subckt lna_sky130_stage1 in out vdd vss ibias}}

cleanupTests
