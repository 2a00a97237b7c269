namespace eval lnasize::spiral {}

# A square spiral of turns n, metal width w, spacing s and inner diameter d
# (the hole, edge to edge), all in metres. Turn k (0 innermost) has its
# centreline on a square of half side a(k) = d/2 + w/2 + k (w + s). Each
# turn steps inward by one pitch on its bottom side, so the left side of
# turn k runs from -a(k+1) up to a(k). The outer end leaves to the left at
# y = -a(n); the inner end stops one pitch short of the left side of turn 0,
# and the met4 underpass runs from there straight down, under the bottom
# sides of turns 1 to n-1, to y = -a(n) - pitch.
proc lnasize::spiral::check {n w s d} {
    foreach {name value} [list turns $n width $w spacing $s "inner diameter" $d] {
        if {![string is double -strict $value]} {
            error "spiral $name '$value' is not a number"
        }
        if {$value <= 0} {
            error "spiral $name must be above zero, not $value"
        }
    }
    if {$n != round($n)} {
        error "spiral turns must be a whole number, not $n"
    }
    # the inner end needs one pitch of straight bottom side before it stops
    if {$d + $w < 2 * ($w + $s)} {
        error "spiral turns close the inner hole: inner diameter $d is under 2 spacing + width ([expr {2 * $s + $w}])"
    }
}

proc lnasize::spiral::half {k w s d} {
    expr {$d / 2.0 + $w / 2.0 + $k * ($w + $s)}
}

# The met5 centreline from the outer end to the inner end, and the met4
# underpass centreline, as lists of x y points in metres.
proc lnasize::spiral::path {n w s d} {
    check $n $w $s $d
    set n [expr {int(round($n))}]
    set p [expr {$w + $s}]
    set top [half $n $w $s $d]
    set points [list [expr {-$top}] [expr {-$top}] [expr {-[half [expr {$n - 1}] $w $s $d]}] [expr {-$top}]]
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        set a [half $k $w $s $d]
        lappend points [expr {-$a}] $a $a $a $a [expr {-$a}]
        if {$k > 0} {
            set inner [half [expr {$k - 1}] $w $s $d]
            lappend points [expr {-$inner}] [expr {-$a}]
            lappend points [expr {-$inner}] [expr {-$a}]
        } else {
            lappend points [expr {-$a + $p}] [expr {-$a}]
        }
    }
    # a corner point written twice by the step inward is kept once
    set metal5 {}
    foreach {x y} $points {
        if {[llength $metal5] < 2 || [lrange $metal5 end-1 end] ne [list $x $y]} {
            lappend metal5 $x $y
        }
    }
    set x [lindex $metal5 end-1]
    set underpass [list $x [lindex $metal5 end] $x [expr {-$top - $p}]]
    dict create metal5 $metal5 underpass $underpass outer [expr {2 * [half [expr {$n - 1}] $w $s $d] + $w}]
}

proc lnasize::spiral::length {points} {
    set total 0.0
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        if {$x1 eq ""} break
        set total [expr {$total + hypot($x1 - $x0, $y1 - $y0)}]
    }
    return $total
}

namespace eval lnasize::spiral {
    variable permeability [expr {4e-7 * acos(-1)}]
    variable permittivity 8.8541878128e-12
    variable oxide 3.9
    # The kit holds no substrate resistivity: Magic's tech file lists no
    # corner values for the substrate, and neither it nor the KLayout tech
    # gives one. These are assumed values for a lightly doped p-type bulk
    # wafer, not process data: 10 ohm cm, with the field taken to reach
    # 50 um into the silicon, whose relative permittivity is 11.9.
    variable substrate {permittivity 11.9 resistivity 0.1 depth 50e-6}
    # the sizer's own margin on self-resonance
    variable resonance 2.5
    variable kinds {plain shield stack}
    # The li1 shield under a shielded spiral: strip width and slot, the
    # margin past the turns' outer edge, the width of the frame of li1 under
    # met1, and the gap in the frame's top side at its left end.
    variable shield {strip 2e-6 slot 0.5e-6 margin 3e-6 frame 4e-6 gap 5e-6}
}

