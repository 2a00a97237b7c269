source [file join [file dirname [info script]] common.tcl]

set kit [lnasize::kit::load sky130]
set typical [lnasize::kit::corner $kit tt]
set band 2.44175e9
set include [file join $::home lib lnasize spice inductor2_sky130.spice]

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1) <= $tolerance}
}

# One spiral into p1 with p2 and the bulk grounded, through the sizer's own
# runner; returns the impedance at f as {re im}.
proc simulated {folder corner line f} {
    global kit include
    set deck "* spiral impedance\n[lnasize::spice::header $kit $corner]\n.include $include\nVin p1 0 dc 0 ac 1\n[lnasize::spice::for_ngspice $kit $line]\n.control\nac lin 1 $f $f\nlet z = v(p1) / (-i(vin))\nlet zre = real(z)\nlet zim = imag(z)\nprint zre zim\n.endc\n.end\n"
    set values [lnasize::spice::run [file join $::scratch spiral $folder] $deck]
    list [lnasize::spice::value $values zre $folder] [lnasize::spice::value $values zim $folder]
}

# The current-sheet expression idealises the turns as concentric squares
# of even current and leaves out the outer lead and the met4 underpass,
# which Greenhouse's sum over the drawn path counts. On these spirals of
# 3 to 10 turns the two differ by 1.9 to 3.5 %; 4 % holds them, while a
# lost segment or a wrong sign on a mutual term moves the sum by far more.
# Two wide turns (61 um) differ by 5.3 %, so the bound is not for those.
test spiral-inductance-1 {Mohan and Greenhouse agree within 4 % on the drawn path} -body {
    set misses {}
    foreach {n w s d} {3 8e-6 2e-6 100e-6  5 9.07e-6 1.6e-6 122.93e-6  6 5.97e-6 1.6e-6 121.15e-6  10 2.49e-6 1.6e-6 87.91e-6  4 15e-6 3e-6 60e-6} {
        set mohan [lnasize::spiral::inductance $n $w $s $d]
        set greenhouse [lnasize::spiral::greenhouse $n $w $s $d $kit]
        if {![near $greenhouse $mohan 0.04]} {
            lappend misses "$n $w $s $d: Mohan $mohan, Greenhouse $greenhouse"
        }
    }
    set misses
} -result {}

test spiral-inductance-2 {Greenhouse counts the mutual terms with their sense} -body {
    # on three turns the mutual terms add about two thirds to the self
    # terms; with the wrong sense they would take that much away
    set total [lnasize::spiral::greenhouse 3 8e-6 2e-6 100e-6 $kit]
    set geometry [lnasize::spiral::path 3 8e-6 2e-6 100e-6]
    set self 0.0
    foreach layer {metal5 underpass} thickness {1.26e-6 0.845e-6} {
        set points [dict get $geometry $layer]
        foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
            if {$x1 eq ""} break
            set l [expr {hypot($x1 - $x0, $y1 - $y0)}]
            set self [expr {$self + 2e-7 * $l * (log(2 * $l / (8e-6 + $thickness)) + 0.50049 + (8e-6 + $thickness) / (3 * $l))}]
        }
    }
    list [expr {$total > 1.5 * $self}] [expr {$total < 2.0 * $self}]
} -result {1 1}

test spiral-resistance-1 {met5 resistance at 30 C against a hand calculation} -body {
    # 1546 um of centreline over 8 um less the kit's 0.09 um, at 27.5 mohm/sq
    set corner [dict replace $typical temp 30]
    set model [lnasize::spiral::model $kit $corner 3 8e-6 2e-6 100e-6 $band]
    near [dict get $model resistors met5 dc] [expr {0.0275 * 1546 / 7.91}] 1e-9
} -result 1

