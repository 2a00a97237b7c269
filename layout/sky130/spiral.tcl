package require lnasize
source [file join [file dirname [file normalize [info script]]] rules.tcl]

namespace eval lnasize::layout::spiral {}

proc lnasize::layout::spiral::name {n w s d {kind plain}} {
    lnasize::spiral::kind $kind
    set words [list spiral n[expr {int(round($n))}]]
    foreach letter {w s d} value [list $w $s $d] {
        lappend words $letter[string map {. p} [microns [expr {$value * 1e9}]]]
    }
    if {$kind ne "plain"} {
        lappend words $kind
    }
    join $words _
}

proc lnasize::layout::spiral::microns {nm} {
    string trimright [string trimright [format %.3f [expr {$nm / 1000.0}]] 0] .
}

# Metres to nanometres, refused off the grid.
proc lnasize::layout::spiral::onto {value grid what} {
    set nm [expr {round($value * 1e9)}]
    if {abs($value * 1e9 - $nm) > 1e-3 || $nm % $grid} {
        error "spiral $what [format %.6g [expr {$value * 1e6}]] um is off the [microns $grid] um grid"
    }
    return $nm
}

proc lnasize::layout::spiral::um {nm} {
    format %.3fum [expr {$nm / 1000.0}]
}

proc lnasize::layout::spiral::rectangle {type left bottom right top} {
    box values [um $left] [um $bottom] [um $right] [um $top]
    paint $type
}

# a square of side `side` centred on x y
proc lnasize::layout::spiral::square {type x y side} {
    set half [expr {$side / 2}]
    rectangle $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc lnasize::layout::spiral::pin {text type index left bottom right top} {
    box values [um $left] [um $bottom] [um $right] [um $top]
    label $text c $type
    port make $index
}

# The smallest square side, a multiple of twice the grid, that holds `inside`
# and reaches `area`.
proc lnasize::layout::spiral::side {inside area grid} {
    set side [expr {max($inside, int(ceil(sqrt($area))))}]
    expr {int(ceil($side / (2.0 * $grid))) * 2 * $grid}
}

# Draws into the edit cell, centred on its origin, from n, w, s and d in
# metres and the kind. The met5 centreline and the met4 underpass are those
# of lnasize::spiral::path, drawn w wide. The outer end is cut square at its
# point; every other end and corner runs on by w/2, and each end of the
# underpass is a w square of met4, via4 and met5. A stacked spiral has met4
# under the whole met5 path but where the underpass crosses a turn, with
# via4 over every piece of it. A shielded spiral has the li1 shield of
# lnasize::spiral::shield under its turns, whose frame's corner holds the
# p+ tap and the bulk pin; the other kinds have a tap of their own beyond
# the lower right corner.
proc lnasize::layout::spiral::draw {parameters} {
    set own [dict create \
        kind               plain \
        metal_type         m5 \
        under_type         m4 \
        via_type           v4 \
        tap_type           psd \
        contact_type       psc \
        local_type         li \
        local_contact_type mcon \
        bottom_type        m1 \
    ]
    set p [dict merge [lnasize::layout::ruleset] $own $parameters]
    dict with p {}
    lnasize::spiral::kind $kind
    set path [lnasize::spiral::path $n $w $s $d]
    set width [onto $w [expr {2 * $grid}] width]
    set spacing [onto $s $grid spacing]
    if {$width < $metal_width} {
        error "spiral width [microns $width] um is under the met5 minimum [microns $metal_width] um"
    }
    if {$spacing < $metal_spacing} {
        error "spiral spacing [microns $spacing] um is under the met5 minimum [microns $metal_spacing] um"
    }
    if {$width - 2 * $via_surround < $via_size} {
        error "spiral width [microns $width] um holds no via4"
    }
    set half [expr {$width / 2}]
    set points [lmap value [dict get $path metal5] {onto $value $grid centreline}]

    # met5 spiral
    set first 1
    set sides {}
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        if {$x1 eq ""} break
        set start [expr {$first ? 0 : $half}]
        set first 0
        if {$y0 == $y1} {
            set step [expr {$x1 > $x0 ? 1 : -1}]
            set from [expr {$x0 - $step * $start}]
            set to [expr {$x1 + $step * $half}]
            set side [list [expr {min($from, $to)}] [expr {$y0 - $half}] [expr {max($from, $to)}] [expr {$y0 + $half}]]
        } else {
            set step [expr {$y1 > $y0 ? 1 : -1}]
            set from [expr {$y0 - $step * $start}]
            set to [expr {$y1 + $step * $half}]
            set side [list [expr {$x0 - $half}] [expr {min($from, $to)}] [expr {$x0 + $half}] [expr {max($from, $to)}]]
        }
        rectangle $metal_type {*}$side
        lappend sides [expr {$y0 == $y1 ? "across" : "upright"}] $side
    }

    lassign [lmap value [dict get $path underpass] {onto $value $grid underpass}] x inner x end
    if {$kind eq "stack"} {
        stack $p $sides $x
    }

    # met4 underpass with a via4 square at each end
    rectangle $under_type [expr {$x - $half}] [expr {$end - $half}] [expr {$x + $half}] [expr {$inner + $half}]
    foreach y [list $inner $end] {
        square $metal_type $x $y $width
        square $via_type $x $y [expr {$width - 2 * $via_surround}]
    }

    # met5 pad of p2, grown down to the minimum area
    set length [expr {max($width, int(ceil(double($metal_area) / $width / $grid)) * $grid)}]
    set pad [list [expr {$x - $half}] [expr {$end + $half - $length}] [expr {$x + $half}] [expr {$end + $half}]]
    rectangle $metal_type {*}$pad

    if {$kind eq "shield"} {
        set bulk [shield $p]
    } else {
        # substrate tap beyond the lower right corner
        set outer [expr {round([dict get $path outer] * 1e9) / 2}]
        set tap [side [expr {$contact_size + 2 * $tap_surround}] $tap_area $grid]
        set local [side [expr {$contact_size + 2 * $local_surround}] $local_area $grid]
        set bottom [side [expr {$local_contact_size + 2 * $bottom_surround}] $bottom_area $grid]
        set corner [expr {$outer + $metal_spacing + $tap / 2}]
        set tx $corner
        set ty [expr {-$corner}]
        square $tap_type $tx $ty $tap
        square $contact_type $tx $ty $contact_size
        square $local_type $tx $ty $local
        square $local_contact_type $tx $ty $local_contact_size
        square $bottom_type $tx $ty $bottom
        set edge [expr {$bottom / 2}]
        set bulk [list [expr {$tx - $edge}] [expr {$ty - $edge}] [expr {$tx + $edge}] [expr {$ty + $edge}]]
    }

    # ports in the order p1, p2, bulk
    lassign $points x0 y0
    pin p1 $metal_type 1 $x0 [expr {$y0 - $half}] [expr {$x0 + $width}] [expr {$y0 + $half}]
    pin p2 $metal_type 2 {*}$pad
    pin bulk $bottom_type 3 {*}$bulk
}