# The current-sheet expression of Mohan et al. for a square spiral.
proc lnasize::spiral::inductance {n w s d} {
    variable permeability
    check $n $w $s $d
    set outer [expr {2 * [half [expr {$n - 1}] $w $s $d] + $w}]
    set average [expr {($outer + $d) / 2.0}]
    set fill [expr {($outer - $d) / ($outer + $d)}]
    expr {$permeability * $n * $n * $average * 1.27 / 2.0 * (log(2.07 / $fill) + 0.18 * $fill + 0.13 * $fill * $fill)}
}

# Greenhouse's sum over the straight segments of the path: the self
# inductance of each bar and the mutual inductance of every parallel pair,
# signed by the sense of their currents. Without a kit the metal is a thin
# sheet and the underpass lies in the plane of the spiral.
proc lnasize::spiral::greenhouse {n w s d {kit {}}} {
    variable permeability
    set geometry [path $n $w $s $d]
    lassign {0.0 0.0 0.0 0.0} height5 height4 thickness5 thickness4
    if {$kit ne ""} {
        set thickness5 [lnasize::kit::get $kit met5.thickness]
        set thickness4 [lnasize::kit::get $kit met4.thickness]
        set height5 [expr {[lnasize::kit::get $kit met5.height] + $thickness5 / 2.0}]
        set height4 [expr {[lnasize::kit::get $kit met4.height] + $thickness4 / 2.0}]
    }
    set segments {}
    foreach {layer z t} [list metal5 $height5 $thickness5 underpass $height4 $thickness4] {
        set points [dict get $geometry $layer]
        foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
            if {$x1 eq ""} break
            lappend segments [list $x0 $y0 $x1 $y1 $z $t]
        }
    }
    set scale [expr {$permeability / (4 * acos(-1))}]
    set self 0.0
    foreach segment $segments {
        lassign $segment x0 y0 x1 y1 z t
        set l [expr {hypot($x1 - $x0, $y1 - $y0)}]
        set self [expr {$self + 2 * $scale * $l * (log(2 * $l / ($w + $t)) + 0.50049 + ($w + $t) / (3 * $l))}]
    }
    set mutual 0.0
    set count [llength $segments]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $segments $i] ax0 ay0 ax1 ay1 az
        set across [expr {abs($ay1 - $ay0) < 1e-12}]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $segments $j] bx0 by0 bx1 by1 bz
            if {$across != (abs($by1 - $by0) < 1e-12)} continue
            if {$across} {
                set distance [expr {hypot($by0 - $ay0, $bz - $az)}]
                lassign [list $ax0 $ax1 $bx0 $bx1] a1 b1 a2 b2
            } else {
                set distance [expr {hypot($bx0 - $ax0, $bz - $az)}]
                lassign [list $ay0 $ay1 $by0 $by1] a1 b1 a2 b2
            }
            set g [mean_distance $distance $w]
            set mutual [expr {$mutual + $scale * ([neumann [expr {$b1 - $a2}] $g] - [neumann [expr {$b1 - $b2}] $g] - [neumann [expr {$a1 - $a2}] $g] + [neumann [expr {$a1 - $b2}] $g])}]
        }
    }
    expr {$self + 2 * $mutual}
}

# Geometric mean distance of two equal flat bars side by side, from the
# series that Greenhouse gives.
proc lnasize::spiral::mean_distance {distance w} {
    set r2 [expr {($distance / $w) ** 2}]
    expr {$distance * exp(-(1.0 / (12 * $r2) + 1.0 / (60 * $r2 ** 2) + 1.0 / (168 * $r2 ** 3) + 1.0 / (360 * $r2 ** 4) + 1.0 / (660 * $r2 ** 5)))}
}

