namespace eval lnasize::layout::stage1 {
    # The devices of the loop that regulates the replica's drain, by the
    # part of the loop's block that holds them: the row over the routing
    # channel, west to east, with the followers, their sinks, the pair and
    # the loads each side by side in one orientation; and under the channel
    # the compensation MIM, the divider's strings one under another, and the
    # start resistor.
    variable loop {
        row {XMsense XMreference XMsense_sink XMreference_sink XMnbias XMpbias_sink
            XMpbias XMtail XMpair_sense XMpair_reference XMload_diode XMload}
        compensation Xcompensation
        divider {XRupper XRlower1 XRlower2 XRlower3 XRlower4}
        start XRstart
    }
    # the schematic's lines of the stage that the sizes file draws
    variable stage_lines {
        Xinput_block XRbias XLg1 XCex1 XM1 XLs1 XLd1 Xtank_bypass XRfeed
        Xoutput_block XRout XMreplica Xdecoupling Xdamping XRdamp
    }
    # the loop's nets that it shares with the rest of the stage
    variable shared {vdd vss ibias bias}
}

# The loop's lines of the schematic at path: for each device its nodes, its
# model and its sizes in nanometres, w the width of one finger and nf the
# fingers of a MOS. Stops on a missing or garbled line, on a line that
# this layout does not draw, on a loop net that the stage uses but the
# layout does not carry to the loop, and on a loop that leaves out one of
# the nets that the layout carries to it.
proc lnasize::layout::stage1::loop_lines {path} {
    variable cell
    variable loop
    variable stage_lines
    variable shared
    lassign [subcircuit $path $cell] header lines
    set kinds [dict create]
    foreach name [dict get $loop row] {
        dict set kinds $name mos
    }
    dict set kinds [dict get $loop compensation] mim
    foreach name [concat [dict get $loop divider] [list [dict get $loop start]]] {
        dict set kinds $name resistor
    }
    set found [dict create]
    set stage_nets [lrange $header 2 end]
    foreach words $lines {
        set name [lindex $words 0]
        set plain [lsearch -all -inline -not $words *=*]
        set nodes [lrange $plain 1 end-1]
        set model [regsub {^sky130_fd_pr__} [lindex $plain end] ""]
        if {$name in $stage_lines} {
            lappend stage_nets {*}$nodes
            continue
        }
        if {![dict exists $kinds $name]} {
            error "$path: $name is no part that this layout draws"
        }
        if {[dict exists $found $name]} {
            error "$path: $name is written twice"
        }
        set values [dict create]
        foreach word [lsearch -all -inline $words *=*] {
            lassign [split $word =] key value
            dict set values [string tolower $key] $value
        }
        set kind [dict get $kinds $name]
        set wanted [dict get {mos {4 {w l nf}} mim {2 {w l}} resistor {3 {l}}} $kind]
        lassign $wanted count keys
        set models [dict get {
            mos {nfet_01v8 pfet_01v8 pfet_01v8_lvt}
            mim {cap_mim_m3_1}
            resistor {res_xhigh_po_0p35 res_xhigh_po_0p69 res_xhigh_po_1p41}
        } $kind]
        if {$model ni $models} {
            error "$path: $name is a [lindex $plain end], not one of [join $models {, }]"
        }
        if {[llength $nodes] != $count} {
            error "$path: $name has [llength $nodes] nodes, not $count"
        }
        if {[dict exists $values m] && [dict get $values m] != 1} {
            error "$path: $name has m=[dict get $values m], and this layout draws one copy"
        }
        set sizes [dict create]
        foreach key $keys {
            if {![dict exists $values $key]} {
                error "$path: $name has no $key"
            }
            if {[catch {value [dict get $values $key]} number] || $number <= 0} {
                error "$path: $name $key is '[dict get $values $key]', not a size above zero"
            }
            dict set sizes $key $number
        }
        if {$kind eq "mos"} {
            set fingers [dict get $sizes nf]
            if {$fingers != round($fingers)} {
                error "$path: $name nf is '[dict get $values nf]', not a whole number"
            }
            set fingers [expr {int(round($fingers))}]
            dict set sizes nf $fingers
            dict set sizes w [nm [expr {[dict get $sizes w] / $fingers}] "$name finger width"]
            dict set sizes l [nm [dict get $sizes l] "$name length"]
            if {$model eq "nfet_01v8" && [lindex $nodes 3] ne "vss"} {
                error "$path: $name has its body on [lindex $nodes 3]; an nMOS of this layout sits on vss"
            }
        } else {
            foreach key [dict keys $sizes] {
                dict set sizes $key [nm [dict get $sizes $key] "$name [dict get {w width l length} $key]"]
            }
            if {$kind eq "resistor" && [lindex $nodes 2] ne "vss"} {
                error "$path: $name has its body on [lindex $nodes 2]; a poly resistor of this layout sits on vss"
            }
        }
        dict set found $name [dict merge [dict create nodes $nodes model sky130_fd_pr__$model] $sizes]
    }
    foreach name [dict keys $kinds] {
        if {![dict exists $found $name]} {
            error "$path: no $name"
        }
    }
    set used {}
    dict for {name line} $found {
        foreach net [dict get $line nodes] {
            if {$net in $stage_nets && $net ni $shared} {
                error "$path: $name reaches $net, which the loop does not share with the stage"
            }
            lappend used $net
        }
    }
    foreach net $shared {
        if {$net ni $used} {
            error "$path: no device of the loop reaches $net"
        }
    }
    return $found
}

