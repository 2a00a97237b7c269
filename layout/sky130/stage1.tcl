lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib]
package require lnasize
source [file join [file dirname [file normalize [info script]]] spiral.tcl]
source [file join [file dirname [file normalize [info script]]] bias.tcl]

namespace eval lnasize::layout::stage1 {
    variable cell lna_sky130_stage1
    variable script [file normalize [info script]]
    # sizes key and device name in the schematic of each spiral
    variable spirals {lg1 Lg1 ls1 Ls1 ld1 Ld1}
    # Magic's orientations as x' = a x + b y, y' = d x + e y
    variable orientations {
        0 {1 0 0 1} 90 {0 1 -1 0} 180 {-1 0 0 -1} 270 {0 -1 1 0}
        v {1 0 0 -1} h {-1 0 0 1} 90v {0 1 1 0} 90h {0 -1 -1 0}
    }
    # the orientation that puts the bottom plate contact of a MIM on a side
    variable mim_turns {east 0 south 90 west 180 north 270}
    variable uses 0
}

# Design values: spacing of unrelated metal from a spiral, the spiral
# check's keep-out, gap between nets inside the core and between parts,
# side of a via stack, width of the supply wires and of the bias loop's
# wires, height of the gate bars over the poly contacts, and half the gap
# between the drain bus and the source plate.
proc lnasize::layout::stage1::parameters {} {
    set own {
        clearance 20000
        keep      10000
        gap       1000
        margin    3000
        stack     2000
        supply    8000
        wire      1000
        bar       800
        split     250
    }
    set p [dict merge [lnasize::layout::ruleset] $own]
    if {[dict get $p gap] < [dict get $p low_spacing] || 2 * [dict get $p split] < [dict get $p low_spacing]} {
        error "the gaps between nets below metal4 are under the kit's wide spacing of [dict get $p low_spacing] nm"
    }
    return $p
}

# The sizes file holds one line `part {key value ...}` for each part, sizes
# in metres and each spiral's kind; lines that start with # are comments.
# Two networks are drawn when the file holds them: the damping across the
# supply, a MIM array and a poly resistor, and the feed of Ld1 from vdd
# through a poly resistor to a tank node that a MIM bypasses. The devices
# of the bias loop are not in the file: they are drawn from their lines in
# the schematic.
proc lnasize::layout::stage1::sizes {path} {
    if {![file readable $path]} {
        error "cannot read the sizes file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set sizes [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*(#|$)}] \n]
    if {[catch {dict size $sizes}]} {
        error "$path: not a list of parts with their sizes"
    }
    set wanted {
        m1 {fingers width l} replica {fingers width l}
        input_block {w l} cex1 {w l} output_block {w l}
        decoupling {w l count} bias_resistor {l} output_shunt {w l}
        lg1 {n w s d} ls1 {n w s d} ld1 {n w s d}
    }
    set optional {damping {w l count} damping_resistor {w l} tank_bypass {w l} feed_resistor {w l}}
    foreach part [dict keys $sizes] {
        if {![dict exists $wanted $part] && ![dict exists $optional $part]} {
            error "$path: $part is no part that this layout draws"
        }
    }
    foreach {one other} {damping damping_resistor tank_bypass feed_resistor} {
        if {[dict exists $sizes $one] != [dict exists $sizes $other]} {
            error "$path: $one and $other come together or not at all"
        }
    }
    dict for {part keys} [dict merge $wanted [dict filter $optional script {part -} {dict exists $sizes $part}]] {
        if {![dict exists $sizes $part]} {
            error "$path: no $part"
        }
        set values [dict get $sizes $part]
        if {[catch {dict size $values}]} {
            error "$path: $part is not a list of keys and values"
        }
        foreach key $keys {
            if {![dict exists $values $key]} {
                error "$path: $part has no $key"
            }
            set value [dict get $values $key]
            if {![string is double -strict $value] || $value <= 0} {
                error "$path: $part $key is '$value', not a size above zero"
            }
        }
    }
    variable spirals
    foreach part [dict keys $spirals] {
        if {![dict exists $sizes $part kind]} {
            error "$path: $part has no kind, which is one of [join $lnasize::spiral::kinds {, }]"
        }
        if {[catch {lnasize::spiral::kind [dict get $sizes $part kind]} problem]} {
            error "$path: $part $problem"
        }
    }
    foreach {part key} {m1 fingers replica fingers decoupling count damping count lg1 n ls1 n ld1 n} {
        if {![dict exists $sizes $part]} {
            continue
        }
        set value [dict get $sizes $part $key]
        if {$value != round($value)} {
            error "$path: $part $key is '$value', not a whole number"
        }
    }
    # copies of a device, written only when there are more than one
    foreach part {m1 replica} {
        if {![dict exists $sizes $part copies]} {
            dict set sizes $part copies 1
            continue
        }
        set copies [dict get $sizes $part copies]
        if {![string is double -strict $copies] || $copies < 1 || $copies != round($copies)} {
            error "$path: $part copies is '$copies', not a whole number above zero"
        }
        set fingers [expr {int(round([dict get $sizes $part fingers]))}]
        if {$fingers % int(round($copies))} {
            error "$path: $part has $fingers fingers, which $copies copies do not share evenly"
        }
        dict set sizes $part copies [expr {int(round($copies))}]
    }
    return $sizes
}

proc lnasize::layout::stage1::value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[tgkmunpfa])?$} $text -> number unit]} {
        error "cannot read the value '$text'"
    }
    set factor [expr {$unit eq "" ? 1.0 : [dict get $scales [string tolower $unit]]}]
    expr {$number * $factor}
}

# The lines of one .subckt of a SPICE file, continuations joined.
proc lnasize::layout::stage1::subcircuit {path name} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set text [regsub -all {\n\+} $text " "]
    set inside 0
    set found {}
    set header ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            set inside 1
            set header $words
        } elseif {$inside && $first eq ".ends"} {
            return [list $header $found]
        } elseif {$inside && [llength $words] && ![string match {\**} $first]} {
            lappend found $words
        }
    }
    error "$path holds no complete .subckt $name"
}

# Metres to nanometres, refused off the grid.
proc lnasize::layout::stage1::nm {value what} {
    set grid [dict get [lnasize::layout::ruleset] grid]
    set nm [expr {round($value * 1e9)}]
    if {abs($value * 1e9 - $nm) > 1e-3 || $nm % $grid} {
        error "$what [expr {$value * 1e6}] um is off the [expr {$grid / 1000.0}] um grid"
    }
    return $nm
}

proc lnasize::layout::stage1::microns {nm} {
    string trimright [string trimright [format %.3f [expr {$nm / 1000.0}]] 0] .
}

proc lnasize::layout::stage1::um {nm} {
    format %.3fum [expr {$nm / 1000.0}]
}

proc lnasize::layout::stage1::snap {nm} {
    set grid [dict get [lnasize::layout::ruleset] grid]
    expr {int(round(double($nm) / $grid)) * $grid}
}

proc lnasize::layout::stage1::rect {type l b r t} {
    if {$r <= $l || $t <= $b} {
        error "empty $type rectangle $l $b $r $t"
    }
    box values [um $l] [um $b] [um $r] [um $t]
    paint $type
}

proc lnasize::layout::stage1::paint_box {type area} {
    rect $type {*}$area
}

# A label on metal; a port when index is given.
proc lnasize::layout::stage1::name {text type area {index 0}} {
    lassign $area l b r t
    box values [um $l] [um $b] [um $r] [um $t]
    label $text c $type
    if {$index} {
        port make $index
    }
}