# The double integral of 1/r over two parallel filaments a distance g
# apart is the sum of this function at the four end-to-end offsets.
proc lnasize::spiral::neumann {u g} {
    set u [expr {abs($u)}]
    set r [expr {hypot($u, $g)}]
    expr {$u * log(($u + $r) / $g) - $r}
}

# Sheet resistance, width change and temperature factor of the spiral's
# two metals at one corner, with the stack heights and the met5 rules.
proc lnasize::spiral::metals {kit corner} {
    set res [dict get $corner res]
    if {$res ni {typ high low}} {
        error "corner [dict get $corner name] has res '$res': the metal tables know typ, high and low"
    }
    set suffix [expr {$res eq "typ" ? "" : ".$res"}]
    set temp [dict get $corner temp]
    if {![string is double -strict $temp]} {
        error "corner [dict get $corner name] has temperature '$temp', which is not a number"
    }
    set result [dict create name [dict get $corner name] temp $temp]
    # both tables refer to 30 C
    set rise [expr {$temp - [lnasize::kit::get $kit met5.tref]}]
    foreach metal {met5 met4} {
        set sheet [lnasize::kit::get $kit $metal.sheet$suffix]
        set bias [expr {[lnasize::kit::get $kit $metal.dw] + [lnasize::kit::get $kit $metal.dw.corner$suffix]}]
        set heat [expr {1 + [lnasize::kit::get $kit $metal.tc1] * $rise + [lnasize::kit::get $kit $metal.tc2] * $rise * $rise}]
        set thickness [lnasize::kit::get $kit $metal.thickness]
        dict set result $metal [dict create sheet $sheet bias $bias heat $heat thickness $thickness \
            height [lnasize::kit::get $kit $metal.height] resistivity [expr {$sheet * $thickness}]]
    }
    # the shield's li1 and met1, whose width bias is under 0.1 % of theirs
    foreach metal {li met1} {
        set heat [expr {1 + [lnasize::kit::get $kit $metal.tc1] * $rise + [lnasize::kit::get $kit $metal.tc2] * $rise * $rise}]
        dict set result $metal [dict create sheet [lnasize::kit::get $kit $metal.sheet$suffix] heat $heat]
    }
    dict set result gap [expr {[dict get $result met5 height] - [dict get $result met4 height] - [dict get $result met4 thickness]}]
    # capacitance from Magic's extraction style of the corner's cap
    set cap [dict get $corner cap]
    if {$cap ni {typ high low}} {
        error "corner [dict get $corner name] has cap '$cap': the capacitance tables know typ, high and low"
    }
    set suffix [expr {$cap eq "typ" ? "" : ".$cap"}]
    foreach {name key} {areacap met5.substrate.area fringe met5.substrate.fringe shieldcap met5.li.area
            shieldfringe met5.li.fringe stackcap met4.substrate.area stackfringe met4.substrate.fringe} {
        dict set result $name [lnasize::kit::get $kit $key$suffix]
    }
    dict set result cut [lnasize::kit::get $kit met4.spacing.wide]
    dict set result width [lnasize::kit::get $kit met5.width.min]
    dict set result spacing [lnasize::kit::get $kit met5.spacing]
    dict set result grid [lnasize::kit::get $kit grid]
    return $result
}

proc lnasize::spiral::skin {resistivity thickness f} {
    variable permeability
    if {$f <= 0} {
        return 1.0
    }
    set depth [expr {sqrt($resistivity / (acos(-1) * $f * $permeability))}]
    expr {$thickness / ($depth * (1 - exp(-$thickness / $depth)))}
}

proc lnasize::spiral::model {kit corner n w s d f {kind plain}} {
    evaluate [metals $kit $corner] $n $w $s $d $f $kind
}

proc lnasize::spiral::kind {kind} {
    variable kinds
    if {$kind ni $kinds} {
        error "spiral kind '$kind' is none of [join $kinds {, }]"
    }
}