test spiral-resistance-2 {series resistance at 85 C is 1.19 times that at 30 C, same sheet corner} -body {
    set cool [lnasize::spiral::model $kit [dict replace $typical temp 30] 3 8e-6 2e-6 100e-6 $band]
    set hot [lnasize::spiral::model $kit [dict replace $typical temp 85] 3 8e-6 2e-6 100e-6 $band]
    set ratio [expr {[dict get $hot resistors met5 dc] / [dict get $cool resistors met5 dc]}]
    list [near $ratio [expr {1 + 3.5e-3 * 55 - 7.5e-7 * 55 * 55}] 1e-9] [format %.3f $ratio] \
        [format %.2f [expr {[dict get $hot Rdc] / [dict get $cool Rdc]}]]
} -result {1 1.190 1.19}

test spiral-resistance-3 {the sheet follows the corner's res} -body {
    set high [lnasize::spiral::model $kit [dict replace $typical res high] 3 8e-6 2e-6 100e-6 $band]
    set typ [lnasize::spiral::model $kit $typical 3 8e-6 2e-6 100e-6 $band]
    # 0.032 against 0.0275 ohm/sq, on 7.74 against 7.91 um of electrical width
    near [expr {[dict get $high resistors met5 dc] / [dict get $typ resistors met5 dc]}] [expr {0.032 / 0.0275 * 7.91 / 7.74}] 1e-9
} -result 1

test spiral-resistance-4 {skin effect raises the resistance at the band and not at DC} -body {
    set model [lnasize::spiral::model $kit $typical 3 8e-6 2e-6 100e-6 $band]
    list [expr {[lnasize::spiral::series $model 0] == [dict get $model Rdc]}] \
        [expr {[dict get $model Rac] > 1.2 * [dict get $model Rdc]}] \
        [expr {[dict get $model Rac] < 1.5 * [dict get $model Rdc]}]
} -result {1 1 1}

foreach name {tt slow_hot fast_cold} {
    test spiral-ngspice-$name "impedance and Q of the model against ngspice at $name" -body {
        set corner [lnasize::kit::corner $kit $name]
        set model [lnasize::spiral::model $kit $corner 3 8e-6 2e-6 100e-6 $band]
        lassign [simulated $name $corner [lnasize::spiral::line Lg1 p1 0 0 3 8e-6 2e-6 100e-6] $band] re im
        lassign [dict get $model impedance] mre mim
        list [near $re $mre 1e-3] [near $im $mim 1e-3] [near [expr {$im / $re}] [dict get $model Q] 1e-3]
    } -result {1 1 1}
}

foreach kind {shield stack} {
    foreach name {tt slow_hot fast_cold} {
        test spiral-ngspice-$kind-$name "impedance and Q of the $kind model against ngspice at $name" -body {
            set corner [lnasize::kit::corner $kit $name]
            set model [lnasize::spiral::model $kit $corner 5 11.57e-6 1.6e-6 88.57e-6 $band $kind]
            lassign [simulated $kind-$name $corner [lnasize::spiral::line Lg1 p1 0 0 5 11.57e-6 1.6e-6 88.57e-6 1 $kind] $band] re im
            lassign [dict get $model impedance] mre mim
            list [near $re $mre 1e-3] [near $im $mim 1e-3] [near [expr {$im / $re}] [dict get $model Q] 1e-3]
        } -result {1 1 1}
    }
}

test spiral-ngspice-kinds {the three kinds of one geometry differ in ngspice} -body {
    set seen {}
    foreach kind {plain shield stack} {
        lappend seen [format %.4g [lindex [simulated kinds-$kind $typical [lnasize::spiral::line Lg1 p1 0 0 3 8e-6 2e-6 100e-6 1 $kind] $band] 0]]
    }
    llength [lsort -unique $seen]
} -result 3

test spiral-ngspice-both {a line with both shield=1 and stack=1 stops ngspice} -body {
    set line "[lnasize::spiral::line Lg1 p1 0 0 3 8e-6 2e-6 100e-6 1 shield] stack=1"
    simulated both $typical $line $band
} -returnCodes error -match glob -result {ngspice failed in *}