# Metal from level low to level high over the area, with each via inset by
# its surround, so that the stack is one net from bottom to top.
proc lnasize::layout::stage1::stack {low high area} {
    set p [parameters]
    lassign $area l b r t
    for {set level $low} {$level <= $high} {incr level} {
        rect m$level $l $b $r $t
    }
    for {set level $low} {$level < $high} {incr level} {
        set inset [dict get $p via${level}_inset]
        set size [dict get $p via$level]
        if {$r - $l - 2 * $inset < $size || $t - $b - 2 * $inset < $size} {
            error "a via stack of [microns [expr {$r - $l}]] by [microns [expr {$t - $b}]] um holds no via$level"
        }
        rect v$level [expr {$l + $inset}] [expr {$b + $inset}] [expr {$r - $inset}] [expr {$t - $inset}]
    }
}

# geometry of rectangles {l b r t}

proc lnasize::layout::stage1::bounds {rects} {
    if {![llength $rects]} {
        error "no rectangles to bound"
    }
    lassign [lindex $rects 0] l b r t
    foreach rect $rects {
        lassign $rect l1 b1 r1 t1
        set l [expr {min($l, $l1)}]
        set b [expr {min($b, $b1)}]
        set r [expr {max($r, $r1)}]
        set t [expr {max($t, $t1)}]
    }
    list $l $b $r $t
}

proc lnasize::layout::stage1::grow {rect amount} {
    lassign $rect l b r t
    list [expr {$l - $amount}] [expr {$b - $amount}] [expr {$r + $amount}] [expr {$t + $amount}]
}

proc lnasize::layout::stage1::touches {one other} {
    lassign $one l b r t
    lassign $other l1 b1 r1 t1
    expr {$l <= $r1 && $l1 <= $r && $b <= $t1 && $b1 <= $t}
}

# whether two rectangles share more than an edge
proc lnasize::layout::stage1::overlaps {one other} {
    lassign $one l b r t
    lassign $other l1 b1 r1 t1
    expr {$l < $r1 && $l1 < $r && $b < $t1 && $b1 < $t}
}

proc lnasize::layout::stage1::edge {parts key index} {
    lindex [dict get $parts $key] $index
}

proc lnasize::layout::stage1::centre {rect} {
    lassign $rect l b r t
    list [snap [expr {($l + $r) / 2.0}]] [snap [expr {($b + $t) / 2.0}]]
}

proc lnasize::layout::stage1::turn {orient rect} {
    variable orientations
    lassign [dict get $orientations $orient] a b d e
    lassign $rect x0 y0 x1 y1
    set xs [list [expr {$a * $x0 + $b * $y0}] [expr {$a * $x1 + $b * $y1}]]
    set ys [list [expr {$d * $x0 + $e * $y0}] [expr {$d * $x1 + $e * $y1}]]
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
}

proc lnasize::layout::stage1::shift {rect dx dy} {
    lassign $rect l b r t
    list [expr {$l + $dx}] [expr {$b + $dy}] [expr {$r + $dx}] [expr {$t + $dy}]
}

# The rectangles and labels of a .mag file, in nanometres: a dict of
# layer -> rectangles, and a dict of label text -> {layer rectangle}.
proc lnasize::layout::stage1::shapes {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set scale 10.0
    set layer ""
    set rects [dict create]
    set labels [dict create]
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set scale [expr {10.0 * $num / $den}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> l b r t]} {
            dict lappend rects $layer [lmap value [list $l $b $r $t] {expr {round($value * $scale)}}]
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (.+)$} $line -> type l b r t text]} {
            dict set labels $text [list $type [lmap value [list $l $b $r $t] {expr {round($value * $scale)}}]]
        }
    }
    dict create rects $rects labels $labels
}

proc lnasize::layout::stage1::layer {shapes args} {
    set found {}
    foreach name $args {
        if {[dict exists $shapes rects $name]} {
            lappend found {*}[dict get $shapes rects $name]
        }
    }
    return $found
}

# Every rectangle of the shapes turned and then moved by x y.
proc lnasize::layout::stage1::moved {shapes orient x y} {
    set rects [dict create]
    dict for {name list} [dict get $shapes rects] {
        dict set rects $name [lmap rect $list {shift [turn $orient $rect] $x $y}]
    }
    set labels [dict create]
    dict for {text label} [dict get $shapes labels] {
        lassign $label type rect
        dict set labels $text [list $type [shift [turn $orient $rect] $x $y]]
    }
    dict create rects $rects labels $labels
}

# The bounds of a part's layers but those named in skip. By default they
# include Magic's checkpaint, which reaches several microns past the drawn
# layers; the stage's parts are placed with that room.
proc lnasize::layout::stage1::extent {shapes {skip properties}} {
    set all {}
    dict for {name list} [dict get $shapes rects] {
        if {$name ni $skip} {
            lappend all {*}$list
        }
    }
    bounds $all
}

# A kit device drawn by Magic's own generator into a cell of its own,
# written to folder; returns its shapes.
proc lnasize::layout::stage1::generate {folder name device parameters} {
    load $name -silent
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $parameters]
    # save with a path would rename the cell after the path
    cellname filepath $name $folder
    save
    shapes [file join $folder $name.mag]
}

# Places a cell into the edit cell with its origin at x y. A device is
# flattened into the edit cell, so that only the spirals stay cells.
proc lnasize::layout::stage1::place {name orient x y {flat 1}} {
    variable uses
    box values 0 0 0 0
    getcell $name $orient child 0 0 parent [um $x] [um $y]
    # Magic keeps the name of a flattened use, so each use gets a new one.
    set use ${name}_[incr uses]
    identify $use
    if {$flat} {
        flatten -doinplace $use
    }
    select clear
}

# The metal1 ends of a generated resistor, lowest first: each contact with
# the metal1 that touches it, contacts of one end merged.
proc lnasize::layout::stage1::ends {shapes} {
    set metal [layer $shapes metal1]
    set found {}
    foreach cut [layer $shapes viali] {
        set rect [island $cut $metal]
        set kept {}
        foreach other $found {
            if {[touches $other $rect]} {
                set rect [bounds [list $rect $other]]
            } else {
                lappend kept $other
            }
        }
        set found [lappend kept $rect]
    }
    lsort -integer -index 1 $found
}

proc lnasize::layout::stage1::island {contact metal} {
    set found [list $contact]
    foreach rect $metal {
        if {[touches $rect $contact]} {
            lappend found $rect
        }
    }
    bounds $found
}