proc lnasize::spiral::evaluate {metals n w s d f {kind plain}} {
    number frequency $f
    check $n $w $s $d
    kind $kind
    foreach {name value least} [list width $w [dict get $metals width] spacing $s [dict get $metals spacing]] {
        if {$value < $least * (1 - 1e-9)} {
            error "spiral $name [microns $value] um is under the met5 minimum of [microns $least] um"
        }
    }
    set result [elements $metals $n $w $s $d $f $kind]
    dict set result Rdc [series $result 0]
    dict set result Rac [series $result $f]
    lassign [impedance $result $f] re im
    dict set result impedance [list $re $im]
    dict set result Q [expr {$im / $re}]
    dict set result srf [resonance $result]
    return $result
}

# The met4 cut out of a stacked spiral's turns where the underpass
# crosses them: the underpass width and the wide-metal spacing each side.
proc lnasize::spiral::cuts {metals n w} {
    expr {($n - 1) * ($w + 2 * [dict get $metals cut])}
}

# The model's elements, without its figures. Each resistor belongs to a
# section of the path; the resistors of one section are in parallel and
# the sections in series.
proc lnasize::spiral::elements {metals n w s d f {kind plain}} {
    variable permittivity
    variable oxide
    variable substrate
    kind $kind
    set geometry [path $n $w $s $d]
    set length5 [length [dict get $geometry metal5]]
    set length4 [length [dict get $geometry underpass]]
    set outer [dict get $geometry outer]
    set area [expr {$length5 * $w}]
    set edges [expr {4 * ($outer + $d)}]
    set pieces [list met5 met5 turns $length5 met4 met4 underpass $length4]
    if {$kind eq "stack"} {
        set cut [cuts $metals $n $w]
        set pieces [list met5 met5 turns [expr {$length5 - $cut}] met4_turns met4 turns [expr {$length5 - $cut}] \
            met5_cuts met5 cuts $cut met4 met4 underpass $length4]
    }
    set resistors {}
    foreach {name metal section length} $pieces {
        if {$length <= 0} continue
        set layer [dict get $metals $metal]
        set dc [expr {[dict get $layer sheet] * $length / ($w + [dict get $layer bias]) * [dict get $layer heat]}]
        dict set resistors $name [dict create dc $dc resistivity [dict get $layer resistivity] thickness [dict get $layer thickness] section $section]
    }
    set result [dict create \
        kind $kind n [expr {int(round($n))}] w $w s $s d $d f $f outer $outer \
        L [inductance $n $w $s $d] \
        resistors $resistors \
        Cs [expr {($n - 1) * $w * $w * $oxide * $permittivity / [dict get $metals gap]}] \
        Cox [expr {([dict get $metals areacap] * $area + [dict get $metals fringe] * $edges) / 2.0}] \
        Csub [expr {[dict get $substrate permittivity] * $permittivity * $area / [dict get $substrate depth]}] \
        Rsub [expr {[dict get $substrate resistivity] * [dict get $substrate depth] / $area}]]
    switch -- $kind {
        shield {
            variable shield
            set cover [expr {[dict get $shield strip] / ([dict get $shield strip] + [dict get $shield slot])}]
            set areacap [expr {$cover * [dict get $metals shieldcap] + (1 - $cover) * [dict get $metals areacap]}]
            dict set result Cox [expr {($areacap * $area + [dict get $metals shieldfringe] * $edges) / 2.0}]
            dict set result Csub 0.0
            dict set result Rsub [shielding $metals $n $w $s $d]
        }
        stack {
            # Magic counts met5's fringe to the substrate over met4 too
            dict set result Cox [expr {([dict get $metals stackcap] * $area + ([dict get $metals stackfringe] + [dict get $metals fringe]) * $edges) / 2.0}]
        }
    }
    return $result
}