test spiral-shield-1 {the shield's oxide capacitance against a hand calculation} -body {
    # 1546 um of met5 8 um wide, outer side 156 um, inner 100 um; 0.8 of
    # the area over li1 at 8.03 aF/um2, 0.2 over the substrate at 6.32, and
    # the fringe to li1 at 41.15 aF/um along 4 (156 + 100) um, half at each end
    set hand [expr {((0.8 * 8.03 + 0.2 * 6.32) * 1546 * 8 + 41.15 * 4 * 256) / 2 * 1e-18}]
    set plain [expr {(6.32 * 1546 * 8 + 38.85 * 4 * 256) / 2 * 1e-18}]
    set shielded [lnasize::spiral::model $kit $typical 3 8e-6 2e-6 100e-6 $band shield]
    list [near [dict get $shielded Cox] $hand 1e-3] [format %.1f [expr {$hand * 1e15}]] [format %.1f [expr {$plain * 1e15}]] [dict get $shielded Csub]
} -result {1 68.6 59.0 0.0}

test spiral-shield-2 {the shield's closed-form strip resistance against a sum over the drawn strips} -body {
    # Each drawn strip of the shield picks up current where it lies under
    # the turns, evenly along its length and in proportion to that length,
    # and carries it on to the frame. The sum of I^2 R over the strips over
    # the square of their whole current is the strips' share.
    set n 5
    set w 11.57e-6
    set d 88.57e-6
    set geometry [lnasize::spiral::shield $n $w 1.6e-6 $d]
    set half [dict get $geometry half]
    set outer [expr {[dict get [lnasize::spiral::path $n $w 1.6e-6 $d] outer] / 2}]
    set current 0.0
    set loss 0.0
    foreach strip [dict get $geometry strips] {
        lassign $strip x0 y0 x1 y1
        # along the strip: from its inner end to the frame
        if {$x1 - $x0 > $y1 - $y0} {
            lassign [list [expr {min(abs($x0), abs($x1))}] [expr {max(abs($x0), abs($x1))}] [expr {$y1 - $y0}]] inner far width
        } else {
            lassign [list [expr {min(abs($y0), abs($y1))}] [expr {max(abs($y0), abs($y1))}] [expr {$x1 - $x0}]] inner far width
        }
        set low [expr {max($inner, $d / 2)}]
        set picked [expr {max(0.0, $outer - $low)}]
        set current [expr {$current + $picked * $width}]
        set loss [expr {$loss + ($picked * $width) ** 2 * 12.3 / $width * ($picked / 3 + ($far - $outer))}]
    }
    set summed [expr {$loss / $current ** 2}]
    set metals [lnasize::spiral::metals $kit [dict replace $typical temp 30]]
    set frame [expr {0.124 * 2 * (2 * $half + 4e-6) / 4e-6 / 6}]
    set closed [expr {[lnasize::spiral::shielding $metals $n $w 1.6e-6 $d] - $frame}]
    list [near $closed $summed 0.15] [format %.2f $closed] [format %.2f $summed]
} -result {1 0.49 0.50}

test spiral-shield-3 {the shield's resistance is the strips' and the frame's, and follows the li1 and met1 corners} -body {
    set metals [lnasize::spiral::metals $kit [dict replace $typical temp 30]]
    set high [lnasize::spiral::metals $kit [dict replace $typical temp 30 res high]]
    set typical_ohms [lnasize::spiral::shielding $metals 5 11.57e-6 1.6e-6 88.57e-6]
    set high_ohms [lnasize::spiral::shielding $high 5 11.57e-6 1.6e-6 88.57e-6]
    # the frame: met1 at 0.124 ohm/sq, 4 um wide, two halves of twice a
    # side of 2 (108.595 + 3) + 4 um, each a third of its resistance
    set frame [expr {0.124 * 2 * 227.19 / 4 / 6}]
    list [expr {$typical_ohms > $frame && $typical_ohms < 1.5 * $frame}] [format %.2f $frame] \
        [expr {$high_ohms / $typical_ohms > 1.15 && $high_ohms / $typical_ohms < 1.21}]
} -result {1 2.35 1}