# Wires a generated MOS device that is already placed: every poly contact
# to a metal1 bar above and below the fingers, both bars to a strap on the
# west; the drain strips through via1 to a metal2 bus over the upper half of
# the fingers that leaves to the east; the source strips to a metal2 plate
# over the lower half that reaches past the guard ring to the south; the
# guard ring to metal1 on its east side. Strips alternate source and drain
# from the west, so that with an even count both outer strips are sources.
# Returns the stacks that reach up: gate and drain and source to metal
# level top, the guard ring's to metal4 or top if lower.
proc lnasize::layout::stage1::transistor {shapes what {top 5}} {
    set p [parameters]
    dict with p {}
    set diffusion [bounds [layer $shapes ndiff ndiffc nmos pdiff pdiffc pmos pmoslvt]]
    lassign $diffusion dl db dr dt
    set metal [layer $shapes metal1]
    set strips {}
    set tops {}
    set bottoms {}
    foreach cut [layer $shapes viali] {
        lassign [centre $cut] x y
        set rect [island $cut $metal]
        if {$y > $dt} {
            lappend tops $rect
        } elseif {$y < $db} {
            lappend bottoms $rect
        } else {
            lappend strips $rect
        }
    }
    if {[llength $strips] < 2 || ![llength $tops] && ![llength $bottoms]} {
        error "$what: the generator drew no source, drain and gate contacts that can be told apart"
    }
    set strips [lsort -integer -index 0 $strips]
    lassign [bounds [layer $shapes psubdiff psubdiffcont nsubdiff nsubdiffcont]] rl rb rr rt
    set middle [snap [expr {($db + $dt) / 2.0}]]
    set first [expr {[lindex $strips 0 0] - 200}]
    set last [expr {[lindex $strips end 2] + 200}]
    if {$last - $first < $stack} {
        set first [snap [expr {($first + $last - $stack) / 2.0}]]
        set last [expr {$first + $stack}]
    }

    # drain and source strips
    set bus_top [expr {max([lindex [bounds $strips] 3], $middle + $split + $stack)}]
    set index 0
    foreach strip $strips {
        lassign $strip sl sb sr st
        set x [lindex [centre $strip] 0]
        set half [expr {$via1 / 2}]
        if {$index % 2} {
            set zone [list [expr {$middle + $split}] $st]
        } else {
            set zone [list $sb [expr {$middle - $split}]]
        }
        lassign $zone zb zt
        if {$zt - $zb < $via1 + 2 * $via1_inset} {
            error "$what: fingers of [microns [expr {$dt - $db}]] um leave no room for the drain and source vias"
        }
        rect m1 [expr {$x - $half}] $zb [expr {$x + $half}] $zt
        rect v1 [expr {$x - $half}] [expr {$zb + $via1_inset}] [expr {$x + $half}] [expr {$zt - $via1_inset}]
        incr index
    }
    set drain [list [expr {$rr + $gap}] [expr {$middle + $split}] [expr {$rr + $gap + $stack}] $bus_top]
    rect m2 $first [expr {$middle + $split}] [lindex $drain 2] $bus_top
    stack 2 $top $drain
    set plate_bottom [expr {$rb - $gap - $stack}]
    set source [list $first $plate_bottom $last [expr {$rb - $gap}]]
    rect m2 $first $plate_bottom $last [expr {$middle - $split}]
    stack 2 $top $source

    # gate bars and strap
    set strap_right [expr {$rl - $gap}]
    set strap_left [expr {$strap_right - $stack}]
    set low $db
    set high $dt
    if {[llength $tops]} {
        lassign [bounds $tops] - top_bottom top_right -
        rect m1 $strap_left $top_bottom $top_right [expr {$top_bottom + $bar}]
        set high [expr {$top_bottom + $bar}]
    }
    if {[llength $bottoms]} {
        lassign [bounds $bottoms] - - bottom_right bottom_top
        rect m1 $strap_left [expr {$bottom_top - $bar}] $bottom_right $bottom_top
        set low [expr {$bottom_top - $bar}]
    }
    rect m1 $strap_left $low $strap_right $high
    set gate_low [expr {min($db, $middle - $stack / 2)}]
    set gate_high [expr {max($dt, $middle + $stack / 2)}]
    set gate [list $strap_left $gate_low $strap_right $gate_high]
    stack 1 $top $gate

    # guard ring to metal1 on its east side, and down to a stack to metal4
    set contact_left [expr {$rr - $contact}]
    rect mcon $contact_left $db $rr $dt
    set tap [list [expr {$contact_left - $contact_inset / 2}] $plate_bottom [expr {$rr + $contact_inset / 2}] [expr {$dt + $contact_inset}]]
    paint_box m1 $tap
    set vss [list [expr {$rr + $gap}] $plate_bottom [expr {$rr + $gap + $stack}] [expr {$rb - $gap}]]
    rect m1 [lindex $tap 0] $plate_bottom [lindex $vss 0] [lindex $vss 3]
    stack 1 [expr {min(4, $top)}] $vss

    set all [list [extent $shapes] $drain $source $gate $vss]
    dict create gate $gate drain $drain source $source vss $vss middle $middle \
        ring [list $rl $rb $rr $rt] bounds [bounds $all]
}

# Copies of a generated nMOS, count of them, one under another from the
# placement at x y, each wired by transistor and joined to the others. The
# gates join on metal4 west of the guard rings, the drains on metal5 east of
# them, the sources on metal4 over the fingers, and the vss stacks on
# metal1 under the drain stacks. Returns what transistor returns, with the
# gate, source, vss and middle of the lowest copy, the drain of the highest,
# and the ring and bounds of all.
proc lnasize::layout::stage1::parallel {name shapes count x y what} {
    set p [parameters]
    dict with p {}
    set copies {}
    set offset $y
    for {set index 0} {$index < $count} {incr index} {
        place $name 0 $x $offset
        set copy [transistor [moved $shapes 0 $x $offset] $what]
        lappend copies $copy
        if {$index == 0} {
            lassign [bounds [lmap key {ring drain source gate vss} {dict get $copy $key}]] - low - high
            set pitch [expr {$high - $low + $margin}]
        }
        set offset [expr {$offset - $pitch}]
    }
    set top [lindex $copies 0]
    set bottom [lindex $copies end]
    if {$count == 1} {
        return $top
    }
    # Metal5 beside the gate stacks would come closer to the source plates
    # than the metal5 spacing, so the gates join on metal4 alone.
    lassign [dict get $bottom gate] l b r -
    rect m4 $l $b $r [edge $top gate 3]
    lassign [dict get $bottom vss] l b r -
    rect m1 $l $b $r [edge $top vss 3]
    lassign [dict get $bottom source] l b r -
    rect m4 $l $b $r [edge $top source 3]
    # The drains join beside the source plates of the copies between them,
    # so the metal5 keeps its spacing from the plates' metal5.
    lassign [dict get $bottom drain] l b r -
    set l [expr {max($l, [edge $bottom source 2] + $top_spacing)}]
    if {$r - $l < $metal_width} {
        error "$what: the copies' drain stacks leave no room for a metal5 join beside the source plates"
    }
    rect m5 $l $b $r [edge $top drain 3]
    dict create gate [dict get $bottom gate] drain [dict get $top drain] \
        source [dict get $bottom source] vss [dict get $bottom vss] middle [dict get $bottom middle] \
        ring [bounds [lmap copy $copies {dict get $copy ring}]] \
        bounds [bounds [lmap copy $copies {dict get $copy bounds}]]
}

# The parts of a generated MIM: capm, the metal3 bottom plate, the metal4
# top plate over capm, and the metal4 strip of the bottom plate contact.
proc lnasize::layout::stage1::mim {shapes} {
    set capm [bounds [layer $shapes mimcap mimcapcontact]]
    set plate [bounds [layer $shapes metal3 via3 mimcap mimcapcontact]]
    set top [grow [bounds [layer $shapes mimcapcontact]] 5]
    set contacts [layer $shapes via3]
    if {![llength $contacts]} {
        error "the MIM generator drew no bottom plate contact"
    }
    set strip $contacts
    foreach rect [layer $shapes metal4] {
        if {[touches $rect [bounds $contacts]]} {
            lappend strip $rect
        }
    }
    set strip [bounds $strip]
    dict create capm $capm plate $plate top $top strip $strip extent [extent $shapes]
}

proc lnasize::layout::stage1::mim_turn {side} {
    variable mim_turns
    dict get $mim_turns $side
}

# The MIM parts relative to a placement at x y with the bottom plate
# contact on side.
proc lnasize::layout::stage1::mim_at {shapes side x y} {
    mim [moved $shapes [mim_turn $side] $x $y]
}

# Metal4 from the top plate outwards on side, length beyond the plate.
proc lnasize::layout::stage1::tab {parts side length} {
    lassign [dict get $parts top] l b r t
    switch -- $side {
        east  {set area [list [expr {$r - 500}] $b [expr {$r + $length}] $t]}
        west  {set area [list [expr {$l - $length}] $b [expr {$l + 500}] $t]}
        north {set area [list $l [expr {$t - 500}] $r [expr {$t + $length}]]}
        south {set area [list $l [expr {$b - $length}] $r [expr {$b + 500}]]}
    }
    paint_box m4 $area
    return $area
}

# Via4 wherever two areas, one of metal4 and one of metal5, overlap
# enough to hold one.
proc lnasize::layout::stage1::join45 {lower upper} {
    set p [parameters]
    lassign $lower l b r t
    lassign $upper l1 b1 r1 t1
    set inset [dict get $p via4_inset]
    set area [list [expr {max($l, $l1) + $inset}] [expr {max($b, $b1) + $inset}] [expr {min($r, $r1) - $inset}] [expr {min($t, $t1) - $inset}]]
    lassign $area l b r t
    if {$r - $l < [dict get $p via4] || $t - $b < [dict get $p via4]} {
        error "metal4 and metal5 overlap too little for a via4"
    }
    paint_box v4 $area
}