# The loop's devices, each generated into a cell of its own; returns their
# shapes by name.
proc lnasize::layout::stage1::loop_devices {folder lines} {
    variable cell
    set devices [dict create]
    dict for {name line} $lines {
        set parameters [dict create l [microns [dict get $line l]]]
        if {[dict exists $line nf]} {
            dict set parameters nf [dict get $line nf]
            dict set parameters guard 1
        }
        if {[dict exists $line w]} {
            dict set parameters w [microns [dict get $line w]]
        }
        dict set devices $name [generate $folder ${cell}_$name [dict get $line model] $parameters]
    }
    return $devices
}

# A row device wired in a trial cell of its own, to learn where transistor
# puts its stacks. Returns what transistor returns for the device at the
# origin, with a link from the drain stack east past the guard ring's stack
# under it, the drop of the drain's column at the link's end, and the
# footprint of it all.
proc lnasize::layout::stage1::loop_frame {name shapes} {
    variable cell
    set p [parameters]
    dict with p {}
    # a new cell, never one read from a file of that name
    cellname create ${cell}_trial_$name
    load ${cell}_trial_$name -silent
    set frame [transistor $shapes $name 3]
    load $cell -silent
    lassign [dict get $frame drain] l b r t
    dict set frame link [list $l $b [expr {$r + $gap + $wire}] [expr {$b + $wire}]]
    dict set frame drop [list [expr {$r + $gap}] $b [expr {$r + $gap + $wire}] [expr {$b + $wire}]]
    dict set frame footprint [bounds [concat [list [drawn $shapes] [dict get $frame link]] \
        [lmap key {gate drain source vss} {dict get $frame $key}]]]
    return $frame
}

# The bounds of a part's drawn layers, to which the loop packs.
proc lnasize::layout::stage1::drawn {shapes} {
    extent $shapes {checkpaint properties}
}

# The column of width wide centred on the middle of area's x span, as
# {left right}.
proc lnasize::layout::stage1::column_of {area wide} {
    lassign $area l - r -
    set left [snap [expr {($l + $r - $wide) / 2.0}]]
    list $left [expr {$left + $wide}]
}