# The shield's resistance from the substrate node to the bulk: its strips
# and its frame, each for current picked up evenly. A strip at x, across
# a side, lies under the turns over l(x) = a - max(d/2, |x|), where a is
# half the outer side, and carries what it picks up over a further margin
# to the frame. Summed over the strips of the four sectors at one per
# pitch, the loss over the square of the whole current gives
#   R = rho p [d (r^3/3 + m r^2) + r^4/6 + 2 m r^3/3] / (4 r^2 (d + r)^2)
# with r = a - d/2, m the margin and rho the strip's resistance per length.
# The frame is an open ring tied at the corner opposite its gap, so each
# half carries half the current over twice the side, picked up evenly
# along it: a sixth of one half's resistance. The li1 under the frame's
# met1 is left out (1 % of it).
proc lnasize::spiral::shielding {metals n w s d} {
    variable shield
    set a [expr {[dict get [path $n $w $s $d] outer] / 2.0}]
    set r [expr {$a - $d / 2.0}]
    set m [dict get $shield margin]
    set pitch [expr {[dict get $shield strip] + [dict get $shield slot]}]
    set li [dict get $metals li]
    set rho [expr {[dict get $li sheet] * [dict get $li heat] / [dict get $shield strip]}]
    set strips [expr {$rho * $pitch * ($d * ($r ** 3 / 3.0 + $m * $r * $r) + $r ** 4 / 6.0 + 2.0 * $m * $r ** 3 / 3.0) / (4.0 * $r * $r * ($d + $r) ** 2)}]
    set met1 [dict get $metals met1]
    set side [expr {2 * ($a + $m) + [dict get $shield frame]}]
    set frame [expr {[dict get $met1 sheet] * [dict get $met1 heat] * 2 * $side / [dict get $shield frame] / 6.0}]
    expr {$strips + $frame}
}

# The drawn shield of a spiral, centred on its centre, in metres: half
# the side of the square that the strips fill, the frame's rectangles,
# and the strips. Strips sit on one pitch grid from the centre in every
# sector and stop one slot past the diagonal, so strips of neighbouring
# sectors stay a slot apart. The frame's top side starts one gap right of
# its left side, and the strips of the top sector that would end in that
# gap are left out. The tie is the frame's lower right corner.
proc lnasize::spiral::shield {n w s d} {
    variable shield
    dict with shield {}
    set geometry [path $n $w $s $d]
    set half [expr {[dict get $geometry outer] / 2.0 + $margin}]
    set pitch [expr {$strip + $slot}]
    set count [expr {int(floor($half / $pitch))}]
    set top {}
    set others {}
    for {set k -$count} {$k <= $count} {incr k} {
        set left [expr {$k * $pitch - $strip / 2.0}]
        set right [expr {$k * $pitch + $strip / 2.0}]
        set inner [expr {max(abs($left), abs($right)) + $slot}]
        # a strip shorter than its width is left out
        if {$half - $inner < $strip || $left < -$half || $right > $half} continue
        set rectangle [list $left $inner $right $half]
        lappend others $rectangle
        if {$left >= -$half + $gap} {
            lappend top $rectangle
        }
    }
    set strips $top
    foreach rectangle $others {
        lassign $rectangle x0 y0 x1 y1
        # left, bottom and right sectors: the top turned by 90, 180, 270 degrees
        lappend strips [list [expr {-$y1}] $x0 [expr {-$y0}] $x1] \
                       [list [expr {-$x1}] [expr {-$y1}] [expr {-$x0}] [expr {-$y0}]] \
                       [list $y0 [expr {-$x1}] $y1 [expr {-$x0}]]
    }
    set outside [expr {$half + $frame}]
    set frames [list \
        [list -$outside -$outside $outside -$half] \
        [list $half -$half $outside $outside] \
        [list [expr {-$half + $gap}] $half $half $outside] \
        [list -$outside -$half -$half $outside]]
    dict create half $half frame $frames strips $strips tie [list $half -$outside $outside -$half]
}