# the east or west side of a generated guard ring to metal1
proc lnasize::layout::stage1::ring_tap {ring {side east}} {
    set p [parameters]
    lassign $ring l b r t
    set size [dict get $p contact]
    set inset [dict get $p contact_inset]
    set left [expr {$side eq "east" ? $r - $size : $l}]
    rect mcon $left [expr {$b + 500}] [expr {$left + $size}] [expr {$t - 500}]
    set area [list [expr {$left - $inset / 2}] [expr {$b + 500 - $inset}] [expr {$left + $size + $inset / 2}] [expr {$t - 500 + $inset}]]
    paint_box m1 $area
    return $area
}

# A spiral's pins and body placed with its centre at x y. The ends are the
# squares of lnasize::spiral::path: the outer end of the met5 line and the
# outer end of the met4 underpass; the bulk is the cell's own pin.
proc lnasize::layout::stage1::spiral_at {shapes geometry orient x y} {
    set placed [moved $shapes $orient $x $y]
    foreach pin {p1 p2 bulk} {
        if {![dict exists $placed labels $pin]} {
            error "the spiral cell has no pin $pin"
        }
    }
    set half [expr {[dict get $geometry width] / 2}]
    lassign [dict get $geometry tip] x0 y0
    lassign [dict get $geometry end] x1 y1
    set result [dict create \
        p1 [shift [turn $orient [list $x0 [expr {$y0 - $half}] [expr {$x0 + 2 * $half}] [expr {$y0 + $half}]]] $x $y] \
        p2 [shift [turn $orient [list [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y1 + $half}]]] $x $y] \
        bulk [lindex [dict get $placed labels bulk] 1]]
    set half [expr {[dict get $geometry outer] / 2}]
    dict set result body [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    dict set result extent [extent $placed]
    return $result
}

# Rows of count uses of the MIM cell `cell`, which end at east and hold at
# most as many units as fit in room; the lowest row starts at floor. Under each row a metal4 bus joins the units' bottom plate
# contacts; over it a metal4 bus joins their top plates and runs east to a
# gap before the spine. Returns both kinds of bus, lowest row first.
proc lnasize::layout::stage1::mim_rows {cell unit count east room floor} {
    set p [parameters]
    dict with p {}
    set relative [mim_at $unit south 0 0]
    lassign [dict get $relative extent] extent_left - extent_right -
    set unit_width [expr {$extent_right - $extent_left}]
    set columns [expr {max(1, min($count, ($room + $margin) / ($unit_width + $margin)))}]
    set rows [expr {($count + $columns - 1) / $columns}]
    set columns [expr {($count + $rows - 1) / $rows}]
    set bottoms {}
    set tops {}
    set done 0
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$floor + $supply - 500 - [edge $relative strip 1]}]
        set tabs {}
        set strips {}
        for {set column 0} {$column < $columns && $done < $count} {incr column} {
            set x [expr {$east - ($column + 1) * $unit_width - $column * $margin - $extent_left}]
            place $cell [mim_turn south] $x $y
            set part [mim_at $unit south $x $y]
            lappend tabs [tab $part north $margin]
            lappend strips [dict get $part strip]
            incr done
        }
        lassign [bounds $strips] west - east_strip -
        set bottom [list $west $floor $east_strip [expr {$floor + $supply}]]
        paint_box m4 $bottom
        lappend bottoms $bottom
        set level [expr {[lindex [bounds $tabs] 3] - 500}]
        set top [list [lindex [bounds $tabs] 0] $level [expr {$east + $margin - $gap}] [expr {$level + $supply}]]
        paint_box m4 $top
        lappend tops $top
        set floor [expr {$level + $supply + $margin}]
    }
    dict create bottoms $bottoms tops $tops
}

# The damping resistor a margin west of the rows, whose west edge is at
# west: its upper end on the damping capacitors' bottom plate buses and its
# lower end and guard ring on the lowest vss bus, each by a metal4 riser.
proc lnasize::layout::stage1::damper {shapes west vss damps} {
    variable cell
    set p [parameters]
    dict with p {}
    set ring [bounds [layer $shapes psubdiff psubdiffcont]]
    set x [expr {$west - $margin - [lindex $ring 2]}]
    set y [expr {[lindex $damps 0 1] - $margin - [lindex $ring 3]}]
    place ${cell}_damping_resistor 0 $x $y
    set resistor [moved $shapes 0 $x $y]
    set ring [bounds [layer $resistor psubdiff psubdiffcont]]
    set ends [ends $resistor]
    if {[llength $ends] != 2} {
        error "the damping resistor's generator drew [llength $ends] ends, not two"
    }
    lassign $ends lower upper
    set column [expr {[lindex [centre $ring] 0] - $stack / 2}]
    stack 1 4 $upper
    rect m4 $column [lindex $upper 1] [expr {$column + $stack}] [lindex $damps end 3]
    foreach area $damps {
        lassign $area l b r t
        rect m4 $column $b [expr {$l + 500}] $t
    }
    stack 1 4 $lower
    lassign $vss l b r t
    rect m4 $column $b [expr {$column + $stack}] [lindex $lower 3]
    rect m4 $column $b [expr {$l + 500}] $t
    set area [ring_tap $ring]
    rect m1 [expr {[lindex $lower 2] - 500}] [lindex $lower 1] [lindex $area 2] [lindex $lower 3]
    name damp m4 [lindex $damps 0]
}

# The output shunt, turned so that its ends face west and east, with its
# ring centred on the middle of the output block's strip but its bottom no
# lower than floor: returns the placement's y and the ring's top.
proc lnasize::layout::stage1::shunt_level {shapes strip floor} {
    set turned [moved $shapes 90 0 0]
    lassign [bounds [layer $turned psubdiff psubdiffcont]] - rb - rt
    set level [expr {max([lindex [centre $strip] 1], $floor + ($rt - $rb) / 2.0)}]
    set y [snap [expr {$level - ($rb + $rt) / 2.0}]]
    list $y [expr {$y + $rt}]
}

# The output shunt east of the out port at height y: its west end on the
# port on metal4, its east end and its ring on metal4 down to the hub.
# Returns its footprint.
proc lnasize::layout::stage1::shunt {shapes out y hub_top} {
    variable cell
    set p [parameters]
    dict with p {}
    set turned [moved $shapes 90 0 0]
    lassign [bounds [layer $turned psubdiff psubdiffcont]] ring_left
    set x [expr {[lindex $out 2] + $gap - $ring_left}]
    place ${cell}_output_shunt 90 $x $y
    set turned [moved $shapes 90 $x $y]
    set ring [bounds [layer $turned psubdiff psubdiffcont]]
    set ends [lsort -integer -index 0 [ends $turned]]
    if {[llength $ends] != 2} {
        error "the output shunt's generator drew [llength $ends] ends, not two"
    }
    lassign $ends west east
    stack 1 4 $west
    lassign $out ol ob or ot
    lassign $west l b r t
    rect m4 [expr {$or - 500}] $b [expr {$l + 500}] $t
    if {$b < $ob || $t > $ot} {
        rect m4 $ol [expr {min($b, $ob)}] $or [expr {max($t, $ot)}]
    }
    stack 1 4 $east
    lassign $east l b r t
    rect m4 $l [expr {$hub_top - 500}] $r $t
    set area [ring_tap $ring]
    rect m1 [expr {$r - 500}] $b [lindex $area 2] $t
    bounds [list [drawn $turned] $area]
}