# The divider's strings, turned so that their ends face west and east, one
# under another from the top at y 0, their west ends' rings at x 0. Chained
# by the nets of their lines: each joint on metal2 between the ends of two
# neighbours, alternately east and west. The top string's ends rise to the
# channel, so no other joint may be used outside the divider; the bottom
# string's free end must be vss and joins its ring. The rings join on
# metal1 along their west sides and rise from a stack west of them.
# Returns the strings' placements, the rises and the footprint.
proc lnasize::layout::stage1::divider_plan {names lines devices} {
    set p [parameters]
    dict with p {}
    # the chain in the order of its nets
    set chain [list [lindex $names 0]]
    set left [lrange $names 1 end]
    while {[llength $left]} {
        set last [lindex $chain end]
        set next ""
        foreach name $left {
            if {[llength [intersect [lrange [dict get $lines $last nodes] 0 1] [lrange [dict get $lines $name nodes] 0 1]]]} {
                set next $name
                break
            }
        }
        if {$next eq ""} {
            set first [lindex $chain 0]
            foreach name $left {
                if {[llength [intersect [lrange [dict get $lines $first nodes] 0 1] [lrange [dict get $lines $name nodes] 0 1]]]} {
                    set next $name
                    break
                }
            }
            if {$next eq ""} {
                error "the divider's strings [join $names {, }] do not form one chain"
            }
            set chain [linsert $chain 0 $next]
        } else {
            lappend chain $next
        }
        set left [lsearch -all -inline -not -exact $left $next]
    }
    # the nets of each joint and of the chain's two free ends
    set joints {}
    foreach one [lrange $chain 0 end-1] other [lrange $chain 1 end] {
        lappend joints [lindex [intersect [lrange [dict get $lines $one nodes] 0 1] [lrange [dict get $lines $other nodes] 0 1]] 0]
    }
    set first [lindex $chain 0]
    set last [lindex $chain end]
    set head [lsearch -inline -not -exact [lrange [dict get $lines $first nodes] 0 1] [lindex $joints 0]]
    set tail [lsearch -inline -not -exact [lrange [dict get $lines $last nodes] 0 1] [lindex $joints end]]
    if {$tail ne "vss"} {
        if {$head ne "vss"} {
            error "neither end of the divider's chain is on vss"
        }
        set chain [lreverse $chain]
        set joints [lreverse $joints]
        lassign [list $tail $head] head tail
    }
    dict for {name line} $lines {
        if {$name ni $names} {
            foreach net [lrange $joints 1 end] {
                if {$net in [dict get $line nodes]} {
                    error "$name reaches $net inside the divider, where the layout has no way out"
                }
            }
        }
    }

    set strings {}
    set top 0
    set index 0
    foreach name $chain {
        set shapes [moved [dict get $devices $name] 90 0 0]
        lassign [bounds [layer $shapes psubdiff psubdiffcont]] rl rb rr rt
        set x [expr {-$rl}]
        set y [expr {$top - $rt}]
        set shapes [moved [dict get $devices $name] 90 $x $y]
        set ends [lmap end [lsort -integer -index 0 [ends $shapes]] {pad $end}]
        if {[llength $ends] != 2} {
            error "$name: the resistor's generator drew [llength $ends] ends, not two"
        }
        # the joint below leaves east from the top string, then alternates
        set below [expr {$index % 2 ? "west" : "east"}]
        set above [expr {$index % 2 ? "east" : "west"}]
        lassign $ends west east
        set sides [dict create west $west east $east]
        set nets [dict create]
        if {$index < [llength $joints]} {
            dict set nets $below [lindex $joints $index]
        }
        if {$index > 0} {
            dict set nets $above [lindex $joints $index-1]
        } else {
            dict set nets $above $head
        }
        if {$index == [llength $chain] - 1} {
            dict set nets $below $tail
        }
        lappend strings [dict create name $name x $x y $y sides $sides nets $nets \
            ring [bounds [layer $shapes psubdiff psubdiffcont]]]
        set top [expr {[lindex [bounds [layer $shapes psubdiff psubdiffcont]] 1] - $gap}]
        incr index
    }
    set rings [lmap string $strings {dict get $string ring}]
    lassign [bounds $rings] rings_left rings_bottom rings_right rings_top
    set ring_rise [list [expr {$rings_left - $gap - $wire}] [expr {$rings_left - $gap}]]
    set rises {}
    set top_string [lindex $strings 0]
    foreach side {west east} {
        set end [dict get $top_string sides $side]
        lappend rises [dict create net [dict get $top_string nets $side] column [column_of $end $wire] from [lindex $end 3]]
    }
    set ring_top [dict get $top_string ring]
    lassign $ring_top - rb - rt
    set level [snap [expr {($rb + $rt - $wire) / 2.0}]]
    set ring_stack [list [lindex $ring_rise 0] $level [lindex $ring_rise 1] [expr {$level + $wire}]]
    lappend rises [dict create net vss column $ring_rise from [lindex $ring_stack 3]]
    dict create strings $strings rises $rises ring_stack $ring_stack \
        footprint [list [lindex $ring_rise 0] $rings_bottom $rings_right $rings_top]
}