test spiral-shield-4 {the drawn shield: strips a slot apart across the diagonals, the frame open at its gap} -body {
    set geometry [lnasize::spiral::shield 3 8e-6 2e-6 100e-6]
    set strips [dict get $geometry strips]
    set half [dict get $geometry half]
    set close 0
    # every pair of strips: apart by a slot at least, on one axis or both
    foreach a $strips {
        lassign $a ax0 ay0 ax1 ay1
        foreach b $strips {
            if {$a eq $b} continue
            lassign $b bx0 by0 bx1 by1
            set dx [expr {max($bx0 - $ax1, $ax0 - $bx1)}]
            set dy [expr {max($by0 - $ay1, $ay0 - $by1)}]
            if {max($dx, $dy) < 0.5e-6 - 1e-12} {
                incr close
            }
        }
    }
    lassign [lindex [dict get $geometry frame] 2] top_left
    lassign [lindex [dict get $geometry frame] 3] - - left_right
    list $close [format %.2f [expr {($top_left - $left_right) * 1e6}]] [format %.2f [expr {$half * 1e6}]] [expr {[llength $strips] > 200}]
} -result {0 5.00 81.00 1}

test spiral-stack-1 {the stacked spiral's DC resistance at 30 C against a hand calculation} -body {
    # 1546 um of turns less two cuts of 8 + 2 x 0.4 um: met5 at 27.5 mohm/sq
    # on 7.91 um beside met4 at 46 mohm/sq on 7.975 um, then met5 alone
    # over the cuts and the met4 underpass of 4 pitches, 40 um
    set turns [expr {1546 - 2 * 8.8}]
    set met5 [expr {0.0275 * $turns / 7.91}]
    set met4 [expr {0.046 * $turns / 7.975}]
    set hand [expr {$met5 * $met4 / ($met5 + $met4) + 0.0275 * 17.6 / 7.91 + 0.046 * 40 / 7.975}]
    set corner [dict replace $typical temp 30]
    set stacked [lnasize::spiral::model $kit $corner 3 8e-6 2e-6 100e-6 $band stack]
    set plain [lnasize::spiral::model $kit $corner 3 8e-6 2e-6 100e-6 $band]
    list [near [dict get $stacked Rdc] $hand 1e-3] [format %.3f $hand] [format %.3f [dict get $plain Rdc]]
} -result {1 3.607 5.606}

test spiral-stack-2 {the stacked spiral's oxide capacitance is met4's to the substrate with met5's fringe} -body {
    set hand [expr {(8.42 * 1546 * 8 + (36.68 + 38.85) * 4 * 256) / 2 * 1e-18}]
    near [dict get [lnasize::spiral::model $kit $typical 3 8e-6 2e-6 100e-6 $band stack] Cox] $hand 1e-3
} -result 1

test spiral-cap-1 {the oxide capacitance follows the corner's cap, from Magic's style of that cap} -body {
    set result {}
    foreach cap {high low} area {7.76 5.56} fringe {44.91 34.65} {
        set hand [expr {($area * 1546 * 8 + $fringe * 4 * 256) / 2 * 1e-18}]
        lappend result [near [dict get [lnasize::spiral::model $kit [dict replace $typical cap $cap] 3 8e-6 2e-6 100e-6 $band] Cox] $hand 1e-3]
    }
    set high [lnasize::spiral::model $kit [dict replace $typical cap high] 3 8e-6 2e-6 100e-6 $band shield]
    set low [lnasize::spiral::model $kit [dict replace $typical cap low] 3 8e-6 2e-6 100e-6 $band stack]
    lappend result [near [dict get $high Cox] [expr {((0.8 * 9.48 + 0.2 * 7.76) * 1546 * 8 + 47.09 * 4 * 256) / 2 * 1e-18}] 1e-3] \
        [near [dict get $low Cox] [expr {(7.28 * 1546 * 8 + (32.39 + 34.65) * 4 * 256) / 2 * 1e-18}] 1e-3]
} -result {1 1 1 1}

