source [file join [file dirname [info script]] common.tcl]
source [file join $::home layout sky130 lvs.tcl]

set layout [file join $::home layout sky130]
set cases [file join $::home tests cases]
set work [file join $::scratch layout_stage1]
set drawn [file join $work drawn]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
file delete -force $work
file mkdir $work

# exit status and output of a command
proc shell {args} {
    set code [catch {exec {*}$args 2>@1} output options]
    if {$code && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        return -options $options $output
    }
    list [expr {$code ? [lindex [dict get $options -errorcode] 2] : 0}] [regsub {\nchild process exited abnormally$} $output ""]
}

proc draw {sizes folder {schematic ""}} {
    if {$schematic eq ""} {
        set schematic [file join $::cases stage1_provisional.spice]
    }
    shell tclsh [file join $::layout stage1.tcl] $sizes $schematic $folder
}

proc lvs {folder schematic name} {
    shell tclsh [file join $::layout lvs.tcl] $folder $schematic [file join $::work $name]
}

proc extract {folder output} {
    shell tclsh [file join $::layout extract.tcl] $folder $output
}

proc add {name key value} {
    upvar $name sums
    if {![dict exists $sums $key]} {
        dict set sums $key 0
    }
    dict set sums $key [expr {[dict get $sums $key] + $value}]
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

# a copy of the provisional schematic with one line edited
proc planted {name from to} {
    set text [text_of [file join $::cases stage1_provisional.spice]]
    if {[string first $from $text] < 0} {
        error "the provisional schematic holds no '$from'"
    }
    write_file [file join $::work $name.spice] [string map [list $from $to] $text]
}

# the labels that the taps of a layout reach by metal, one "kind labels
# count" line each
proc ties {gds} {
    shell $::python [file join $::layout ties.py] $gds
}

# The layer's rectangles of a drawn cell in rows: a dict from each bottom
# and top to the rectangles' left edges, west first.
proc rows {folder layer} {
    set shapes [lnasize::layout::stage1::shapes [file join $folder lna_sky130_stage1.mag]]
    set found [dict create]
    foreach rect [lnasize::layout::stage1::layer $shapes $layer] {
        lassign $rect l b r t
        dict lappend found [list $b $t] [list $l $r]
    }
    dict map {key rects} $found {lsort -integer -index 0 $rects}
}

# The runs of rectangles, west to east, that stand less than a micron apart,
# as the count of each run.
proc runs {rects} {
    set counts {}
    set end ""
    foreach rect $rects {
        lassign $rect l r
        if {$end eq "" || $l - $end > 1000} {
            lappend counts 0
        }
        lset counts end [expr {[lindex $counts end] + 1}]
        set end $r
    }
    return $counts
}

# The elements of the one .subckt of an extracted netlist: a dict of ports
# and a list of {name nodes model values}.
proc elements {path} {
    lassign [lnasize::layout::extract::subcircuit $path lna_sky130_stage1] header lines
    set found {}
    foreach words $lines {
        set nodes {}
        set values [dict create]
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set values [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        set name [lindex $words 0]
        if {[string match X* $name]} {
            set model [lindex $nodes end]
            set nodes [lrange $nodes 0 end-1]
        } else {
            set values [dict create value [lindex $nodes end]]
            set nodes [lrange $nodes 0 end-1]
        }
        lappend found [list $name $nodes $model $values]
    }
    dict create ports [lrange $header 2 end] elements $found
}

# Magic's capacitance of the whole layout, flattened, spirals and all: the
# sum of its capacitors between two nets, as signoff counts it.
proc flat_capacitance {gds} {
    set folder [file join $::work flat]
    file mkdir $folder
    set script [format {gds read %s
load lna_sky130_stage1
select top cell
flatten flat
load flat
cd %s
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o flat.spice
exit 0} [list $gds] [list $folder]]
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    exec magic -dnull -noconsole -rcfile $rc >& [file join $folder magic.log] << $script
    lnasize::layout::extract::capacitance [file join $folder flat.spice]
}

set status [draw [file join $cases stage1_sizes.tcl] $drawn]
set gds [file join $drawn lna_sky130_stage1.gds]
set extracted [file join $work lna_sky130_stage1.extracted.spice]

test layout-stage1-draw-1 {the sizes file draws the stage and one cell for each spiral, named after the device} -body {
    lassign $status code output
    set uses [regexp -all -inline -line {^use (\S+)} [text_of [file join $drawn lna_sky130_stage1.mag]]]
    list $code [file exists $gds] [lsort [lmap {- cell} $uses {set cell}]] \
        [lmap name {Lg1 Ls1 Ld1} {file exists [file join $drawn lna_sky130_stage1_$name.mag]}]
} -result {0 1 {lna_sky130_stage1_Ld1 lna_sky130_stage1_Lg1 lna_sky130_stage1_Ls1} {1 1 1}}

test layout-stage1-draw-2 {the ports are labelled on metal in the top cell, in the schematic's order} -body {
    set text [text_of [file join $drawn lna_sky130_stage1.mag]]
    set ports {}
    foreach {- layer name index} [regexp -all -inline -line {^rlabel (\S+) .* (\S+)\nport (\d+)} $text] {
        lappend ports [list $index $name $layer]
    }
    lmap port [lsort -integer -index 0 $ports] {lrange $port 1 2}
} -result {{in metal4} {out metal4} {vdd metal5} {vss metal4} {ibias metal4}}

test layout-stage1-draw-3 {the net bias carries a label in the top cell, which is no port} -body {
    set text [text_of [file join $drawn lna_sky130_stage1.mag]]
    set lines [split $text \n]
    set found {}
    foreach index [lsearch -all -regexp $lines { bias$}] {
        regexp {^rlabel (\S+) } [lindex $lines $index] -> layer
        lappend found $layer [string match "port *" [lindex $lines $index+1]]
    }
    set found
} -result {metal2 0}

test layout-stage1-drc-1 {Magic's full rules and the kit's KLayout deck find nothing} -body {
    lnasize::layout::stage1::check $gds [file join $work drc]
} -result {magic {} klayout {}}

test layout-stage1-drc-2 {a metal1 line just under the minimum width, planted in a copy, is found by both} -body {
    set script [format {gds read %s
load lna_sky130_stage1
box values 0um 300um 0.135um 302um
paint m1
gds write %s
exit 0} [list $gds] [list [file join $work planted.gds]]]
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    exec magic -dnull -noconsole -rcfile $rc >& [file join $work planted.log] << $script
    lnasize::layout::stage1::check [file join $work planted.gds] [file join $work planted_drc]
} -result {magic {{Metal1 width < 0.14um (met1.1)} 1} klayout {m1.1 1}}

test layout-stage1-lvs-1 {the stand-in LVS matches the provisional schematic} -body {
    lvs $drawn [file join $cases stage1_provisional.spice] lvs
} -result {0 {Final result: Circuits match uniquely.}}

test layout-stage1-lvs-2 {a schematic with the gate and source of M1 swapped does not match} -body {
    set schematic [planted swapped "XM1 drain gate source vss" "XM1 drain source gate vss"]
    lassign [lvs $drawn $schematic swapped] code output
    list $code [regexp {Final result: Netlists do not match} $output]
} -result {1 1}

test layout-stage1-lvs-3 {a layout copy without the source wire does not match} -body {
    set copy [file join $work cut]
    file delete -force $copy
    file copy $drawn $copy
    set path [file join $copy lna_sky130_stage1.mag]
    set text [text_of $path]
    regexp -line {^rlabel metal5 (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ source$} $text -> l b r t
    set kept {}
    set layer ""
    set removed 0
    foreach line [split $text \n] {
        regexp {^<< (\S+) >>} $line -> layer
        if {$layer eq "metal5" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> l1 b1 r1 t1]
                && $l1 < $r && $l < $r1 && $b1 < $t && $b < $t1} {
            incr removed
            continue
        }
        lappend kept $line
    }
    write_file $path [join $kept \n]
    lassign [lvs $copy [file join $cases stage1_provisional.spice] cut_lvs] code output
    list [expr {$removed > 0}] $code [regexp {Final result: Netlists do not match} $output]
} -result {1 1 1}

test layout-stage1-lvs-4 {a spiral with other turns in the schematic fails, though the black boxes connect alike} -body {
    set schematic [planted turns "d=0.00012 nr_r=4" "d=0.00012 nr_r=5"]
    lassign [lvs $drawn $schematic turns] code output
    list $code [regexp {lna_sky130_stage1_Lg1 is drawn with n 4, the schematic has 5} $output]
} -result {1 1}

test layout-stage1-lvs-7 {a spiral of another kind in the schematic fails, though its numbers and nodes match} -body {
    set schematic [planted kind "d=0.00012 nr_r=4" "d=0.00012 nr_r=4 shield=1"]
    lassign [lvs $drawn $schematic kind] code output
    list $code [regexp {lna_sky130_stage1_Lg1 is drawn with kind plain, the schematic has shield} $output]
} -result {1 1}

test layout-stage1-lvs-8 {a spiral both shielded and stacked in the schematic is refused} -body {
    set schematic [planted both "d=0.00012 nr_r=4" "d=0.00012 nr_r=4 shield=1 stack=1"]
    lvs $drawn $schematic both
} -match glob -result {1 {stand-in lvs: *both.spice: XLg1 has both shield=1 and stack=1}}

test layout-stage1-lvs-5 {a capacitor of another size fails on netgen's property errors} -body {
    set schematic [planted sized "XCex1 gate source sky130_fd_pr__cap_mim_m3_1 w=1e-05" "XCex1 gate source sky130_fd_pr__cap_mim_m3_1 w=1.2e-05"]
    lassign [lvs $drawn $schematic sized] code output
    list $code [regexp {Property errors were found} $output]
} -result {1 1}

test layout-stage1-lvs-6 {a missing schematic or layout fails} -body {
    list [lindex [lvs $drawn [file join $work missing.spice] missing] 0] \
        [lindex [lvs [file join $work missing] [file join $cases stage1_provisional.spice] missing] 0]
} -result {1 1}

test layout-stage1-extract-1 {the extraction holds every device and port of the schematic, the loop's nets by name} -body {
    lassign [extract $drawn $extracted] code output
    set netlist [elements $extracted]
    set sizes [dict create]
    set spirals {}
    foreach element [dict get $netlist elements] {
        lassign $element name nodes model values
        set kind [regsub {^sky130_fd_pr__} $model ""]
        switch -glob -- $kind {
            nfet_* - pfet_* {
                add sizes "$kind [lindex $nodes 1]" [dict get $values w]
            }
            cap_mim_m3_1 {
                add sizes "mim [lsort [lrange $nodes 0 1]]" [expr {[dict get $values w] * [dict get $values l]}]
            }
            res_* {
                dict set sizes "$kind [lsort [lrange $nodes 0 1]]" [dict get $values l]
            }
            inductor2 {
                lappend spirals [list $name $nodes [dict get $values nr_r] [dict get $values sub]]
            }
        }
    }
    list $code [dict get $netlist ports] [lsort [lmap {key value} $sizes {list $key [format %.4g $value]}]] [lsort $spirals]
} -result {0 {in out vdd vss ibias} {{{mim bias ibias} 400} {{mim drain out} 225} {{mim feed in} 2500} {{mim gate source} 100} {{mim vdd vss} 5400} {{nfet_01v8 bias} 10} {{nfet_01v8 gate} 120} {{nfet_01v8 ibias} 6} {{nfet_01v8 mirror} 12} {{nfet_01v8 nbias} 16} {{nfet_01v8 target} 6} {{pfet_01v8 pbias} 12} {{pfet_01v8_lvt reference} 24} {{pfet_01v8_lvt sense} 24} {{res_generic_po out vss} 20} {{res_xhigh_po_0p35 nbias vdd} 47} {{res_xhigh_po_0p69 bias feed} 3.45} {{res_xhigh_po_0p69 divider1 divider2} 96} {{res_xhigh_po_0p69 divider1 target} 96} {{res_xhigh_po_0p69 divider2 divider3} 96} {{res_xhigh_po_0p69 divider3 vss} 96} {{res_xhigh_po_0p69 target vdd} 96}} {{XLd1 {vdd drain vss} 3 0} {XLg1 {feed gate vss} 4 0} {XLs1 {source vss vss} 1 0}}}

test layout-stage1-extract-2 {each spiral's metal hangs in halves on a substrate node of its own, tied to its bulk by the model's Rsub and Csub, a shielded one's by its Rsub alone} -body {
    set netlist [elements $extracted]
    set kit [lnasize::kit::load sky130]
    set corner [lnasize::kit::corner $kit tt]
    set centre [dict get [lnasize::kit::band 2.4] centre]
    set problems {}
    set spirals [dict create]
    foreach element [dict get $netlist elements] {
        lassign $element name nodes model values
        if {$model eq "inductor2"} {
            dict set spirals [string range $name 1 end] [list $nodes $values]
        } elseif {$model eq "" && [string match R* $name] && ![string match substrate_* [lindex $nodes 0]]} {
            lappend problems "$name joins [join $nodes { and }]"
        }
    }
    dict for {spiral found} $spirals {
        lassign $found nodes values
        lassign $nodes p1 p2 bulk
        set node substrate_$spiral
        set branch [dict create]
        foreach element [dict get $netlist elements] {
            lassign $element name pair model element_values
            if {$node in $pair && $model eq ""} {
                dict set branch $name [list [lsearch -all -inline -not $pair $node] \
                    [lnasize::layout::extract::value [dict get $element_values value]]]
            }
        }
        set half [expr {[lnasize::layout::extract::capacitance [file join $work extract lna_sky130_stage1_$spiral.spice] {p1 p2}] / 2.0}]
        set kind plain
        foreach flag {shield stack} {
            if {[dict exists $values $flag] && [dict get $values $flag]} {
                set kind $flag
            }
        }
        set model [lnasize::spiral::model $kit $corner [dict get $values nr_r] [dict get $values w] [dict get $values s] [dict get $values d] \
            $centre $kind]
        set wanted [dict create C${spiral}_p1 [list $p1 $half] C${spiral}_p2 [list $p2 $half] \
            Rsubstrate_$spiral [list $bulk [dict get $model Rsub]]]
        if {$kind ne "shield"} {
            dict set wanted Csubstrate_$spiral [list $bulk [dict get $model Csub]]
        }
        if {[lsort [dict keys $branch]] ne [lsort [dict keys $wanted]]} {
            lappend problems "$spiral's substrate node holds [dict keys $branch]"
            continue
        }
        dict for {name pair} $wanted {
            lassign $pair other value
            lassign [dict get $branch $name] found_other found_value
            if {$found_other ne $other || $value <= 0 || abs($found_value / $value - 1) > 1e-4} {
                lappend problems "$name is [dict get $branch $name], not $pair"
            }
        }
    }
    list [lsort [dict keys $spirals]] $problems
} -result {{Ld1 Lg1 Ls1} {}}

test layout-stage1-extract-3 {the extraction holds at least half of Magic's capacitance of the whole layout} -body {
    set netlist [elements $extracted]
    set joined [dict create]
    foreach element [dict get $netlist elements] {
        lassign $element name nodes model
        if {$model eq "" && [string match R* $name]} {
            dict set joined [lindex $nodes 0] [lindex $nodes 1]
        }
    }
    set own 0.0
    foreach element [dict get $netlist elements] {
        lassign $element name nodes model values
        if {$model eq "" && [string match C* $name]} {
            lassign [lmap node $nodes {expr {[dict exists $joined $node] ? [dict get $joined $node] : $node}}] a b
            if {$a ne $b} {
                set own [expr {$own + [lnasize::layout::extract::value [dict get $values value]]}]
            }
        }
    }
    set magic [flat_capacitance $gds]
    expr {$magic > 0 && $own >= $magic / 2}
} -result 1

test layout-stage1-extract-4 {a missing layout fails the extraction} -body {
    lindex [extract [file join $work missing] [file join $work missing.spice]] 0
} -result 1

test layout-stage1-sizes-1 {other sizes, with both optional networks, redraw the cell, which matches their schematic and is clean} -body {
    set folder [file join $work other]
    list [lindex [draw [file join $cases stage1_sizes_other.tcl] $folder [file join $cases stage1_other.spice]] 0] \
        [lvs $folder [file join $cases stage1_other.spice] other_lvs] \
        [lnasize::layout::stage1::check [file join $folder lna_sky130_stage1.gds] [file join $work other_drc]]
} -result {0 {0 {Final result: Circuits match uniquely.}} {magic {} klayout {}}}

test layout-stage1-sizes-6 {the other drawing passes the spiral check, and its taps reach their nets by metal} -body {
    set folder [file join $work other]
    set expect [file join $work other.expect]
    exec tclsh [file join $layout expect.tcl] [file join $cases stage1_other.spice] > $expect
    lassign [shell $python [file join $layout spiral_check.py] [file join $folder lna_sky130_stage1.gds] --expect $expect] code output
    list $code [lindex [split $output \n] end] [ties [file join $folder lna_sky130_stage1.gds]]
} -result {0 {spiral check: 3 of 3 spirals pass} {0 {ntap tail 2
ntap vdd 2
ptap source,vss 23}}}

test layout-stage1-sizes-2 {a missing sizes file stops the drawing} -body {
    draw [file join $work missing.tcl] [file join $work missing]
} -result [list 1 "stage1 layout: cannot read the sizes file [file join $work missing.tcl]"]

test layout-stage1-sizes-3 {garbled, incomplete and wrong sizes are refused} -body {
    set base [text_of [file join $cases stage1_sizes.tcl]]
    set results {}
    foreach {name text} [list \
        garbled "m1 \{fingers 24 width" \
        incomplete [regsub -line {^ld1 .*$} $base ""] \
        keyless [string map {"bias_resistor {l 3.45e-06}" "bias_resistor {length 3.45e-06}"} $base] \
        negative [string map [list "cex1 \{w 1e-05" "cex1 \{w -1e-05"] $base] \
        word [string map [list "cex1 \{w 1e-05" "cex1 \{w ten"] $base] \
        fraction [string map {"fingers 24" "fingers 24.5"} $base] \
        stranger "$base\noutput_resistor \{w 3e-06 l 1e-06\}" \
        alone "$base\ndamping \{w 3e-05 l 3e-05 count 8\}" \
        older [string map [list "replica \{fingers 2" "mirror \{fingers 2"] $base] \
        unshunted [regsub -line {^output_shunt .*$} $base ""] \
        replica [string map [list "replica \{fingers 2 " "replica \{fingers 2.5 "] $base] \
        kindless [string map [list "d 0.0001 kind plain" "d 0.0001"] $base] \
        coil [string map [list "d 0.00011 kind plain" "d 0.00011 kind coil"] $base] \
    ] {
        catch {lnasize::layout::stage1::sizes [write_file [file join $work $name.tcl] $text]} message
        lappend results [regsub {^\S+: } $message ""]
    }
    set results
} -result {{not a list of parts with their sizes} {no ld1} {bias_resistor has no l} {cex1 w is '-1e-05', not a size above zero} {cex1 w is 'ten', not a size above zero} {m1 fingers is '24.5', not a whole number} {output_resistor is no part that this layout draws} {damping and damping_resistor come together or not at all} {mirror is no part that this layout draws} {no output_shunt} {replica fingers is '2.5', not a whole number} {ls1 has no kind, which is one of plain, shield, stack} {ld1 spiral kind 'coil' is none of plain, shield, stack}}

test layout-stage1-sizes-4 {M1 fingers just too narrow for the drain and source vias, or off the grid, stop the drawing} -body {
    set base [text_of [file join $cases stage1_sizes.tcl]]
    set results {}
    foreach {name width} {narrow 1.1e-06 grid 5.0025e-06} {
        set sizes [write_file [file join $work $name.tcl] [string map [list "m1 \{fingers 24 width 5e-06" "m1 \{fingers 24 width $width"] $base]]
        lappend results [draw $sizes [file join $work $name]]
    }
    set results
} -result {{1 {stage1 layout: M1: fingers of 1.1 um leave no room for the drain and source vias}} {1 {stage1 layout: m1 finger width 5.0025 um is off the 0.005 um grid}}}

test layout-stage1-sizes-5 {M1 fingers at the narrowest the vias allow are drawn and match} -body {
    set base [text_of [file join $cases stage1_sizes.tcl]]
    set sizes [write_file [file join $work narrowest.tcl] [string map [list "m1 \{fingers 24 width 5e-06" "m1 \{fingers 24 width 1.15e-06"] $base]]
    set schematic [planted narrowest "XM1 drain gate source vss sky130_fd_pr__nfet_01v8 w=0.00012" "XM1 drain gate source vss sky130_fd_pr__nfet_01v8 w=2.76e-05"]
    set folder [file join $work narrowest]
    list [lindex [draw $sizes $folder] 0] [lvs $folder $schematic narrowest_lvs]
} -result {0 {0 {Final result: Circuits match uniquely.}}}

test layout-stage1-replica-1 {the replica sits in M1's row east of it, its fingers as wide as M1's} -body {
    set found {}
    dict for {span rects} [rows $drawn nmos] {
        lassign $span b t
        if {$t - $b == 5000} {
            lappend found [runs $rects] [expr {[lindex $rects 24 0] - [lindex $rects 23 1] < 20000}]
        }
    }
    set found
} -result {{24 2} 1}

test layout-stage1-loop-1 {the followers and the pair each sit side by side in one row, in one orientation} -body {
    set found {}
    foreach {layer length} {nmos 2000 pmoslvt 3000} {
        set spans {}
        dict for {span rects} [rows $drawn $layer] {
            set kept [lmap rect $rects {expr {[lindex $rect 1] - [lindex $rect 0] == $length ? $rect : [continue]}}]
            if {[llength $kept]} {
                lappend spans [runs $kept]
                set apart [expr {[lindex $kept end 0] - [lindex $kept 0 1]}]
            }
        }
        lappend found $layer $spans [expr {$apart < 40000}]
    }
    set found
} -result {nmos {{1 1}} 1 pmoslvt {{4 4}} 1}

test layout-stage1-ties-1 {every p+ tap reaches vss by metal, each n-well's tap vdd or tail; Ld1 joins drain to vdd and Ls1 source to vss} -body {
    ties $gds
} -result {0 {ntap drain,vdd 2
ntap tail 2
ptap source,vss 21}}

test layout-stage1-loop-2 {loop sizes changed in the schematic are drawn from it, and the earlier drawing no longer matches} -body {
    set text [string map {
        "XMtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8e-06 l=1.5e-06 nf=2" "XMtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.5e-05 l=2e-06 nf=3"
        "XRstart vdd nbias vss sky130_fd_pr__res_xhigh_po_0p35 l=4.7e-05" "XRstart vdd nbias vss sky130_fd_pr__res_xhigh_po_0p35 l=3e-05"
    } [text_of [file join $cases stage1_provisional.spice]]]
    set schematic [write_file [file join $work resized.spice] $text]
    set folder [file join $work resized]
    lassign [lvs $drawn $schematic resized_old] old_code old_output
    list [lindex [draw [file join $cases stage1_sizes.tcl] $folder $schematic] 0] [lvs $folder $schematic resized_lvs] \
        $old_code [regexp {Property errors were found} $old_output]
} -result {0 {0 {Final result: Circuits match uniquely.}} 1 1}

test layout-stage1-loop-3 {a missing, stray or garbled loop line in the schematic is refused} -body {
    set base [text_of [file join $cases stage1_provisional.spice]]
    set results {}
    foreach {name text} [list \
        missing [regsub -line {^XMtail .*\n} $base ""] \
        stray [string map {".ends" "XMextra vdd bias vss vss sky130_fd_pr__nfet_01v8 w=1e-06 l=1.5e-07 nf=1\n.ends"} $base] \
        fraction [string map {"w=8e-06 l=1.5e-06 nf=2" "w=8e-06 l=1.5e-06 nf=2.5"} $base] \
        sizeless [string map {"XRstart vdd nbias vss sky130_fd_pr__res_xhigh_po_0p35 l=4.7e-05" "XRstart vdd nbias vss sky130_fd_pr__res_xhigh_po_0p35"} $base] \
        model [string map {"XRstart vdd nbias vss sky130_fd_pr__res_xhigh_po_0p35" "XRstart vdd nbias vss sky130_fd_pr__res_generic_po"} $base] \
        stage [string map {"XMsense vdd ibias sense vss" "XMsense gate ibias sense vss"} $base] \
        body [string map {"XMsense vdd ibias sense vss" "XMsense vdd ibias sense sense"} $base] \
    ] {
        catch {lnasize::layout::stage1::loop_lines [write_file [file join $work loop_$name.spice] $text]} message
        lappend results [regsub {^\S+: } $message ""]
    }
    set results
} -result {{no XMtail} {XMextra is no part that this layout draws} {XMtail nf is '2.5', not a whole number} {XRstart has no l} {XRstart is a sky130_fd_pr__res_generic_po, not one of res_xhigh_po_0p35, res_xhigh_po_0p69, res_xhigh_po_1p41} {XMsense reaches gate, which the loop does not share with the stage} {XMsense has its body on sense; an nMOS of this layout sits on vss}}

test layout-stage1-loop-4 {a divider joint used outside the divider, or a missing schematic, stops the drawing} -body {
    set schematic [planted joint "XMnbias nbias nbias vss vss" "XMnbias divider2 divider2 vss vss"]
    list [draw [file join $cases stage1_sizes.tcl] [file join $work joint] $schematic] \
        [draw [file join $cases stage1_sizes.tcl] [file join $work nowhere] [file join $work missing.spice]]
} -result [list {1 {stage1 layout: XMnbias reaches divider2 inside the divider, where the layout has no way out}} [list 1 "stage1 layout: cannot read [file join $work missing.spice]"]]

# The design's sizes and schematic with every spiral of one kind.
proc kind_copy {kind} {
    set design [file join $::home designs sky130_2.4]
    set sizes [join [lsearch -all -inline -not -regexp [split [text_of [file join $design stage1_sizes.tcl]] \n] {^\s*(#|$)}] \n]
    foreach part {lg1 ls1 ld1} {
        dict set sizes $part kind $kind
    }
    set sizes [write_file [file join $::work sizes_$kind.tcl] [join [lmap {part values} $sizes {list $part $values}] \n]\n]
    set lines {}
    foreach line [split [text_of [file join $design lna_sky130_stage1.spice]] \n] {
        if {[regexp {^XL[gsd]1 .* inductor2 } $line]} {
            set line "[regsub -all { (shield|stack)=\d+} $line ""] $kind=1"
        }
        lappend lines $line
    }
    list $sizes [write_file [file join $::work schematic_$kind.spice] [join $lines \n]]
}

foreach kind {shield stack} {
    test layout-stage1-kind-$kind "the design with every spiral of kind $kind draws, matches its schematic, is clean in both decks, passes the spiral check and ties every p+ tap to vss" -body {
        lassign [kind_copy $kind] sizes schematic
        set folder [file join $work $kind]
        set expect [file join $work $kind.expect]
        set copy [file join $folder lna_sky130_stage1.gds]
        set code [lindex [draw $sizes $folder $schematic] 0]
        exec tclsh [file join $layout expect.tcl] $schematic > $expect
        lassign [shell $python [file join $layout spiral_check.py] $copy --expect $expect] check output
        lassign [ties $copy] - taps
        set reached [lsort -unique [lmap line [lsearch -all -inline [split $taps \n] "ptap *"] {lindex $line 1}]]
        list $code [lvs $folder $schematic ${kind}_lvs] [lnasize::layout::stage1::check $copy [file join $work ${kind}_drc]] \
            $check [lindex [split $output \n] end] [llength [regexp -all -inline -line " kind $kind/$kind, " $output]] $reached
    } -result {0 {0 {Final result: Circuits match uniquely.}} {magic {} klayout {}} 0 {spiral check: 3 of 3 spirals pass} 3 source,vss}
}

cleanupTests