# A resistor's end of metal1, grown to the wire's width across, where its
# vias land.
proc lnasize::layout::stage1::pad {end} {
    set p [parameters]
    lassign $end l b r t
    set low [snap [expr {($b + $t - [dict get $p wire]) / 2.0}]]
    list $l [expr {min($b, $low)}] $r [expr {max($t, $low + [dict get $p wire])}]
}

proc lnasize::layout::stage1::intersect {one other} {
    lmap item $one {expr {$item in $other ? $item : [continue]}}
}

# Draws the divider of divider_plan moved by dx dy.
proc lnasize::layout::stage1::divider_draw {plan dx dy} {
    variable cell
    set p [parameters]
    dict with p {}
    set strings [dict get $plan strings]
    set taps {}
    set index 0
    foreach string $strings {
        set name [dict get $string name]
        place ${cell}_$name 90 [expr {[dict get $string x] + $dx}] [expr {[dict get $string y] + $dy}]
        set ring [shift [dict get $string ring] $dx $dy]
        lappend taps [ring_tap $ring west]
        if {$index < [llength $strings] - 1} {
            # the joint to the string below, on the side that they share
            set side [expr {$index % 2 ? "west" : "east"}]
            set upper [shift [dict get $string sides $side] $dx $dy]
            set lower [shift [dict get [lindex $strings $index+1] sides $side] $dx $dy]
            stack 1 2 $upper
            stack 1 2 $lower
            lassign $upper l - r t
            lassign $lower l1 b1 r1 -
            set joint [list [expr {max($l, $l1)}] $b1 [expr {min($r, $r1)}] $t]
            if {[lindex $joint 2] - [lindex $joint 0] < $wire} {
                set joint [list $l $b1 $r $t]
                rect m2 [expr {min($l, $l1)}] $b1 [expr {max($r, $r1)}] [expr {$b1 + $wire}]
            }
            paint_box m2 $joint
            name [dict get $string nets $side] m2 $joint
        }
        incr index
    }
    # the bottom string's free end on its ring
    set bottom [lindex $strings end]
    set side [expr {([llength $strings] - 1) % 2 ? "west" : "east"}]
    set end [shift [dict get $bottom sides $side] $dx $dy]
    set ring [shift [dict get $bottom ring] $dx $dy]
    set tap [ring_tap $ring $side]
    if {$side eq "east"} {
        rect m1 [expr {[lindex $end 2] - 500}] [lindex $end 1] [lindex $tap 2] [lindex $end 3]
    } else {
        rect m1 [lindex $tap 0] [lindex $end 1] [expr {[lindex $end 0] + 500}] [lindex $end 3]
    }
    # the rings' west sides, and the stack that rises from them
    lassign [bounds $taps] l b r t
    rect m1 $l $b $r $t
    set ring_stack [shift [dict get $plan ring_stack] $dx $dy]
    rect m1 [lindex $ring_stack 0] [lindex $ring_stack 1] [expr {[lindex [lindex $taps 0] 0] + 500}] [lindex $ring_stack 3]
    # the top string's ends
    foreach side {west east} {
        paint_box m1 [shift [dict get [lindex $strings 0] sides $side] $dx $dy]
    }
}