# The feed of Ld1: the tank capacitor's top plate, tabbed north, to the
# outer end p1 of Ld1 on metal5; the feed resistor over the tab, turned so
# that its ends face west and east, the east end down to the tab, the west
# end to vdd on metal5 towards the spine, and its guard ring to the spine;
# the tank capacitor's bottom plate contact to the spine. Returns the vdd
# wire, which ends at the spine, and the resistor's west end.
proc lnasize::layout::stage1::feed {shapes tank tab p1 spine_left spine_right} {
    variable cell
    set p [parameters]
    dict with p {}
    lassign $tab tab_left tab_bottom tab_right tab_top
    lassign $p1 p1_left - p1_right -
    set bridge [list [expr {min($tab_left, $p1_left)}] $tab_bottom [expr {max($tab_right, $p1_right)}] $tab_top]
    paint_box m5 $bridge
    join45 $tab $bridge
    set rise [list $p1_left $tab_bottom $p1_right [lindex [centre $p1] 1]]
    paint_box m5 $rise
    name tank m5 $rise
    lassign [dict get $tank strip] l b r t
    rect m4 [expr {$spine_right - 500}] $b [expr {$l + 500}] $t

    set turned [moved $shapes 90 0 0]
    lassign [lsort -integer -index 0 [ends $turned]] - east
    set ring [bounds [layer $turned psubdiff psubdiffcont]]
    set x [expr {$tab_left + $stack - [lindex [centre $east] 0]}]
    set y [expr {$tab_top + $margin - [lindex $ring 1]}]
    place ${cell}_feed_resistor 90 $x $y
    set resistor [moved $shapes 90 $x $y]
    set ends [lsort -integer -index 0 [ends $resistor]]
    if {[llength $ends] != 2} {
        error "the feed resistor's generator drew [llength $ends] ends, not two"
    }
    lassign $ends west east
    set ring [bounds [layer $resistor psubdiff psubdiffcont]]
    stack 1 4 $east
    rect m4 [lindex $east 0] [expr {$tab_top - 500}] [lindex $east 2] [lindex $east 1]
    stack 1 5 $west
    set vdd [list $spine_left [lindex $west 1] [lindex $west 2] [lindex $west 3]]
    paint_box m5 $vdd
    set area [ring_tap $ring west]
    set level [lindex [centre $ring] 1]
    set tap [list [expr {[lindex $ring 0] - $gap - $stack}] [expr {$level - $stack / 2}] [expr {[lindex $ring 0] - $gap}] [expr {$level + $stack / 2}]]
    rect m1 [expr {[lindex $tap 2] - 500}] [lindex $tap 1] [lindex $area 2] [lindex $tap 3]
    stack 1 4 $tap
    rect m4 [expr {$spine_right - 500}] [lindex $tap 1] [lindex $tap 0] [lindex $tap 3]
    list $vdd $west
}