# The met4 of a stacked spiral under the met5 sides, each a rectangle in
# nm that runs over the corners at its ends, with via4 over each piece.
# Where the underpass at x crosses the bottom side of turn 1 to n-1, a
# window of the underpass width and the met4 wide spacing each side is left
# met5 alone. Magic cuts each via4 area into an array of its own, and two
# arrays that meet or overlap put cuts too close, so the areas keep apart:
# the corners go with the sides across, and an upright side's area stops
# the via4 spacing short of them.
proc lnasize::layout::spiral::stack {p sides x} {
    dict with p {}
    set half [expr {[onto $w [expr {2 * $grid}] width] / 2}]
    set windows {}
    set clear {}
    for {set k 1} {$k < $n} {incr k} {
        set y [expr {-[onto [lnasize::spiral::half $k $w $s $d] $grid "turn half side"]}]
        set window [list [expr {$x - $half - $under_spacing}] [expr {$y - $half}] [expr {$x + $half + $under_spacing}] [expr {$y + $half}]]
        lappend windows $window
        lassign $window l b r t
        lappend clear [list [expr {$l - $via_surround}] $b [expr {$r + $via_surround}] $t]
    }
    foreach {direction side} $sides {
        foreach piece [apart $side $windows] {
            rectangle $under_type {*}$piece
        }
        lassign $side l b r t
        if {$direction eq "across"} {
            set areas [apart [list [expr {$l + $via_surround}] [expr {$b + $via_surround}] \
                [expr {$r - $via_surround}] [expr {$t - $via_surround}]] $clear]
        } else {
            set end [expr {2 * $half - $via_surround + $via_spacing}]
            set areas [list [list [expr {$l + $via_surround}] [expr {$b + $end}] [expr {$r - $via_surround}] [expr {$t - $end}]]]
        }
        foreach area $areas {
            lassign $area l b r t
            if {min($r - $l, $t - $b) >= $via_size} {
                rectangle $via_type $l $b $r $t
            }
        }
    }
}