proc lnasize::spiral::series {model f} {
    set sections [dict create]
    dict for {name resistor} [dict get $model resistors] {
        dict with resistor {
            dict lappend sections $section [expr {$dc * [skin $resistivity $thickness $f]}]
        }
    }
    set total 0.0
    dict for {section values} $sections {
        set conductance 0.0
        foreach value $values {
            set conductance [expr {$conductance + 1.0 / $value}]
        }
        set total [expr {$total + 1.0 / $conductance}]
    }
    return $total
}

# The impedance into one terminal with the other terminal and the bulk
# grounded. The oxide capacitance of each half of the metal runs to one
# substrate node, which reaches the bulk through Csub and Rsub; a Cox of
# zero leaves that branch out, as sub=0 does in the subcircuit.
proc lnasize::spiral::impedance {model f} {
    set omega [expr {2 * acos(-1) * $f}]
    foreach key {L Cs Cox Csub Rsub} {
        set $key [dict get $model $key]
    }
    set r [series $model $f]
    lassign [inverse $r [expr {$omega * $L}]] gre gim
    set gim [expr {$gim + $omega * $Cs}]
    if {$Cox > 0} {
        lassign [inverse [expr {1.0 / $Rsub}] [expr {$omega * ($Cox + $Csub)}]] bre bim
        lassign [inverse $bre [expr {$bim - 1.0 / ($omega * $Cox)}]] hre him
        set gre [expr {$gre + $hre}]
        set gim [expr {$gim + $him}]
    }
    inverse $gre $gim
}

proc lnasize::spiral::inverse {re im} {
    set size [expr {$re * $re + $im * $im}]
    list [expr {$re / $size}] [expr {-$im / $size}]
}

# The first frequency at which the one-port stops being inductive.
proc lnasize::spiral::resonance {model} {
    set low 1e7
    if {[lindex [impedance $model $low] 1] <= 0} {
        error "spiral is not inductive at [expr {$low / 1e6}] MHz"
    }
    set high [expr {$low * 1.5}]
    while {[lindex [impedance $model $high] 1] > 0} {
        set low $high
        set high [expr {$high * 1.5}]
        if {$high > 1e13} {
            error "spiral does not resonate below 10 THz"
        }
    }
    while {$high / $low > 1 + 1e-7} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [impedance $model $middle] 1] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {sqrt($low * $high)}
}

proc lnasize::spiral::number {name value} {
    if {![string is double -strict $value]} {
        error "spiral $name '$value' is not a number"
    }
    if {$value <= 0} {
        error "spiral $name must be above zero, not $value"
    }
}

proc lnasize::spiral::microns {value} {
    format %.4g [expr {$value * 1e6}]
}

# The device line of the schematic, sizes in metres.
proc lnasize::spiral::line {name p1 p2 bulk n w s d {sub 1} {kind plain}} {
    check $n $w $s $d
    kind $kind
    foreach word [list $name $p1 $p2 $bulk] {
        if {![regexp {^[A-Za-z0-9_.\[\]]+$} $word]} {
            error "spiral line needs a plain name and three nodes, not '$word'"
        }
    }
    if {$sub ni {0 1}} {
        error "spiral sub must be 0 or 1, not '$sub'"
    }
    set text "X$name $p1 $p2 $bulk inductor2"
    foreach {key value} [list w $w s $s d $d] {
        append text " $key=[format %.6g $value]"
    }
    append text " nr_r=[expr {int(round($n))}]"
    if {!$sub} {
        append text " sub=0"
    }
    if {$kind ne "plain"} {
        append text " $kind=1"
    }
    return $text
}