# Draws the stage into the edit cell. The floor plan: M1 at the origin with
# Cex1 beside its gate and the replica beside its drain; Lg1 to the west
# with its inner end facing the gate; Ls1 below with its outer end under
# the source; Ld1 above with its inner end over the drain, the output block
# beside it and the output shunt beyond the block, and the tank capacitor,
# when there is one, between the core and Ld1's outer end. The feed network
# sits under Lg1, the decoupling and damping rows above it. A metal4 spine
# carries vss from the feed network up between Lg1 and Ld1 to the rows,
# with vdd on metal5 over it; a metal4 rail under the core joins it to Ls1
# and to the bulk taps. The bias loop sits east of the output shunt, clear
# of the spirals, nearest the replica: two metal2 lanes under the core
# carry bias and ibias from the replica to it, and bias on west to the
# spine and down it to the bias resistor; vdd comes to it on metal2 from
# its route to Ld1, over the core.
proc lnasize::layout::stage1::draw {sizes lines folder} {
    variable cell
    variable spirals
    set p [parameters]
    dict with p {}
    set parts [file join $folder parts]
    file mkdir $parts

    # spirals, one cell each
    set spiral_shapes [dict create]
    set geometry [dict create]
    foreach {key name} $spirals {
        lassign [lmap k {n w s d kind} {dict get $sizes $key $k}] n w s d kind
        lnasize::layout::spiral::write $folder $n $w $s $d ${cell}_$name $kind
        set path [lnasize::spiral::path $n $w $s $d]
        dict set geometry $name [dict create \
            outer [expr {round([dict get $path outer] * 1e9)}] width [nm $w "$name width"] \
            tip [lmap value [lrange [dict get $path metal5] 0 1] {expr {round($value * 1e9)}}] \
            end [lmap value [lrange [dict get $path underpass] 2 3] {expr {round($value * 1e9)}}]]
        dict set spiral_shapes $name [shapes [file join $folder ${cell}_$name.mag]]
    }

    # devices, each from the kit's generator
    set devices [dict create]
    foreach part {m1 replica} {
        set values [dict get $sizes $part]
        dict set devices $part [generate $parts ${cell}_$part sky130_fd_pr__nfet_01v8 [list \
            w [microns [nm [dict get $values width] "$part finger width"]] \
            l [microns [nm [dict get $values l] "$part length"]] \
            nf [expr {int(round([dict get $values fingers])) / [dict get $values copies]}] guard 1]]
    }
    foreach part {cex1 input_block output_block decoupling} {
        set values [dict get $sizes $part]
        dict set devices $part [generate $parts ${cell}_$part sky130_fd_pr__cap_mim_m3_1 [list \
            w [microns [nm [dict get $values w] "$part width"]] \
            l [microns [nm [dict get $values l] "$part length"]]]]
    }
    dict set devices bias_resistor [generate $parts ${cell}_bias_resistor sky130_fd_pr__res_xhigh_po_0p69 \
        [list l [microns [nm [dict get $sizes bias_resistor l] "bias resistor length"]]]]
    foreach {part device} {tank_bypass sky130_fd_pr__cap_mim_m3_1 feed_resistor sky130_fd_pr__res_generic_po
            output_shunt sky130_fd_pr__res_generic_po} {
        if {[dict exists $sizes $part]} {
            set values [dict get $sizes $part]
            dict set devices $part [generate $parts ${cell}_$part $device [list \
                w [microns [nm [dict get $values w] "$part width"]] \
                l [microns [nm [dict get $values l] "$part length"]]]]
        }
    }
    if {[dict exists $sizes damping]} {
        set values [dict get $sizes damping]
        dict set devices damping [generate $parts ${cell}_damping sky130_fd_pr__cap_mim_m3_1 [list \
            w [microns [nm [dict get $values w] "damping width"]] \
            l [microns [nm [dict get $values l] "damping length"]]]]
        set values [dict get $sizes damping_resistor]
        dict set devices damping_resistor [generate $parts ${cell}_damping_resistor sky130_fd_pr__res_generic_po [list \
            w [microns [nm [dict get $values w] "damping resistor width"]] \
            l [microns [nm [dict get $values l] "damping resistor length"]]]]
    }
    set loop_shapes [loop_devices $parts $lines]

    load $cell -silent

    # M1 and Cex1
    set m1 [parallel ${cell}_m1 [dict get $devices m1] [dict get $sizes m1 copies] 0 0 M1]
    set middle [dict get $m1 middle]
    lassign [dict get $m1 gate] gate_left gate_bottom gate_right gate_top
    lassign [dict get $m1 source] source_left source_bottom source_right source_top
    set cex1 [dict get $devices cex1]
    set relative [mim_at $cex1 west 0 0]
    lassign [dict get $relative capm] - capm_bottom capm_right capm_top
    set x [expr {$gate_left - $mim_spacing - $gap - [edge $relative capm 2]}]
    set y [snap [expr {$middle - ($capm_bottom + $capm_top) / 2.0}]]
    place ${cell}_cex1 [mim_turn west] $x $y
    set cex1 [mim_at $cex1 west $x $y]
    lassign [dict get $cex1 plate] - plate_bottom plate_right -
    rect m3 [expr {$plate_right - 500}] [expr {min($source_bottom, $plate_bottom)}] [expr {$source_left + 500}] $source_top
    if {$plate_bottom > $source_bottom} {
        rect m3 [expr {$plate_right - 500}] $source_bottom $plate_right [expr {$plate_bottom + 500}]
    }
    lassign [dict get $cex1 top] - top_bottom top_right top_top
    set low [expr {max($top_bottom, $gate_bottom)}]
    set high [expr {min($top_top, $gate_top)}]
    if {$high - $low < $gap} {
        error "Cex1 and the gate of M1 overlap too little to be joined"
    }
    rect m4 [expr {$top_right - 500}] $low [expr {$gate_left + 500}] $high

    # Replica of M1's finger east of M1's stacks, in the row of M1's top
    # copy. Its source joins its guard ring's stack, which reaches metal4
    # for the hub; its drain leaves east past that stack.
    if {[dict get $sizes replica copies] != 1} {
        error "the replica is drawn as one copy, not [dict get $sizes replica copies]"
    }
    set shapes [dict get $devices replica]
    lassign [bounds [layer $shapes psubdiff psubdiffcont]] ring_left
    set x [expr {[edge $m1 bounds 2] + $margin - ($ring_left - $gap - $stack)}]
    place ${cell}_replica 0 $x 0
    set replica [transistor [moved $shapes 0 $x 0] XMreplica 3]
    lassign [dict get $replica source] - b r t
    rect m3 [expr {$r - 500}] $b [expr {[edge $replica vss 0] + 500}] $t
    stack 3 4 [dict get $replica vss]
    lassign [dict get $replica drain] l b r t
    set replica_drop [list [expr {$r + $gap}] $b [expr {$r + $gap + $wire}] [expr {$b + $wire}]]
    rect m3 $l $b [lindex $replica_drop 2] [lindex $replica_drop 3]
    lassign [bounds [list [dict get $m1 bounds] [dict get $cex1 extent] [dict get $replica bounds] $replica_drop]] \
        core_left core_bottom core_right core_top

    # spiral places
    set relative [spiral_at [dict get $spiral_shapes Lg1] [dict get $geometry Lg1] 270 0 0]
    lassign [centre [dict get $relative p2]] - p2_y
    set spine_right [expr {$core_left - $margin}]
    set spine_left [expr {$spine_right - $supply}]
    set lg1_x [expr {$spine_left - $margin - [edge $relative p2 2]}]
    set lg1_y [expr {$middle - $p2_y}]
    set lg1 [spiral_at [dict get $spiral_shapes Lg1] [dict get $geometry Lg1] 270 $lg1_x $lg1_y]

    # Lanes under the core carry ibias from the replica's drain and bias from
    # its gate east to the loop, bias also west to the spine. The hub drops
    # so that bias keeps the spiral check's keep-out from the turns of Ls1,
    # which end at least the spiral's spacing under the hub.
    set ibias_top [expr {$core_bottom - $gap}]
    set ibias_bottom [expr {$ibias_top - $wire}]
    set bias_top [expr {$ibias_bottom - $gap}]
    set bias_bottom [expr {$bias_top - $wire}]
    set hub_top [expr {min($core_bottom - $margin,
        $bias_bottom + $supply + [nm [dict get $sizes ls1 s] "Ls1 spacing"] - $keep - $gap)}]
    set hub_bottom [expr {$hub_top - $supply}]
    set relative [spiral_at [dict get $spiral_shapes Ls1] [dict get $geometry Ls1] v 0 0]
    set source_x [lindex [centre [dict get $m1 source]] 0]
    set ls1_x [expr {$source_x - [lindex [centre [dict get $relative p1]] 0]}]
    # The square at the end of the underpass lies on the hub. One taller than
    # the hub keeps its top on the hub's top and reaches down, so that it
    # stays clear of the output block and the shunt over the hub.
    set ls1_y [expr {min($hub_bottom, $hub_top - [dict get $geometry Ls1 width]) - [edge $relative p2 1]}]
    set ls1 [spiral_at [dict get $spiral_shapes Ls1] [dict get $geometry Ls1] v $ls1_x $ls1_y]

    set relative [spiral_at [dict get $spiral_shapes Ld1] [dict get $geometry Ld1] 0 0 0]
    set drain_width [dict get $geometry Ld1 width]
    set drain_right [edge $m1 drain 2]
    set drain_y [lindex [centre [dict get $m1 drain]] 1]
    set rise_west [expr {max($drain_right, $core_right) + $gap}]
    set p1_floor [expr {$core_top + $clearance}]

    # heights of the output block and the output shunt east of it, and over
    # both the level of the loop's vdd, which Ld1 keeps clear of
    set block [mim_at [dict get $devices output_block] east 0 0]
    lassign [dict get $block extent] - extent_bottom - extent_top
    set block_y [snap [expr {max($drain_y, $hub_top + $gap + ($extent_top - $extent_bottom) / 2.0) - ($extent_bottom + $extent_top) / 2.0}]]
    set block [mim_at [dict get $devices output_block] east 0 $block_y]
    lassign [shunt_level [dict get $devices output_shunt] [dict get $block strip] [expr {$ibias_top + $margin}]] shunt_y shunt_top
    set block_top [lindex [drawn [moved [dict get $devices output_block] [mim_turn east] 0 $block_y]] 3]
    set vdd_bottom [expr {max($core_top, $block_top, $shunt_top) + $gap}]
    set p1_floor [expr {max($p1_floor, $vdd_bottom + $stack + $keep + $gap)}]
    if {[dict exists $devices tank_bypass]} {
        # the tank capacitor over the core, under the outer end of Ld1
        set tank [dict get $devices tank_bypass]
        set shifted [mim_at $tank west 0 0]
        set x [expr {$spine_right + $margin - [edge $shifted extent 0]}]
        set y [expr {max($core_top, $drain_y + $drain_width / 2) + $margin - [edge $shifted extent 1]}]
        place ${cell}_tank_bypass [mim_turn west] $x $y
        set tank [mim_at $tank west $x $y]
        set tank_tab [tab $tank north $margin]
        # the feed resistor sits over the tab, and both keep the spiral
        # check's 10 um from the turns of Ld1
        set p1_floor [expr {max($p1_floor, [lindex $tank_tab 3] + $margin + $clearance)}]
        set rise_west [expr {max($rise_west, [edge $tank extent 2] + $gap)}]
    }
    set ld1_x [expr {max($spine_right + $clearance - [edge $relative p1 0],
        $rise_west + $drain_width / 2 - [lindex [centre [dict get $relative p2]] 0])}]
    set ld1_y [expr {$p1_floor - [edge $relative p1 1]}]
    set ld1 [spiral_at [dict get $spiral_shapes Ld1] [dict get $geometry Ld1] 0 $ld1_x $ld1_y]

    place ${cell}_Lg1 270 $lg1_x $lg1_y 0
    place ${cell}_Ls1 v $ls1_x $ls1_y 0
    place ${cell}_Ld1 0 $ld1_x $ld1_y 0

    # gate: wide from Lg1, narrowed to the gate stack beside the source
    set width [dict get $geometry Lg1 width]
    set source_width [expr {min([dict get $geometry Ls1 width], $source_right - $source_left)}]
    set narrow [expr {min($gate_right, min($source_left, $source_x - $source_width / 2) - $top_spacing - $gap)}]
    set wide [list [lindex [centre [dict get $lg1 p2]] 0] [expr {$middle - $width / 2}] $narrow [expr {$middle + $width / 2}]]
    paint_box m5 $wide
    set neck [list [expr {$narrow - 500}] $gate_bottom $gate_right $gate_top]
    paint_box m5 $neck
    name gate m5 $neck

    # source: straight down onto the outer end of Ls1
    set route [list [expr {$source_x - $source_width / 2}] [lindex [centre [dict get $ls1 p1]] 1] [expr {$source_x + $source_width / 2}] [expr {$source_bottom + 500}]]
    paint_box m5 $route
    name source m5 $route

    # drain: east from the drain stack, then up onto the inner end of Ld1
    set drain_x [lindex [centre [dict get $ld1 p2]] 0]
    set run [list [expr {$drain_right - 500}] [expr {$drain_y - $drain_width / 2}] [expr {$drain_x + $drain_width / 2}] [expr {$drain_y + $drain_width / 2}]]
    paint_box m5 $run
    name drain m5 $run
    set rise [list [expr {$drain_x - $drain_width / 2}] [lindex $run 1] [expr {$drain_x + $drain_width / 2}] [lindex [centre [dict get $ld1 p2]] 1]]
    paint_box m5 $rise

    # output block east of the rise, its top plate tabbed under the rise
    set block [dict get $devices output_block]
    set relative [mim_at $block east 0 0]
    set x [expr {$drain_x + $drain_width / 2 + $gap - [edge $relative top 0]}]
    set y $block_y
    place ${cell}_output_block [mim_turn east] $x $y
    set block [mim_at $block east $x $y]
    set length [expr {[edge $block top 0] - ($drain_x - $drain_width / 2 + $via4_inset)}]
    join45 [tab $block west $length] $rise
    lassign [dict get $block strip] strip_left strip_bottom strip_right strip_top
    set out [list [expr {$strip_right - 500}] $strip_bottom [expr {$strip_right + $margin}] $strip_top]
    paint_box m4 $out
    set shunt [shunt [dict get $devices output_shunt] $out $shunt_y $hub_top]

    # vss rail under the core, joined to Ls1's inner end and the rings of M1
    # and the replica
    foreach device [list $m1 $replica] {
        lassign [dict get $device vss] l b r -
        rect m4 $l $hub_bottom $r [expr {$b + 500}]
    }

    # bulk taps of the spirals to the rail and the spine
    foreach name {Lg1 Ls1 Ld1} {
        set spiral [set [string tolower $name]]
        lassign [centre [dict get $spiral bulk]] x y
        set area [list [expr {$x - $stack / 2}] [expr {$y - $stack / 2}] [expr {$x + $stack / 2}] [expr {$y + $stack / 2}]]
        stack 1 4 $area
        dict set taps $name $area
    }
    lassign [dict get $taps Ls1] l b r t
    rect m4 $l $t $r [expr {$hub_bottom + 500}]
    set rail_right $r
    lassign [dict get $taps Ld1] l b r t
    rect m4 $l [expr {$hub_top - 500}] $r $b
    set rail_right [expr {max($rail_right, $r)}]
    rect m4 $spine_left $hub_bottom $rail_right $hub_top
    lassign [dict get $taps Lg1] l b r t
    rect m4 $l $b [expr {$spine_left + 500}] $t

    # feed network under Lg1
    lassign [dict get $lg1 p1] feed_left feed_bottom feed_right feed_top
    set block [dict get $devices input_block]
    set relative [mim_at $block west 0 0]
    set x [expr {$feed_left - 500 - [edge $relative top 2]}]
    set y [expr {min($feed_bottom, [edge $lg1 body 1]) - $clearance - [edge $relative extent 3]}]
    place ${cell}_input_block [mim_turn west] $x $y
    set input [mim_at $block west $x $y]
    set tab [tab $input east [expr {$feed_right + $margin - [edge $input top 2]}]]
    set feed [list $feed_left [expr {[edge $input top 3] - 2 * $stack}] $feed_right [lindex [centre [dict get $lg1 p1]] 1]]
    paint_box m5 $feed
    join45 $tab $feed
    name feed m5 $feed
    lassign [dict get $input strip] strip_left strip_bottom strip_right strip_top
    set in_port [list [expr {$strip_left - $margin}] $strip_bottom [expr {$strip_left + 500}] $strip_top]
    paint_box m4 $in_port
    if {[lindex $tab 2] + $margin > $spine_left} {
        error "the input block reaches the vss spine"
    }

    # Bias resistor under the tab, its upper end to the tab. Its lower end
    # drops on metal2 under its ring and runs to the bias lane under the
    # spine; its ring ties to the spine.
    set resistor [dict get $devices bias_resistor]
    set ring [bounds [layer $resistor psubdiff psubdiffcont]]
    set feed_x [lindex [centre $feed] 0]
    set x [expr {$feed_x - [lindex [centre $ring] 0]}]
    set y [expr {[edge $input top 1] - $margin - [lindex $ring 3]}]
    place ${cell}_bias_resistor 0 $x $y
    set resistor [moved $resistor 0 $x $y]
    set ends [ends $resistor]
    if {[llength $ends] != 2} {
        error "the bias resistor's generator drew [llength $ends] ends, not two"
    }
    lassign $ends lower upper
    stack 1 4 $upper
    rect m4 {*}[lrange $upper 0 2] [expr {[edge $input top 1] + 500}]
    set resistor_ring [bounds [layer $resistor psubdiff psubdiffcont]]
    set spine_x [snap [expr {($spine_left + $spine_right) / 2.0}]]
    stack 1 2 $lower
    lassign $lower l b r t
    set turn [expr {[lindex $resistor_ring 1] - $gap - $wire}]
    rect m2 $l $turn $r $t
    rect m2 $l $turn [expr {$spine_x + $wire / 2}] [expr {$turn + $wire}]
    rect m2 [expr {$spine_x - $wire / 2}] $turn [expr {$spine_x + $wire / 2}] $bias_top
    set area [ring_tap $resistor_ring]
    set x [expr {[lindex $resistor_ring 2] + $gap}]
    set level [lindex [centre $resistor_ring] 1]
    rect m1 [lindex $area 0] [expr {$level - $stack / 2}] [expr {$x + 500}] [expr {$level + $stack / 2}]
    set area [list $x [expr {$level - $stack / 2}] [expr {$x + $stack}] [expr {$level + $stack / 2}]]
    stack 1 4 $area
    rect m4 $x [lindex $area 1] [expr {$spine_left + 500}] [lindex $area 3]
    if {$x + $stack + $margin > $spine_left} {
        error "the bias resistor's tap reaches the vss spine"
    }
    set spine_bottom [lindex $area 1]

    # decoupling rows above Lg1, the damping network above them
    set east [expr {$spine_left - $margin}]
    set room [expr {$east - [edge $lg1 extent 0]}]
    set floor [expr {max([edge $lg1 extent 3], [edge $taps Lg1 3]) + $clearance}]
    set rows [mim_rows ${cell}_decoupling [dict get $devices decoupling] \
        [expr {int(round([dict get $sizes decoupling count]))}] $east $room $floor]
    set vss_areas [dict get $rows bottoms]
    set vdd_areas [dict get $rows tops]
    foreach area $vss_areas {
        lassign $area l b r t
        rect m4 [expr {$r - 500}] $b $spine_right $t
    }
    if {[dict exists $devices damping]} {
        set floor [expr {[lindex $vdd_areas end 3] + $margin}]
        set rows [mim_rows ${cell}_damping [dict get $devices damping] \
            [expr {int(round([dict get $sizes damping count]))}] $east $room $floor]
        lappend vdd_areas {*}[dict get $rows tops]
        set west [lindex [bounds [concat $vss_areas $vdd_areas [dict get $rows bottoms]]] 0]
        damper [dict get $devices damping_resistor] $west [lindex $vss_areas 0] [dict get $rows bottoms]
    }
    set roof [lindex $vdd_areas end 3]

    # spine, and vdd over it to Ld1 or to its feed
    set spine [list $spine_left $spine_bottom $spine_right [lindex $vss_areas end 3]]
    paint_box m4 $spine
    if {[dict exists $devices tank_bypass]} {
        lassign [feed [dict get $devices feed_resistor] $tank $tank_tab [dict get $ld1 p1] $spine_left $spine_right] vdd_route vdd_end
    } else {
        lassign [dict get $ld1 p1] - p1_bottom - p1_top
        set vdd_route [list $spine_left $p1_bottom [lindex [centre [dict get $ld1 p1]] 0] $p1_top]
        paint_box m5 $vdd_route
        # the loop's vdd leaves the route east of the spine
        set vdd_end [list [expr {$spine_right + $gap}] $p1_bottom [expr {$spine_right + $gap + $stack}] [expr {$p1_bottom + min($stack, $p1_top - $p1_bottom)}]]
        stack 2 5 $vdd_end
    }
    set column [list $spine_left [lindex $vdd_route 1] $spine_right $roof]
    paint_box m5 $column
    foreach area $vdd_areas {
        lassign $area l b r t
        set landing [list [expr {$r - 2 * $stack}] $b $spine_right $t]
        paint_box m5 $landing
        join45 $area $landing
    }

    # the bias loop east of the output shunt, where it keeps the clearance
    # from the spirals, nearest the replica
    set plan [loop_plan $lines $loop_shapes]
    set pads [lmap spiral [list $lg1 $ls1 $ld1] {grow [dict get $spiral p2] $margin}]
    set obstacles $pads
    foreach spiral [list $lg1 $ls1 $ld1] {
        lappend obstacles [grow [bounds [list [dict get $spiral body] [dict get $spiral p1]]] $clearance]
    }
    lassign [dict get $taps Ld1] l b r t
    set riser [grow [list $l [expr {$hub_top - 500}] $r $b] $margin]
    lassign [loop_place $plan $obstacles $riser [expr {max([lindex $shunt 2], [lindex $out 2]) + $margin}] \
        [expr {$hub_top + $margin}] [lindex $replica_drop 0] $bias_bottom] dx dy
    set loop [loop_draw $plan $loop_shapes $dx $dy $hub_top $pads]
    set straps_right [lindex [bounds [dict get $loop straps]] 2]
    if {$straps_right > $rail_right} {
        rect m4 [expr {$rail_right - 500}] $hub_bottom $straps_right $hub_top
    }

    # lanes from the replica and vdd from its route to the loop's columns
    set entries [dict get $loop entries]
    lassign [dict get $replica gate] l - r gate_low
    lassign [column_of [list $l 0 $r 0] $wire] l r
    rect m3 $l $bias_bottom $r [expr {$gate_low + 500}]
    stack 2 3 [list $l $bias_bottom $r $bias_top]
    lassign $replica_drop l - r t
    rect m3 $l $ibias_bottom $r $t
    stack 2 3 [list $l $ibias_bottom $r $ibias_top]
    set bias_lane [list [expr {$spine_x - $wire / 2}] $bias_bottom [lindex [dict get $entries bias] 1] $bias_top]
    paint_box m2 $bias_lane
    rect m2 $l $ibias_bottom [lindex [dict get $entries ibias] 1] $ibias_top
    lassign $vdd_end l - r t
    rect m2 $l $vdd_bottom [expr {min($r, $l + $stack)}] $t
    rect m2 $l $vdd_bottom [lindex [dict get $entries vdd] 1] [expr {$vdd_bottom + $stack}]
    set arrivals [dict create bias [list $bias_bottom $bias_top] ibias [list $ibias_bottom $ibias_top] \
        vdd [list $vdd_bottom [expr {$vdd_bottom + $stack}]]]
    dict for {net entry} $entries {
        lassign $entry l r track
        lassign [dict get $arrivals $net] low high
        lassign $track - b - t
        rect m3 $l [expr {min($low, $b)}] $r [expr {max($high, $t)}]
        stack 2 3 [list $l $low $r $high]
        stack 2 3 [list $l $b $r $t]
    }
    name bias m2 $bias_lane

    # ports, in the order of the schematic
    name in m4 $in_port 1
    name out m4 $out 2
    name vdd m5 [list $spine_left [expr {$roof - $supply}] $spine_right $roof] 3
    name vss m4 [lindex $vss_areas 0] 4
    name ibias m4 [dict get $loop tab] 5
    select clear
}