# The parts of a rectangle left by windows that cross it whole.
proc lnasize::layout::spiral::apart {rectangle windows} {
    set parts [list $rectangle]
    foreach window $windows {
        lassign $window wl wb wr wt
        set kept {}
        foreach part $parts {
            lassign $part l b r t
            if {$wr <= $l || $wl >= $r || $wt <= $b || $wb >= $t} {
                lappend kept $part
            } elseif {$wb <= $b && $wt >= $t} {
                if {$wl > $l} {
                    lappend kept [list $l $b $wl $t]
                }
                if {$wr < $r} {
                    lappend kept [list $wr $b $r $t]
                }
            } elseif {$wl <= $l && $wr >= $r} {
                if {$wb > $b} {
                    lappend kept [list $l $b $r $wb]
                }
                if {$wt < $t} {
                    lappend kept [list $l $wt $r $t]
                }
            } else {
                error "a cut window does not cross the met4 of a turn whole"
            }
        }
        set parts $kept
    }
    return $parts
}

# The li1 shield under the turns: its strips, and its frame of li1 under
# met1 joined by mcon, with the p+ tap under the frame's tie corner.
# Returns the tie corner, which holds the bulk pin.
proc lnasize::layout::spiral::shield {p} {
    dict with p {}
    set shield [lnasize::spiral::shield $n $w $s $d]
    foreach strip [dict get $shield strips] {
        rectangle $local_type {*}[lmap value $strip {onto $value $grid "shield strip"}]
    }
    set frames [lmap frame [dict get $shield frame] {lmap value $frame {onto $value $grid "shield frame"}}]
    foreach frame $frames {
        rectangle $local_type {*}$frame
        rectangle $bottom_type {*}$frame
        rectangle $local_contact_type {*}[contacts $frame [lsearch -all -inline -not -exact $frames $frame] $bottom_surround]
    }
    lassign [lmap value [dict get $shield tie] {onto $value $grid "shield tie"}] l b r t
    rectangle $tap_type $l $b $r $t
    rectangle $contact_type [expr {$l + $tap_surround}] [expr {$b + $tap_surround}] [expr {$r - $tap_surround}] [expr {$t - $tap_surround}]
    list $l $b $r $t
}

# The mcon area of one rectangle of the frame: inset by the surround on a
# side where the frame ends, run on by it where the others go on, so that
# the areas of two rectangles meet.
proc lnasize::layout::spiral::contacts {rectangle others surround} {
    lassign $rectangle l b r t
    set offsets [dict create]
    foreach {side position low high} [list left $l $b $t right $r $b $t bottom $b $l $r top $t $l $r] {
        set outside [expr {$side in {left bottom} ? $position - 1 : $position + 1}]
        set spans {}
        foreach other $others {
            lassign $other ol ob or ot
            if {$side in {left right} && $ol < $outside && $outside < $or} {
                lappend spans [list $ob $ot]
            } elseif {$side in {bottom top} && $ob < $outside && $outside < $ot} {
                lappend spans [list $ol $or]
            }
        }
        set reach $low
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span from to
            if {$from > $reach} break
            set reach [expr {max($reach, $to)}]
        }
        dict set offsets $side [expr {$reach >= $high ? -$surround : $surround}]
    }
    list [expr {$l + [dict get $offsets left]}] [expr {$b + [dict get $offsets bottom]}] \
        [expr {$r - [dict get $offsets right]}] [expr {$t - [dict get $offsets top]}]
}

# Draws the spiral as a cell of its own, named by `name` or by its numbers
# and kind, and writes NAME.mag and NAME.gds into folder. Returns the name,
# with the cell left as Magic's edit cell.
proc lnasize::layout::spiral::write {folder n w s d {name ""} {kind plain}} {
    lnasize::spiral::kind $kind
    if {$name eq ""} {
        set name [name $n $w $s $d $kind]
    }
    # Magic answers the name of a cell it holds, and 0 for one it does not
    if {[cellname list exists $name] ni {0 ""}} {
        error "cell $name is already in Magic: draw each spiral once"
    }
    file mkdir $folder
    # a new cell, never one read from an older NAME.mag on Magic's path
    cellname create $name
    load $name -silent
    draw [dict create n $n w $w s $s d $d kind $kind]
    property spiral [list cell $name n $n w $w s $s d $d kind $kind]
    select clear
    # save with a path would rename the cell after the path
    cellname filepath $name $folder
    save
    gds write [file join $folder $name.gds]
    return $name
}