# The start resistor, turned so that its ends face west and east, its
# ring's top left at the origin: both ends rise, and the ring from a stack
# west of it.
proc lnasize::layout::stage1::start_plan {name line shapes} {
    set p [parameters]
    dict with p {}
    set turned [moved $shapes 90 0 0]
    lassign [bounds [layer $turned psubdiff psubdiffcont]] rl rb rr rt
    set x [expr {-$rl}]
    set y [expr {-$rt}]
    set turned [moved $shapes 90 $x $y]
    set ring [bounds [layer $turned psubdiff psubdiffcont]]
    set ends [lmap end [lsort -integer -index 0 [ends $turned]] {pad $end}]
    if {[llength $ends] != 2} {
        error "$name: the resistor's generator drew [llength $ends] ends, not two"
    }
    lassign [dict get $line nodes] one other
    set rises {}
    foreach end $ends net [list $one $other] {
        lappend rises [dict create net $net column [column_of $end $wire] from [lindex $end 3]]
    }
    lassign $ring rl rb rr rt
    set level [snap [expr {($rb + $rt - $wire) / 2.0}]]
    set ring_stack [list [expr {$rl - $gap - $wire}] $level [expr {$rl - $gap}] [expr {$level + $wire}]]
    lappend rises [dict create net vss column [list [lindex $ring_stack 0] [lindex $ring_stack 2]] \
        from [lindex $ring_stack 3]]
    dict create name $name x $x y $y ring $ring ends $ends rises $rises ring_stack $ring_stack \
        footprint [bounds [list $ring $ring_stack]]
}

proc lnasize::layout::stage1::start_draw {plan dx dy} {
    variable cell
    place ${cell}_[dict get $plan name] 90 [expr {[dict get $plan x] + $dx}] [expr {[dict get $plan y] + $dy}]
    set tap [ring_tap [shift [dict get $plan ring] $dx $dy] west]
    set ring_stack [shift [dict get $plan ring_stack] $dx $dy]
    rect m1 [lindex $ring_stack 0] [lindex $ring_stack 1] [expr {[lindex $tap 0] + 500}] [lindex $ring_stack 3]
    foreach end [dict get $plan ends] {
        paint_box m1 [shift $end $dx $dy]
    }
}

# The compensation MIM with its bottom plate contact on the west, under a
# landing of its bottom plate at y 0, from which that plate rises; its top
# plate rises from a landing at the end of a metal4 tab to the east.
proc lnasize::layout::stage1::compensation_plan {name line shapes} {
    set p [parameters]
    dict with p {}
    lassign [drawn [moved $shapes [mim_turn west] 0 0]] el - - et
    set x [expr {-$el}]
    set y [expr {-$et - $margin - $wire}]
    set parts [mim_at $shapes west $x $y]
    lassign [dict get $parts top] tl tb tr tt
    lassign [dict get $parts plate] pl pb pr pt
    set lower_landing [list [expr {$pl + $stack}] [expr {-$wire}] [expr {$pl + $stack + $wire}] 0]
    set lower_tab [list [expr {$pl + $stack}] [expr {$pt - 500}] [expr {$pl + $stack + $wire}] 0]
    set upper_landing [list [expr {$pr + $mim_spacing + $gap}] [expr {$tt - $stack}] [expr {$pr + $mim_spacing + $gap + $stack}] $tt]
    set tab [list [expr {$tr - 500}] [lindex $upper_landing 1] [lindex $upper_landing 2] $tt]
    lassign [dict get $line nodes] upper lower
    set rises [list \
        [dict create net $upper column [column_of $upper_landing $wire] from $tt] \
        [dict create net $lower column [list [lindex $lower_landing 0] [lindex $lower_landing 2]] from 0]]
    dict create name $name x $x y $y parts $parts tab $tab upper_landing $upper_landing \
        lower_tab $lower_tab lower_landing $lower_landing rises $rises \
        footprint [bounds [list [drawn [moved $shapes [mim_turn west] $x $y]] $upper_landing $lower_tab]]
}

proc lnasize::layout::stage1::compensation_draw {plan dx dy} {
    variable cell
    place ${cell}_[dict get $plan name] [mim_turn west] [expr {[dict get $plan x] + $dx}] [expr {[dict get $plan y] + $dy}]
    paint_box m4 [shift [dict get $plan tab] $dx $dy]
    stack 1 4 [shift [dict get $plan upper_landing] $dx $dy]
    paint_box m3 [shift [dict get $plan lower_tab] $dx $dy]
    stack 1 3 [shift [dict get $plan lower_landing] $dx $dy]
}