# The inner diameter, on the grid, at which the spiral reaches the target
# inductance, or nothing when even the smallest hole gives too much.
proc lnasize::spiral::diameter {n w s target step} {
    # one step clear of the smallest hole, which rounding could close
    set least [expr {round(($w + 2 * $s) / $step) + 1}]
    set low [expr {$least * $step}]
    if {[inductance $n $w $s $low] > $target} {
        return ""
    }
    set high [expr {2 * $low}]
    while {[inductance $n $w $s $high] < $target} {
        set low $high
        set high [expr {2 * $high}]
        if {$high > 0.01} {
            return ""
        }
    }
    while {$high - $low > $step / 4.0} {
        set middle [expr {($low + $high) / 2.0}]
        if {[inductance $n $w $s $middle] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {max(round($high / $step), $least) / double(round(1.0 / $step))}
}

# Q at f of the spiral on the given grid indices with the geometry, or
# nothing when it misses the target. A spiral that resonates under the
# margin has no Q.
proc lnasize::spiral::candidate {metals n wide apart target f step kind} {
    variable resonance
    set w [expr {$wide / double(round(1.0 / $step))}]
    set s [expr {$apart / double(round(1.0 / $step))}]
    set d [diameter $n $w $s $target $step]
    if {$d eq "" || abs([inductance $n $w $s $d] / $target - 1) > 0.01} {
        return ""
    }
    set model [elements $metals $n $w $s $d $f $kind]
    if {[lindex [impedance $model [expr {$resonance * $f}]] 1] <= 0} {
        return [list "" $n $wide $apart $d]
    }
    lassign [impedance $model $f] re im
    list [expr {$im / $re}] $n $wide $apart $d
}

# A coarse scan of turns, width and spacing, then a finer walk in width
# and spacing on the 0.01 um grid around the best point.
proc lnasize::spiral::design {kit corner target f {kind plain}} {
    variable resonance
    kind $kind
    foreach {name value} [list "target inductance" $target frequency $f] {
        number $name $value
    }
    set metals [metals $kit $corner]
    # half a width must stay on the layout grid
    set step [expr {2 * [dict get $metals grid]}]
    set narrowest [expr {int(ceil([dict get $metals width] / $step - 1e-6))}]
    set closest [expr {int(ceil([dict get $metals spacing] / $step - 1e-6))}]
    set best {}
    set reached 0
    for {set n 1} {$n <= 12} {incr n} {
        foreach apart [list $closest [expr {$closest * 3 / 2}] [expr {$closest * 2}]] {
            for {set wide $narrowest} {$wide * $step <= 40e-6} {set wide [expr {int(ceil($wide * 1.15))}]} {
                set found [candidate $metals $n $wide $apart $target $f $step $kind]
                if {$found eq ""} continue
                set reached 1
                if {[lindex $found 0] ne "" && ($best eq "" || [lindex $found 0] > [lindex $best 0])} {
                    set best $found
                }
            }
        }
    }
    set size "[format %.4g [expr {$target * 1e9}]] nH"
    if {!$reached} {
        error "no met5 spiral of up to 12 turns on the kit's rules makes $size"
    }
    if {$best eq ""} {
        error "no met5 spiral of $size at corner [dict get $metals name] resonates at or above $resonance x [format %.4g [expr {$f / 1e9}]] GHz"
    }
    set stride 64
    while {$stride >= 1} {
        set moved 0
        lassign $best q n wide apart
        foreach {dw ds} [list $stride 0 -$stride 0 0 $stride 0 -$stride] {
            set next [expr {$wide + $dw}]
            set gap [expr {$apart + $ds}]
            if {$next < $narrowest || $gap < $closest} continue
            set found [candidate $metals $n $next $gap $target $f $step $kind]
            if {[lindex $found 0] ne "" && [lindex $found 0] > [lindex $best 0]} {
                set best $found
                set moved 1
            }
        }
        if {!$moved} {
            set stride [expr {$stride / 2}]
        }
    }
    lassign $best q n wide apart d
    set count [expr {double(round(1.0 / $step))}]
    evaluate $metals $n [expr {$wide / $count}] [expr {$apart / $count}] $d $f $kind
}