# Draws the stage from a sizes file and the bias loop's lines of the
# schematic, and writes CELL.mag, the spiral cells and CELL.gds into folder.
proc lnasize::layout::stage1::write {sizes_path schematic_path folder} {
    variable cell
    set sizes [sizes $sizes_path]
    set lines [loop_lines $schematic_path]
    file mkdir $folder
    foreach suffix {mag gds} {
        file delete [file join $folder $cell.$suffix]
    }
    draw $sizes $lines $folder
    load $cell
    select top cell
    # save with a path would rename the cell after the path
    cellname filepath $cell $folder
    save
    gds write [file join $folder $cell.gds]
    file delete -force [file join $folder parts]
    return [file join $folder $cell.gds]
}

# Inside Magic: Magic's full rules on the flattened layout in gds, as
# {reason count ...}, empty when clean.
proc lnasize::layout::stage1::rules {gds} {
    variable cell
    magic::drc off
    gds read $gds
    if {[cellname list exists $cell] in {0 ""}} {
        error "$gds holds no cell $cell"
    }
    load $cell
    select top cell
    flatten ${cell}_flat
    load ${cell}_flat
    magic::drc euclidean on
    magic::drc style drc(full)
    select top cell
    # markers of the outermost shapes lie outside the cell
    box grow center 10um
    magic::drc check
    magic::drc catchup
    set found {}
    foreach {why boxes} [magic::drc listall why] {
        lappend found $why [llength $boxes]
    }
    return $found
}