# Tracks for nets that span intervals of x, taken from the west: each net
# on the first track whose nets end a gap before it starts. Returns each
# net's track index, and each track's height, that of its widest net.
proc lnasize::layout::stage1::tracks {spans widths} {
    set p [parameters]
    set gap [dict get $p gap]
    set order [lsort -integer -index 1 [lmap {net span} $spans {list $net {*}$span}]]
    set ends {}
    set heights {}
    set found [dict create]
    foreach item $order {
        lassign $item net left right
        set index 0
        foreach end $ends {
            if {$end + $gap < $left} {
                break
            }
            incr index
        }
        if {$index == [llength $ends]} {
            lappend ends $right
            lappend heights [dict get $widths $net]
        } else {
            lset ends $index $right
            lset heights $index [expr {max([lindex $heights $index], [dict get $widths $net])}]
        }
        dict set found $net $index
    }
    dict create index $found heights $heights
}

# The loop's block at the origin: the row of MOS devices over the channel,
# the compensation MIM, the divider and the start resistor under it, and
# west of all a column for each net that the loop shares with the stage
# but vss, which joins the hub on metal4 from the channel. Every terminal
# leaves its device on a column to its net's metal2 track in the
# channel: from the row on metal3 down, from under the channel on metal1
# up, so that the two never meet. Returns the plan that loop_draw draws at
# an offset.
proc lnasize::layout::stage1::loop_plan {lines devices} {
    variable loop
    variable shared
    set p [parameters]
    dict with p {}

    # row, bottoms at y 0 before the channel is known
    set row {}
    set cursor 0
    foreach name [dict get $loop row] {
        set frame [loop_frame $name [dict get $devices $name]]
        lassign [dict get $frame footprint] fl fb fr ft
        set x [expr {$cursor - $fl}]
        set y [expr {-$fb}]
        lassign [dict get $lines $name nodes] drain gate source body
        set drops {}
        foreach {net key} [list $gate gate $source source $body vss] {
            set area [shift [dict get $frame $key] $x $y]
            lappend drops [dict create net $net column [column_of $area $wire] from [lindex $area 1]]
        }
        set area [shift [dict get $frame drop] $x $y]
        lappend drops [dict create net $drain column [list [lindex $area 0] [lindex $area 2]] from [lindex $area 1]]
        lappend row [dict create name $name x $x y $y frame $frame drops $drops]
        set cursor [expr {$cursor + $fr - $fl + $gap}]
    }
    set row_width [expr {$cursor - $gap}]
    set row_height 0
    foreach item $row {
        set row_height [expr {max($row_height, [lindex [dict get $item frame footprint] 3] + [dict get $item y])}]
    }

    # items under the channel, tops at y 0
    set name [dict get $loop compensation]
    set compensation [compensation_plan $name [dict get $lines $name] [dict get $devices $name]]
    set divider [divider_plan [dict get $loop divider] $lines $devices]
    set name [dict get $loop start]
    set start [start_plan $name [dict get $lines $name] [dict get $devices $name]]
    set under {}
    set cursor 0
    foreach {kind plan} [list compensation $compensation divider $divider start $start] {
        lassign [dict get $plan footprint] fl - fr -
        lappend under [list $kind [expr {$cursor - $fl}]]
        set cursor [expr {$cursor + $fr - $fl + $margin}]
    }

    set drops {}
    foreach item $row {
        lappend drops {*}[dict get $item drops]
    }
    set rises {}
    set parts {}
    set depth 0
    foreach pair $under {
        lassign $pair kind offset
        dict set parts $kind [list [set $kind] $offset]
        foreach rise [dict get [set $kind] rises] {
            lassign [dict get $rise column] l r
            dict set rise column [list [expr {$l + $offset}] [expr {$r + $offset}]]
            lappend rises $rise
        }
        set depth [expr {min($depth, [lindex [dict get [set $kind] footprint] 1])}]
    }

    # columns of the shared nets west of all
    set west 0
    foreach rise $rises {
        set west [expr {min($west, [lindex [dict get $rise column] 0])}]
    }
    foreach item $row {
        set west [expr {min($west, [lindex [dict get $item frame footprint] 0] + [dict get $item x])}]
    }
    set entries {}
    foreach net [lreverse [lsearch -all -inline -not -exact $shared vss]] {
        set wide [expr {$net eq "vdd" ? $stack : $wire}]
        set right [expr {$west - $gap}]
        set west [expr {$right - $wide}]
        dict set entries $net [list $west $right]
    }

    # tracks
    set spans [dict create]
    set widths [dict create]
    foreach column [concat $drops $rises] {
        set net [dict get $column net]
        lassign [dict get $column column] l r
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] l0 r0
            set l [expr {min($l, $l0)}]
            set r [expr {max($r, $r0)}]
        }
        dict set spans $net [list $l $r]
        dict set widths $net [expr {$net in {vdd vss} ? $stack : $wire}]
    }
    dict for {net column} $entries {
        lassign [dict get $spans $net] l r
        dict set spans $net [list [lindex $column 0] $r]
    }
    set assigned [tracks $spans $widths]
    set heights [dict get $assigned heights]
    set levels {}
    set level $gap
    foreach height $heights {
        lappend levels $level
        set level [expr {$level + $height + $gap}]
    }
    set channel $level
    set lanes [dict create]
    dict for {net index} [dict get $assigned index] {
        lassign [dict get $spans $net] l r
        set bottom [lindex $levels $index]
        dict set lanes $net [list $l $bottom $r [expr {$bottom + [dict get $widths $net]}]]
    }

    # the row over the channel
    set lift [expr {$channel + $gap}]
    set row [lmap item $row {
        dict set item y [expr {[dict get $item y] + $lift}]
        dict set item drops [lmap drop [dict get $item drops] {
            dict set drop from [expr {[dict get $drop from] + $lift}]
        }]
        set item
    }]
    set columns {}
    foreach item $row {
        foreach drop [dict get $item drops] {
            lassign [dict get $drop column] l r
            lassign [dict get $lanes [dict get $drop net]] - b - -
            lappend columns [list [dict get $drop net] m3 [list $l $b $r [expr {[dict get $drop from] + 500}]]]
        }
    }
    foreach rise $rises {
        lassign [dict get $rise column] l r
        lassign [dict get $lanes [dict get $rise net]] - - - t
        lappend columns [list [dict get $rise net] m1 [list $l [expr {[dict get $rise from] - 500}] $r $t]]
    }
    set all [list [list $west $depth [expr {max($row_width, $cursor - $margin)}] [expr {$lift + $row_height}]]]
    foreach pair $under {
        lassign $pair kind offset
        lappend all [shift [dict get [set $kind] footprint] $offset 0]
    }
    foreach item $row {
        lappend all [shift [dict get $item frame footprint] [dict get $item x] [dict get $item y]]
    }
    set mim [shift [dict get $compensation footprint] [lindex [dict get $parts compensation] 1] 0]
    dict create row $row parts $parts lanes $lanes columns $columns entries $entries \
        footprint [bounds $all] mim $mim
}

