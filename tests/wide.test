source [file join [file dirname [info script]] common.tcl]
source [file join $::home layout sky130 lvs.tcl]

set kit [lnasize::kit::load sky130]
set tt [lnasize::kit::corner $kit tt]
set cases [file join $::home tests cases]
set layout [file join $::home layout sky130]
set work [file join $::home build wide]
foreach name {ngspice signoff layout} {
    file delete -force [file join $work $name]
}

proc near {value wanted tolerance} {
    expr {abs($value - $wanted) <= $tolerance * abs($wanted)}
}

proc text_of {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# exit status and output of a command
proc shell {args} {
    set code [catch {exec {*}$args 2>@1} output options]
    if {$code && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        return -options $options $output
    }
    list [expr {$code ? [lindex [dict get $options -errorcode] 2] : 0}] [regsub {\nchild process exited abnormally$} $output ""]
}

# the sizes of the case, with M1 at 240 fingers of 5 um in two copies
proc case_sizes {} {
    join [lsearch -all -inline -not -regexp [split [text_of [file join $::cases wide_stage1_sizes.tcl]] \n] {^\s*(#|$)}] \n
}

# drain current of one device line at vgs = 0.8 V and vds = 1.8 V, with
# the bench of tests/cases/wide_signoff/current.sp
proc current {folder line} {
    set body "$line\nvgate gate 0 dc 0.8\nvdrain drain 0 dc 1.8\n.control\nop\nlet id = -i(vdrain)\nprint id\n.endc"
    set values [lnasize::spice::run $folder [lnasize::device::deck $::kit $::tt "drain current" $body]]
    lnasize::spice::value $values id $folder
}

test wide-copies-1 {a device just under 1 mm is one copy} -body {
    list [lnasize::device::copies 199 5e-6] [lnasize::device::copies 200 4.995e-6] [lnasize::device::copies 1 999e-6]
} -result {1 1 1}

test wide-copies-2 {a device of exactly 1 mm is two copies} -body {
    list [lnasize::device::copies 200 5e-6] [lnasize::device::copies 2 500e-6]
} -result {2 2}

test wide-copies-3 {copies divide the finger count: 201 fingers of 5 um are 3 copies of 67, and a prime count is that many single fingers} -body {
    list [lnasize::device::copies 201 5e-6] [lnasize::device::copies 240 5e-6] [lnasize::device::copies 211 5e-6]
} -result {3 2 211}

test wide-copies-4 {garbled finger counts and widths stop} -body {
    lmap {fingers width} {0 5e-6 ten 5e-6 2.5 5e-6 24 0 24 5um 24 -5e-6} {
        catch {lnasize::device::copies $fingers $width} message
        set message
    }
} -result {{finger count must be above zero, not 0} {finger count 'ten' is not a number} {finger count must be a whole number, not 2.5} {finger width must be above zero, not 0} {finger width '5um' is not a number} {finger width must be above zero, not -5e-6}}

test wide-copies-5 {a single finger of 1 mm or more stops} -body {
    lnasize::device::copies 4 1e-3
} -returnCodes error -result {a finger of 1000 um is 1 mm or wider, so no copy of the device is under that}

test wide-copies-6 {the committed schematic holds the device lines that the committed sizes give, without m} -body {
    set sizes [join [lsearch -all -inline -not -regexp [split [text_of [file join $::home designs sky130_2.4 stage1_sizes.tcl]] \n] {^\s*(#|$)}] \n]
    set text [text_of [file join $::home designs sky130_2.4 lna_sky130_stage1.spice]]
    lmap {part line} {m1 "XM1 drain gate source vss" replica "XMreplica ibias bias vss vss"} {
        set values [dict get $sizes $part]
        set written [lnasize::device::instance $kit [lindex $line 0] {*}[lrange $line 1 end] [dict get $values fingers] [dict get $values width]]
        list [expr {[string first "$written\n" $text] >= 0}] [regexp { m=} $written]
    }
} -result {{1 0} {1 0}}

test wide-writer-1 {the writer puts 240 fingers of 5 um on one line of two copies of 0.6 mm} -body {
    set text [lnasize::writer::stage1 $kit [case_sizes]]
    lsearch -all -inline [split $text \n] XM1*
} -result {{XM1 drain gate source vss sky130_fd_pr__nfet_01v8 w=0.0006 l=1.5e-07 nf=120 ad=87 as=88.45 pd=634.8 ps=645.38 m=2}}

test wide-ngspice-1 {a single line of 1.2 mm stops ngspice with the modelname error that the copies avoid} -body {
    set line "xwide drain gate 0 0 sky130_fd_pr__nfet_01v8 w=0.0012 l=1.5e-07 nf=240 ad=174 as=175.45 pd=1269.6 ps=1280.18"
    set folder [file join $work ngspice single]
    list [catch {current $folder $line}] [regexp {could not find a valid modelname} [text_of [file join $folder run.log]]]
} -result {1 1}

test wide-ngspice-2 {240 fingers of 5 um draw twice the current of the 120-finger copy, within 0.1 %} -body {
    set folder [file join $work ngspice copies]
    set wide [current [file join $folder wide] [lnasize::device::instance $kit xwide drain gate 0 0 240 5e-6]]
    set copy [current [file join $folder copy] [lnasize::device::instance $kit xcopy drain gate 0 0 120 5e-6]]
    list [regexp -line {^xwide .* w=600 .* m=2$} [text_of [file join $folder wide run.sp]]] \
        [regexp {modelname} [text_of [file join $folder wide run.log]]] \
        [near $wide [expr {2.0 * $copy}] 0.001]
} -result {1 0 1}

test wide-signoff-1 {the case's schematic holds the sizer's line} -body {
    set line [lnasize::device::instance $kit XM1 d g s b 240 5e-6]
    expr {[string first "$line\n" [text_of [file join $cases wide_signoff wide.spice]]] >= 0}
} -result 1

test wide-signoff-2 {the drain current under signoff sim --schematic against the sizer's run} -body {
    set saved [pwd]
    cd $::home
    set code [catch {exec signoff sim -j 1 tests/cases/wide_signoff/wide.toml current --corner tt --schematic --out [file join $work signoff] 2>@1} output]
    cd $saved
    if {$code || ![regexp {current tt: id=(\S+)} $output -> signoff]} {
        error "signoff sim did not print the current: $output"
    }
    set own [current [file join $work ngspice signoff] [lnasize::device::instance $kit xdut drain gate 0 0 240 5e-6]]
    # signoff prints six digits
    near $signoff $own 1e-4
} -result 1

set drawn [file join $work layout drawn]
set schematic [file join $work layout lna_sky130_stage1.spice]
file mkdir [file join $work layout]
write_file $schematic "[lnasize::writer::stage1 $kit [case_sizes]]\n"
set status [shell tclsh [file join $layout stage1.tcl] [file join $cases wide_stage1_sizes.tcl] $schematic $drawn]

test wide-layout-1 {M1 in two copies is drawn as two rows of 120 fingers, the replica's 4 beside the upper, and matches the writer's line in the stand-in LVS} -body {
    set lvs [shell tclsh [file join $layout lvs.tcl] $drawn $schematic [file join $work layout lvs]]
    set shapes [lnasize::layout::stage1::shapes [file join $drawn lna_sky130_stage1.mag]]
    set rows [dict create]
    foreach rect [lnasize::layout::stage1::layer $shapes nmos] {
        lassign $rect left bottom right top
        if {$top - $bottom == 5000} {
            dict lappend rows $bottom [list $left $right]
        }
    }
    # fingers less than a micron apart are one device
    set counts {}
    foreach bottom [lsort -integer -decreasing [dict keys $rows]] {
        set runs {}
        set end ""
        foreach rect [lsort -integer -index 0 [dict get $rows $bottom]] {
            lassign $rect left right
            if {$end eq "" || $left - $end > 1000} {
                lappend runs 0
            }
            lset runs end [expr {[lindex $runs end] + 1}]
            set end $right
        }
        lappend counts $runs
    }
    set fingers 0
    foreach line [split [text_of [file join $work layout lvs layout.spice]] \n] {
        if {[regexp {^X\S+ \S+ gate \S+ vss sky130_fd_pr__nfet_01v8 .*\sw=5(\s|$)} $line]} {
            incr fingers
        }
    }
    list [lindex $status 0] $counts $lvs $fingers
} -result {0 {{120 4} 120} {0 {Final result: Circuits match uniquely.}} 240}

test wide-layout-2 {a schematic with three copies of M1 fails on netgen's property errors} -body {
    set three [write_file [file join $work layout three.spice] [string map {" m=2\n" " m=3\n"} [text_of $schematic]]]
    lassign [shell tclsh [file join $layout lvs.tcl] $drawn $three [file join $work layout three]] code output
    list $code [regexp {Property errors were found} $output]
} -result {1 1}

test wide-layout-3 {the copies are clean in Magic's full rules and the kit's KLayout deck} -body {
    lnasize::layout::stage1::check [file join $drawn lna_sky130_stage1.gds] [file join $work layout drc]
} -result {magic {} klayout {}}

test wide-layout-4 {garbled copies are refused by the layout's sizes reader} -body {
    set base [text_of [file join $cases wide_stage1_sizes.tcl]]
    lmap copies {0 1.5 two 7} {
        set path [write_file [file join $work layout copies.tcl] [string map [list "copies 2" "copies $copies"] $base]]
        catch {lnasize::layout::stage1::sizes $path} message
        regsub {^\S+: } $message ""
    }
} -result {{m1 copies is '0', not a whole number above zero} {m1 copies is '1.5', not a whole number above zero} {m1 copies is 'two', not a whole number above zero} {m1 has 240 fingers, which 7 copies do not share evenly}}

test wide-layout-5 {a sizes file without copies reads as one copy of each device} -body {
    set sizes [lnasize::layout::stage1::sizes [file join $cases stage1_sizes.tcl]]
    list [dict get $sizes m1 copies] [dict get $sizes replica copies]
} -result {1 1}

test wide-sizes-1 {the sizes of a wide M1 carry its copies for the layout, a narrow one's carry none} -body {
    list [lnasize::stage1::transistor $kit 240 5e-6] [lnasize::stage1::transistor $kit 96 5e-6]
} -result {{fingers 240 width 5e-6 l 0.15e-6 copies 2} {fingers 96 width 5e-6 l 0.15e-6}}

cleanupTests