# Magic's full rules and the kit's KLayout deck on gds, each as
# {reason count ...}; the deck's report goes into folder.
proc lnasize::layout::stage1::check {gds folder} {
    variable cell
    variable script
    set gds [file normalize $gds]
    set folder [file normalize $folder]
    if {![file readable $gds]} {
        error "cannot read $gds"
    }
    file mkdir $folder
    set log [file join $folder magic.log]
    set program [format {lappend auto_path %s
source %s
if {[catch {lnasize::layout::stage1::rules %s} found]} {
    puts "FAILED: $found"
    exit 1
}
puts "FOUND $found"
exit 0} [list [file join $lnasize::home lib]] [list $script] [list $gds]]
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set failed [catch {exec magic -dnull -noconsole -rcfile $rc >& $log << $program}]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$failed || ![regexp -line {^FOUND (.*)$} $text -> magic]} {
        error "Magic's rule check did not finish; see $log"
    }
    set deck [file join $::env(PDK_ROOT) sky130A libs.tech klayout drc sky130A_mr.drc]
    set report [file join $folder klayout.lyrdb]
    file delete $report
    set log [file join $folder klayout.log]
    catch {exec klayout -b -r $deck -rd input=$gds -rd report=$report -rd top_cell=$cell \
        -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=2 >& $log}
    if {![file readable $report]} {
        error "the KLayout deck wrote no report; see $log"
    }
    set handle [open $report]
    set text [read $handle]
    close $handle
    set klayout [dict create]
    foreach {- rule} [regexp -all -inline {<item>.*?<category>'?([^<']*)'?</category>} $text] {
        dict incr klayout $rule
    }
    if {[regexp -all {<item>} $text] != [tcl::mathop::+ 0 {*}[dict values $klayout]]} {
        error "cannot read the KLayout report $report"
    }
    dict create magic $magic klayout $klayout
}

# From a shell: tclsh stage1.tcl SIZES SCHEMATIC FOLDER, which runs this
# file in Magic.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh [info script] SIZES SCHEMATIC FOLDER"
        exit 2
    }
    lassign [lmap path $argv {file normalize $path}] sizes schematic folder
    file mkdir $folder
    set log [file join $folder stage1.log]
    set script [format {lappend auto_path %s
source %s
if {[catch {lnasize::layout::stage1::write %s %s %s} problem]} {
    puts "FAILED: $problem"
    exit 1
}
exit 0} [list [file join $lnasize::home lib]] [list [file normalize [info script]]] [list $sizes] [list $schematic] [list $folder]]
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {[catch {exec magic -dnull -noconsole -rcfile $rc >& $log << $script}]} {
        set handle [open $log]
        set text [read $handle]
        close $handle
        if {[regexp -line {^FAILED: (.*)$} $text -> reason]} {
            puts stderr "stage1 layout: $reason"
        } else {
            puts stderr "stage1 layout: Magic stopped; see $log"
        }
        exit 1
    }
    puts [file join $folder lna_sky130_stage1.gds]
}