# Draws the loop of loop_plan moved by dx dy, with each shared net's track
# run west to its column, and the vss track on metal4 straps down to the
# level of the hub, whose top is at hub_top, clear of the MIM's metal4 and
# of the areas in avoid. Returns the shared nets' columns and tracks, the
# MIM's top plate tab, the straps and the footprint, all moved.
proc lnasize::layout::stage1::loop_draw {plan devices dx dy hub_top avoid} {
    variable cell
    variable shared
    set p [parameters]
    dict with p {}
    foreach item [dict get $plan row] {
        set name [dict get $item name]
        set x [expr {[dict get $item x] + $dx}]
        set y [expr {[dict get $item y] + $dy}]
        place ${cell}_$name 0 $x $y
        set frame [transistor [moved [dict get $devices $name] 0 $x $y] $name 3]
        if {[dict get $frame drain] ne [shift [dict get $item frame drain] $x $y]} {
            error "$name: the wiring drawn differs from its trial"
        }
        paint_box m3 [shift [dict get $item frame link] $x $y]
    }
    dict for {kind pair} [dict get $plan parts] {
        lassign $pair part offset
        ${kind}_draw $part [expr {$offset + $dx}] $dy
    }
    # each of the loop's own nets named on its track, for the extraction
    set lanes [dict create]
    dict for {net lane} [dict get $plan lanes] {
        set lane [shift $lane $dx $dy]
        paint_box m2 $lane
        if {$net ni $shared} {
            name $net m2 $lane
        }
        dict set lanes $net $lane
    }
    foreach column [dict get $plan columns] {
        lassign $column net type area
        set area [shift $area $dx $dy]
        paint_box $type $area
        lassign $area l - r -
        lassign [dict get $lanes $net] - b - t
        if {$type eq "m3"} {
            stack 2 3 [list $l $b $r $t]
        } else {
            stack 1 2 [list $l $b $r $t]
        }
    }

    # vss straps at both ends of its track, where no metal3 column crosses it
    set parts [dict get $plan parts]
    lassign [dict get $parts compensation] compensation offset
    lappend avoid [grow [shift [dict get $plan mim] $dx $dy] $margin]
    set crossings {}
    foreach column [dict get $plan columns] {
        lassign $column - type area
        if {$type eq "m3"} {
            lappend crossings [grow [shift $area $dx $dy] $gap]
        }
    }
    lassign [dict get $lanes vss] vl vb vr vt
    set straps {}
    foreach {from step} [list $vl $gap [expr {$vr - $stack}] -$gap] {
        for {set x $from} {$x >= $vl && $x + $stack <= $vr} {incr x $step} {
            set area [list $x $vb [expr {$x + $stack}] $vt]
            set strap [list $x [expr {$hub_top - 500}] [expr {$x + $stack}] $vt]
            set free 1
            foreach crossing $crossings {
                if {[touches $area $crossing]} {
                    set free 0
                }
            }
            foreach other $avoid {
                if {[touches $strap $other]} {
                    set free 0
                }
            }
            if {$free} {
                if {$area ni $straps} {
                    lappend straps $area
                }
                break
            }
        }
    }
    if {![llength $straps]} {
        error "the loop's vss track finds no room for a strap to the hub"
    }
    foreach area $straps {
        stack 2 4 $area
        lassign $area l - r t
        rect m4 $l [expr {$hub_top - 500}] $r $t
    }

    set entries [dict create]
    dict for {net column} [dict get $plan entries] {
        dict set entries $net [list {*}[lmap x $column {expr {$x + $dx}}] [dict get $lanes $net]]
    }
    dict create entries $entries tab [shift [dict get $compensation tab] [expr {$offset + $dx}] $dy] \
        footprint [shift [dict get $plan footprint] $dx $dy] lanes $lanes straps $straps
}