test spiral-cap-2 {a corner with an unknown cap fails} -body {
    lnasize::spiral::model $kit [dict replace $typical cap worst] 3 8e-6 2e-6 100e-6 $band
} -returnCodes error -result {corner tt has cap 'worst': the capacitance tables know typ, high and low}

test spiral-design-9 {every kind that design returns resonates at or above 2.5 times the band centre in its own model} -body {
    set hot [lnasize::kit::corner $kit slow_hot]
    set problems {}
    foreach kind {plain shield stack} {
        foreach target {1.1e-9 5e-9} {
            set model [lnasize::spiral::design $kit $typical $target $band $kind]
            dict with model {}
            set again [lnasize::spiral::model $kit $typical $n $w $s $d $band $kind]
            if {[dict get $again srf] < 2.5 * $band || $kind ne [dict get $model kind]} {
                lappend problems "$kind $target: [dict get $again srf]"
            }
        }
    }
    set problems
} -result {}

test spiral-kind-1 {an unknown kind fails} -body {
    lnasize::spiral::model $kit $typical 3 8e-6 2e-6 100e-6 $band shielded
} -returnCodes error -result {spiral kind 'shielded' is none of plain, shield, stack}

test spiral-kind-2 {a missing kind in a line fails} -body {
    lnasize::spiral::line Lg1 a b vss 3 8e-6 2e-6 124e-6 1 ""
} -returnCodes error -result {spiral kind '' is none of plain, shield, stack}

test spiral-kind-3 {the line of each kind} -body {
    lmap kind {plain shield stack} {lnasize::spiral::line Lg1 a b vss 3 8e-6 2e-6 124e-6 0 $kind}
} -result {{XLg1 a b vss inductor2 w=8e-06 s=2e-06 d=0.000124 nr_r=3 sub=0} {XLg1 a b vss inductor2 w=8e-06 s=2e-06 d=0.000124 nr_r=3 sub=0 shield=1} {XLg1 a b vss inductor2 w=8e-06 s=2e-06 d=0.000124 nr_r=3 sub=0 stack=1}}

test spiral-ngspice-sub {sub=0 leaves the oxide and substrate branch out} -body {
    set model [lnasize::spiral::model $kit $typical 3 8e-6 2e-6 100e-6 $band]
    lassign [simulated sub $typical [lnasize::spiral::line Lg1 p1 0 0 3 8e-6 2e-6 100e-6 0] $band] re im
    lassign [lnasize::spiral::impedance [dict replace $model Cox 0] $band] mre mim
    list [near $re $mre 1e-3] [near $im $mim 1e-3] [expr {abs($re / [lindex [dict get $model impedance] 0] - 1) > 0.02}]
} -result {1 1 1}

test spiral-ngspice-units {a width left in metres stops ngspice} -body {
    set deck "* spiral units\n[lnasize::spice::header $kit $typical]\n.include $include\nVin p1 0 dc 0 ac 1\n[lnasize::spiral::line Lg1 p1 0 0 3 8e-6 2e-6 100e-6]\n.control\nac lin 1 $band $band\nlet zre = real(v(p1) / (-i(vin)))\nprint zre\n.endc\n.end\n"
    lnasize::spice::run [file join $::scratch spiral units] $deck
} -returnCodes error -match glob -result {ngspice failed in *}

test spiral-resonance-1 {the model is inductive below its resonance and not above} -body {
    set model [lnasize::spiral::model $kit $typical 3 8e-6 2e-6 100e-6 $band]
    set srf [dict get $model srf]
    list [expr {[lindex [lnasize::spiral::impedance $model [expr {0.99 * $srf}]] 1] > 0}] \
        [expr {[lindex [lnasize::spiral::impedance $model [expr {1.01 * $srf}]] 1] < 0}]
} -result {1 1}

test spiral-geometry-1 {zero width fails} -body {
    lnasize::spiral::model $kit $typical 3 0 2e-6 100e-6 $band
} -returnCodes error -result {spiral width must be above zero, not 0}

test spiral-geometry-2 {negative width fails} -body {
    lnasize::spiral::inductance 3 -8e-6 2e-6 100e-6
} -returnCodes error -result {spiral width must be above zero, not -8e-6}