# The offset that puts the loop of loop_plan nearest the point x y, the
# replica's lanes, with its footprint's lower left at or beyond x_min
# y_min, its footprint clear of the obstacles and its MIM, with the MIM's
# metal4, clear of the riser. The candidates are the corners that the
# obstacles' east and north edges make with those bounds.
proc lnasize::layout::stage1::loop_place {plan obstacles riser x_min y_min x y} {
    lassign [dict get $plan footprint] fl fb - -
    set xs [list $x_min]
    set ys [list $y_min]
    foreach obstacle $obstacles {
        lassign $obstacle - - r t
        if {$r > $x_min} {
            lappend xs $r
        }
        if {$t > $y_min} {
            lappend ys $t
        }
    }
    set best {}
    foreach left $xs {
        foreach bottom $ys {
            set dx [expr {$left - $fl}]
            set dy [expr {$bottom - $fb}]
            if {[overlaps [shift [dict get $plan mim] $dx $dy] $riser]} {
                continue
            }
            set area [shift [dict get $plan footprint] $dx $dy]
            set free 1
            foreach obstacle $obstacles {
                if {[overlaps $area $obstacle]} {
                    set free 0
                    break
                }
            }
            set score [expr {abs($left - $x) + abs($bottom - $y)}]
            if {$free && (![llength $best] || $score < [lindex $best 0])} {
                set best [list $score $dx $dy]
            }
        }
    }
    if {![llength $best]} {
        error "the bias loop finds no place clear of the spirals"
    }
    lrange $best 1 2
}