test spiral-geometry-3 {a garbled number fails} -body {
    lnasize::spiral::line Lg1 a b vss 3 8u 2e-6 100e-6
} -returnCodes error -result {spiral width '8u' is not a number}

test spiral-geometry-4 {a missing number fails} -body {
    lnasize::spiral::greenhouse 3 8e-6 "" 100e-6
} -returnCodes error -result {spiral spacing '' is not a number}

test spiral-geometry-5 {fractional turns fail} -body {
    lnasize::spiral::model $kit $typical 2.5 8e-6 2e-6 100e-6 $band
} -returnCodes error -result {spiral turns must be a whole number, not 2.5}

test spiral-geometry-6 {turns that close the hole fail, one nanometre past the limit} -body {
    # the hole must hold one width and two spacings: 12 um here
    set short [catch {lnasize::spiral::inductance 3 8e-6 2e-6 11.999e-6} message]
    set clear [catch {lnasize::spiral::inductance 3 8e-6 2e-6 12.001e-6}]
    list $short [string match {spiral turns close the inner hole*} $message] $clear
} -result {1 1 0}

test spiral-geometry-7 {width and spacing under the met5 rules fail, on the rule passes} -body {
    set results {}
    foreach {w s} {1.59e-6 2e-6 1.6e-6 2e-6 8e-6 1.59e-6 8e-6 1.6e-6} {
        lappend results [catch {lnasize::spiral::model $kit $typical 3 $w $s 100e-6 $band} message] $message
    }
    lmap {code message} $results {expr {$code ? $message : "ok"}}
} -result {{spiral width 1.59 um is under the met5 minimum of 1.6 um} ok {spiral spacing 1.59 um is under the met5 minimum of 1.6 um} ok}

test spiral-geometry-8 {a frequency that is not a number fails} -body {
    lnasize::spiral::model $kit $typical 3 8e-6 2e-6 100e-6 2.4G
} -returnCodes error -result {spiral frequency '2.4G' is not a number}

test spiral-line-1 {the schematic line in metres} -body {
    list [lnasize::spiral::line Lg1 a b vss 3 8e-6 2e-6 124e-6] [lnasize::spiral::line Ls1 s vss vss 2 12.34e-6 1.6e-6 80.01e-6 0]
} -result {{XLg1 a b vss inductor2 w=8e-06 s=2e-06 d=0.000124 nr_r=3} {XLs1 s vss vss inductor2 w=1.234e-05 s=1.6e-06 d=8.001e-05 nr_r=2 sub=0}}

test spiral-line-2 {the runner writes the width in microns} -body {
    lnasize::spice::for_ngspice $kit [lnasize::spiral::line Lg1 a b vss 3 8e-6 2e-6 124e-6]
} -result {XLg1 a b vss inductor2 w=8 s=2e-06 d=0.000124 nr_r=3}

test spiral-line-3 {a sub other than 0 or 1 fails} -body {
    lnasize::spiral::line Lg1 a b vss 3 8e-6 2e-6 124e-6 off
} -returnCodes error -result {spiral sub must be 0 or 1, not 'off'}

test spiral-line-4 {a node with a space fails} -body {
    lnasize::spiral::line Lg1 a {b c} vss 3 8e-6 2e-6 124e-6
} -returnCodes error -result {spiral line needs a plain name and three nodes, not 'b c'}

test spiral-design-1 {a designed spiral meets its target and the rules} -body {
    set problems {}
    foreach target {1e-9 4.6e-9 7e-9} {
        set model [lnasize::spiral::design $kit $typical $target $band]
        dict with model {}
        foreach {name value} [list w $w s $s d $d] {
            if {abs($value / 1e-8 - round($value / 1e-8)) > 1e-6} {
                lappend problems "$target: $name $value is off the 0.01 um grid"
            }
        }
        if {$w < 1.6e-6 || $s < 1.6e-6} {
            lappend problems "$target: w $w or s $s is under the met5 rules"
        }
        if {![near $L $target 0.01]} {
            lappend problems "$target: L $L"
        }
        if {$srf < 2.5 * $band} {
            lappend problems "$target: resonates at $srf"
        }
    }
    set problems
} -result {}

test spiral-design-2 {the design is quick and repeats} -body {
    set first [lnasize::spiral::design $kit $typical 7e-9 $band]
    set time [lindex [time {set second [lnasize::spiral::design $kit $typical 7e-9 $band]}] 0]
    list [expr {$first eq $second}] [expr {$time < 1e6}]
} -result {1 1}

test spiral-design-3 {no wider or narrower spiral on the grid beats the design} -body {
    set model [lnasize::spiral::design $kit $typical 7e-9 $band]
    dict with model {}
    set better {}
    foreach other [list [expr {$w - 1e-8}] [expr {$w + 1e-8}] [expr {$w - 1e-6}] [expr {$w + 1e-6}]] {
        set d [lnasize::spiral::diameter $n $other $s 7e-9 1e-8]
        set rival [lnasize::spiral::model $kit $typical $n $other $s $d $band]
        if {[dict get $rival Q] > $Q && [dict get $rival srf] >= 2.5 * $band} {
            lappend better "w $other: Q [dict get $rival Q] against $Q"
        }
    }
    set better
} -result {}

test spiral-design-4 {the resonance rule holds just past its limit} -body {
    # the largest inductance that the rule allows, to within 1 %
    set low 10e-9
    set high 40e-9
    while {$high / $low > 1.01} {
        set middle [expr {sqrt($low * $high)}]
        if {[catch {lnasize::spiral::design $kit $typical $middle $band}]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set model [lnasize::spiral::design $kit $typical $low $band]
    set code [catch {lnasize::spiral::design $kit $typical [expr {$high * 1.01}] $band} message]
    list [expr {[dict get $model srf] >= 2.5 * $band}] [expr {[dict get $model srf] < 2.5 * 1.03 * $band}] $code $message
} -match glob -result {1 1 1 {no met5 spiral of * nH at corner tt resonates at or above 2.5 x 2.442 GHz}}

test spiral-design-5 {an inductance too small to draw fails} -body {
    lnasize::spiral::design $kit $typical 1e-15 $band
} -returnCodes error -result {no met5 spiral of up to 12 turns on the kit's rules makes 1e-06 nH}

test spiral-design-6 {a target that is not a number fails} -body {
    lnasize::spiral::design $kit $typical 7n $band
} -returnCodes error -result {spiral target inductance '7n' is not a number}

test spiral-design-7 {a zero frequency fails} -body {
    lnasize::spiral::design $kit $typical 7e-9 0
} -returnCodes error -result {spiral frequency must be above zero, not 0}

test spiral-design-8 {a corner with an unknown res fails} -body {
    lnasize::spiral::design $kit [dict replace $typical res fast] 7e-9 $band
} -returnCodes error -result {corner tt has res 'fast': the metal tables know typ, high and low}

test spiral-signoff-1 {the case's schematic holds the sizer's line} -body {
    set handle [open [file join $::home tests cases spiral_signoff spiral.spice]]
    set text [read $handle]
    close $handle
    expr {[string first [lnasize::spiral::line Lg1 a b vss 3 8e-6 2e-6 100e-6] $text] >= 0}
} -result 1

test spiral-signoff-2 {one spiral's impedance under signoff sim against the sizer's run} -body {
    set saved [pwd]
    cd $::home
    set code [catch {exec signoff sim tests/cases/spiral_signoff/spiral.toml impedance --corner tt --schematic 2>@1} output]
    cd $saved
    if {$code || ![regexp {impedance tt: zre=(\S+), zim=(\S+)} $output -> re im]} {
        error "signoff sim did not print the impedance: $output"
    }
    lassign [simulated signoff $typical [lnasize::spiral::line Lg1 p1 0 0 3 8e-6 2e-6 100e-6] $band] sre sim
    list [near $re $sre 1e-3] [near $im $sim 1e-3]
} -result {1 1}

cleanupTests
