source [file join [file dirname [info script]] common.tcl]

set folder [file join $::scratch layout_spiral]
file delete -force $folder
file mkdir $folder
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set deck [file join $::env(PDK_ROOT) sky130A libs.tech klayout drc sky130A_mr.drc]
set generator [file join $::home layout sky130 spiral.tcl]
set checker [file join $::home layout sky130 spiral_check.py]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set expect [file join $::home tests cases layout_spiral.expect]

set geometries {
    spiral_n1_w1p6_s1p6_d4p8 {1 1.6e-6 1.6e-6 4.8e-6}
    spiral_n3_w6_s1p6_d60    {3 6e-6 1.6e-6 60e-6}
    spiral_n4_w10_s2_d120    {4 10e-6 2e-6 120e-6}
}
set middle {3 6e-6 1.6e-6 60e-6}
set middle_name spiral_n3_w6_s1p6_d60

# exit status and output of a command
proc run {args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid status
        if {$kind ne "CHILDSTATUS"} {
            error $output
        }
        return [list $status [regsub {\n?child process exited abnormally$} $output {}]]
    }
    list 0 $output
}

proc check {args} {
    run $::python $::checker {*}$args
}

# Runs Tcl in Magic in the given folder; the script must reach its end.
proc magic {where name body} {
    set script [file join $where $name.tcl]
    set handle [open $script w]
    puts $handle "crashbackups stop\ncd [list $where]\nlappend auto_path [list [file join $::home lib]]\nsource [list $::generator]"
    puts $handle "proc drc_count {} {
    drc euclidean on
    drc style drc(full)
    select top cell
    expand
    box grow c 10um
    drc check
    drc catchup
    set total 0
    foreach {why boxes} \[drc listall why\] { incr total \[llength \$boxes\] }
    return \$total
}"
    puts $handle "if {\[catch {\n$body\n} problem\]} { puts \"Error: \$problem\" } else { puts \"SCRIPT FINISHED\" }\nquit -noprompt"
    close $handle
    lassign [run magic -dnull -noconsole -rcfile $::magicrc $script] status output
    if {![regexp -line {^SCRIPT FINISHED$} $output]} {
        error "magic stopped early in $name: [lindex [regexp -inline -line {^Error:.*$} $output] 0]"
    }
    return $output
}

proc lines_of {output prefix} {
    lmap line [split $output \n] {
        if {![string match "$prefix *" $line]} continue
        string range $line [string length "$prefix "] end
    }
}

# the model's outer end and the two ends of its underpass, in um
proc ends {n w s d} {
    set path [lnasize::spiral::path $n $w $s $d]
    lmap value [concat [lrange [dict get $path metal5] 0 1] [dict get $path underpass]] {expr {$value * 1e6}}
}

# the drawn cells, and each cell's Magic DRC count
set drawing [magic $folder draw [string map [list @geometries [list $geometries] @middle $middle] {
    foreach {name numbers} @geometries {
        lnasize::layout::spiral::write [pwd] {*}$numbers
        puts "COUNT $name [drc_count]"
    }
    puts "SELF [cellname list self]"
    if {[catch {lnasize::layout::spiral::write [pwd] @middle} problem]} {
        puts "TWICE $problem"
    }
    foreach {name numbers} @geometries {
        foreach kind {shield stack} {
            set drawn [lnasize::layout::spiral::write [pwd] {*}$numbers "" $kind]
            puts "COUNT $drawn [drc_count]"
        }
    }
    if {[catch {lnasize::layout::spiral::write [file join [pwd] refused] @middle spiral_coil coil} problem]} {
        puts "KIND $problem"
    }
    lassign {@middle} n w s d
    foreach {name numbers} [list \
        spiral_wide [list $n [expr {$w + 0.01e-6}] $s $d] \
        spiral_spaced [list $n $w [expr {$s + 0.01e-6}] $d] \
        spiral_fewer [list [expr {$n - 1}] $w $s $d]] {
        lnasize::layout::spiral::write [file join [pwd] planted] {*}$numbers $name
        puts "COUNT $name [drc_count]"
    }
    foreach {label numbers} {
        narrow {3 1.5e-6 1.6e-6 60e-6}
        offgrid {3 1.605e-6 1.6e-6 60e-6}
        close {3 6e-6 1.5e-6 60e-6}
        shut {3 6e-6 1.6e-6 9.1e-6}
    } {
        if {[catch {lnasize::layout::spiral::write [file join [pwd] refused] {*}$numbers spiral_$label} problem]} {
            puts "REFUSED $label $problem"
        }
    }
    load probe -silent
    box values 0 0 1um 1um
    paint m5
    puts "COUNT probe [drc_count]"
}]]
set drc [concat {*}[lmap line [lines_of $drawing COUNT] {split $line}]]

# planted copies of the middle spiral, each DRC clean: one without its inner via,
# and parents that place it with a bridge, turned, fed, or with p1 joined to p2
file mkdir [file join $folder novia]
file copy -force [file join $folder $middle_name.mag] [file join $folder novia]
lassign [ends {*}$middle] x0 y0 xi yi xu yu
set w [expr {[lindex $middle 1] * 1e6}]
set half [expr {$w / 2}]
set a0 [expr {[lindex $middle 3] * 1e6 / 2 + $half}]
set a1 [expr {$a0 + $w + [lindex $middle 2] * 1e6}]
# the right edge of the box of its turns, whose left edge is the outer end
set right [expr {[lnasize::spiral::half [expr {[lindex $middle 0] - 1}] {*}[lrange $middle 1 end]] * 1e6 + $half}]
set values [list @name $middle_name @x0 $x0 @y0 $y0 @xi $xi @yi $yi @xu $xu @yu $yu @half $half @w $w @a0 $a0 @a1 $a1 \
    @right $right]
# Magic keeps a cell it has read, so the copy without its via gets a run of its own.
set planting [magic [file join $folder novia] novia [string map $values {
    load @name
    box values [expr {@xi - @half}]um [expr {@yi - @half}]um [expr {@xi + @half}]um [expr {@yi + @half}]um
    erase v4
    paint m5
    paint m4
    save @name
    gds write @name.gds
    puts "COUNT novia [drc_count]"
}]]
append planting [magic $folder plant [string map $values {
    foreach parent {parent_bridge parent_turned parent_fed parent_joined} {
        load $parent -silent
        box values 0 0 0 0
        getcell @name {*}[expr {$parent eq "parent_turned" ? 90 : ""}] child 0 0 parent 0 0
        switch $parent {
            parent_bridge {
                box values @a0um -@halfum @a1um @halfum
                paint m5
            }
            parent_fed - parent_joined {
                box values [expr {@x0 - 20}]um [expr {@y0 - @half}]um [expr {@x0 + @half}]um [expr {@y0 + @half}]um
                paint m5
                box values @x0um [expr {@y0 - @half - 20}]um [expr {@x0 + @w}]um @y0um
                paint m5
                box values [expr {@xu - @half}]um [expr {@yu - 20 - @w}]um [expr {@xu + @half}]um @yuum
                paint m5
            }
        }
        if {$parent eq "parent_joined"} {
            box values [expr {@x0 - 20 - @w}]um [expr {@yu - 20 - 2 * @w}]um [expr {@x0 - 20}]um [expr {@y0 + @half}]um
            paint m5
            box values [expr {@x0 - 20 - @w}]um [expr {@yu - 20 - 2 * @w}]um [expr {@xu + @half}]um [expr {@yu - 20 - @w}]um
            paint m5
        }
        save $parent
        gds write $parent.gds
        puts "COUNT $parent [drc_count]"
    }
    load parent_all -silent
    set x 0
    foreach name {spiral_n1_w1p6_s1p6_d4p8 @name spiral_n4_w10_s2_d120} {
        box values 0 0 0 0
        getcell $name child 0 0 parent ${x}um 0
        incr x 200
    }
    save parent_all
    gds write parent_all.gds
    load not_spiral -silent
    box values 0 0 20um 20um
    paint m5
    save not_spiral
    gds write not_spiral.gds

    # parents with other metal near the spiral: a met4 ring in its hole, a met1
    # wire across its turns, and met1 wires one grid step either side of the keep-out
    foreach {parent layer boxes} [list \
        parent_ring m4 {-25 -25 25 -23 -25 23 25 25 -25 -23 -23 23 23 -23 25 23} \
        parent_crossing m1 [list [expr {@x0 - 30}] -1 0 1] \
        parent_clear m1 [list [expr {@right + 10.005}] -20 [expr {@right + 12.005}] 20] \
        parent_close m1 [list [expr {@right + 9.995}] -20 [expr {@right + 11.995}] 20]] {
        load $parent -silent
        box values 0 0 0 0
        getcell @name child 0 0 parent 0 0
        foreach {l b r t} $boxes {
            box values {*}[lmap value [list $l $b $r $t] {format %.3fum $value}]
            paint $layer
        }
        save $parent
        gds write $parent.gds
        puts "COUNT $parent [drc_count]"
    }

    # two of it side by side, the boxes of their turns this far apart in um
    foreach {parent gap} {parent_pair_near 5 parent_pair_edge 64 parent_pair_apart 65} {
        load $parent -silent
        foreach x [list 0 [expr {@right - @x0 + $gap}]] {
            box values 0 0 0 0
            getcell @name child 0 0 parent [format %.3fum $x] 0
        }
        save $parent
        gds write $parent.gds
        puts "COUNT $parent [drc_count]"
    }

    # p1 and p2 fed, each wire ending on a met5 pad over one met4 plate, with via4 on both pads
    load parent_plate -silent
    box values 0 0 0 0
    getcell @name child 0 0 parent 0 0
    set low [expr {@yu - 20 - 2 * @w}]
    set high [expr {@yu - 20 - @w}]
    foreach {type l b r t} [list \
        m5 [expr {@x0 - 20}] [expr {@y0 - @half}] [expr {@x0 + @half}] [expr {@y0 + @half}] \
        m5 [expr {@x0 - 20 - @w}] $low [expr {@x0 - 20}] [expr {@y0 + @half}] \
        m5 [expr {@xu - @half}] $low [expr {@xu + @half}] @yu \
        m4 [expr {@x0 - 20 - @w}] $low [expr {@xu + @half}] $high \
        v4 [expr {@x0 - 19 - @w}] [expr {$low + 1}] [expr {@x0 - 21}] [expr {$high - 1}] \
        v4 [expr {@xu - @half + 1}] [expr {$low + 1}] [expr {@xu + @half - 1}] [expr {$high - 1}]] {
        box values {*}[lmap value [list $l $b $r $t] {format %.3fum $value}]
        paint $type
    }
    save parent_plate
    gds write parent_plate.gds
    puts "COUNT parent_plate [drc_count]"
}]]
lappend drc {*}[concat {*}[lmap line [lines_of $planting COUNT] {split $line}]]

# the planted faults of tests/cases, each a copy of the middle spiral drawn in a Magic run of its own
set faults {frame_closed frame_crossed met1_ring untapped shield_cut stack_novia shield_margin}
foreach fault $faults {
    set where [file join $folder $fault]
    file mkdir $where
    set output [magic $where $fault "source [list [file join $::home tests cases layout_spiral_$fault.tcl]]
        puts \"COUNT $fault \[drc_count\]\""]
    lappend drc {*}[concat {*}[lmap line [lines_of $output COUNT] {split $line}]]
}

# the check of a planted fault, expected with the kind it was drawn as
proc fault {name kind} {
    check [file join $::folder $name spiral_$name.gds] --spiral spiral_$name {*}$::middle $kind
}

# a copy of the middle spiral with the labels p1 and p2 swapped, read in a Magic run of its own
file mkdir [file join $folder swapped]
set handle [open [file join $folder $middle_name.mag]]
set text [read $handle]
close $handle
set text [regsub -all -line {^(rlabel metal5 [-\d ]+ )p1$} $text {\1@p2}]
set text [regsub -all -line {^(rlabel metal5 [-\d ]+ )p2$} $text {\1p1}]
set handle [open [file join $folder swapped $middle_name.mag] w]
puts -nonewline $handle [string map {@p2 p2} $text]
close $handle
set swapping [magic [file join $folder swapped] swapped [string map $values {
    load @name
    gds write @name.gds
    puts "COUNT swapped [drc_count]"
}]]
lappend drc {*}[concat {*}[lmap line [lines_of $swapping COUNT] {split $line}]]

# the line of a check's output that starts with prefix
proc line_of {output prefix} {
    lindex [lsearch -inline -all [split $output \n] "$prefix*"] 0
}

# the mutual inductance in H that the check finds between two centrelines
# of points in um, each with its width in um
proc mutual {first first_width second second_width} {
    set call [format {import sys; sys.path.insert(0, %s); import spiral_check; print(spiral_check.mutual(%s, %s, %s, %s))} \
        '[file dirname $::checker]' [pairs $first] $first_width [pairs $second] $second_width]
    lassign [run $::python -c $call] status output
    if {$status} {
        error $output
    }
    return $output
}

proc pairs {points} {
    return "\[[join [lmap {x y} $points {format (%s,%s) $x $y}] ,]\]"
}

# two parallel filaments of length l, g apart, side by side
proc filaments {l g} {
    set u [expr {$l / $g}]
    expr {2e-7 * ($l * log($u + sqrt($u * $u + 1)) - hypot($l, $g) + $g)}
}

test layout_spiral-draw-1 {the three geometries are drawn as .mag and GDS} -body {
    lmap name [dict keys $geometries] {
        expr {[file exists [file join $folder $name.mag]] && [file exists [file join $folder $name.gds]]}
    }
} -result {1 1 1}

test layout_spiral-draw-2 {the smallest geometry has the smallest inner diameter that the model takes} -body {
    lnasize::spiral::check 1 1.6e-6 1.6e-6 4.79e-6
} -returnCodes error -match glob -result {spiral turns close the inner hole*}

test layout_spiral-draw-3 {drawing a spiral a second time gives the generator's own message} -body {
    lines_of $drawing TWICE
} -result {{cell spiral_n3_w6_s1p6_d60 is already in Magic: draw each spiral once}}

test layout_spiral-draw-4 {a drawn spiral keeps its name in Magic after it is saved into its folder} -body {
    lines_of $drawing SELF
} -result spiral_n4_w10_s2_d120

test layout_spiral-ports-1 {the ports are p1, p2 and bulk, in that order, on met5, met5 and met1} -body {
    set handle [open [file join $folder spiral_n4_w10_s2_d120.mag]]
    set text [read $handle]
    close $handle
    regexp -all -inline {rlabel (\S+) [-\d ]+ (\S+)\nport (\d+)} $text
} -match glob -result {* metal5 p1 1 * metal5 p2 2 * metal1 bulk 3}

test layout_spiral-property-1 {the cell carries its name, its four numbers and its kind} -body {
    set handle [open [file join $folder spiral_n4_w10_s2_d120.mag]]
    set text [read $handle]
    close $handle
    lindex [regexp -inline -line {^string spiral .*$} $text] 0
} -result {string spiral cell spiral_n4_w10_s2_d120 n 4 w 10e-6 s 2e-6 d 120e-6 kind plain}

test layout_spiral-refused-1 {the generator refuses a spiral that it cannot draw legally} -body {
    join [lines_of $drawing REFUSED] \n
} -match glob -result {narrow spiral width 1.5 um is under the met5 minimum 1.6 um
offgrid spiral width 1.605 um is off the 0.01 um grid
close spiral spacing 1.5 um is under the met5 minimum 1.6 um
shut spiral turns close the inner hole*}

test layout_spiral-magic-1 {Magic's full rules find no error in any drawn spiral} -body {
    lmap name [dict keys $geometries] {dict get $drc $name}
} -result {0 0 0}

test layout_spiral-magic-2 {Magic's count does see an error: a met5 square of 1 um} -body {
    expr {[dict get $drc probe] > 0}
} -result 1

test layout_spiral-magic-3 {the planted copies are clean in Magic's full rules} -body {
    lmap name {spiral_wide spiral_spaced spiral_fewer novia parent_bridge parent_turned parent_fed parent_joined} {
        dict get $drc $name
    }
} -result {0 0 0 0 0 0 0 0}

test layout_spiral-magic-5 {the parents planted for the keep-out, coupling and terminal checks are clean in Magic's full rules} -body {
    lmap name {parent_ring parent_crossing parent_clear parent_close parent_pair_near parent_pair_edge
        parent_pair_apart parent_plate swapped} {
        dict get $drc $name
    }
} -result {0 0 0 0 0 0 0 0 0}

test layout_spiral-magic-4 {read back from their GDS, the drawn spirals are clean in Magic's full rules} -body {
    file mkdir [file join $folder gds]
    set body {}
    foreach name [dict keys $geometries] {
        append body "drc off\ngds read [list [file join $folder $name.gds]]\nload $name\nputs \"COUNT $name \[drc_count\]\"\n"
    }
    lmap line [lines_of [magic [file join $folder gds] read $body] COUNT] {lindex $line 1}
} -result {0 0 0}

test layout_spiral-klayout-1 {the kit's KLayout deck finds no marker in any drawn spiral} -body {
    set found {}
    foreach name [dict keys $geometries] {
        set report [file join $folder $name.lyrdb]
        lassign [run klayout -b -r $deck -rd input=[file join $folder $name.gds] -rd report=$report \
            -rd top_cell=$name -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1] status output
        set handle [open $report]
        set text [read $handle]
        close $handle
        # the back-end rules ran, and no item was reported
        lappend found $status [regexp {<name>'?m5\.1'?</name>} $text] [regexp -all {<item>} $text]
    }
    set found
} -result {0 1 0 0 1 0 0 1 0}

test layout_spiral-check-1 {the check passes on each drawn spiral} -body {
    lmap {name numbers} $geometries {
        lassign [check [file join $folder $name.gds] --spiral $name {*}$numbers plain] status output
        list $status [regexp -line "^$name: drawn/expected n \[^\n\]*: ok$" $output]
    }
} -result {{0 1} {0 1} {0 1}}

test layout_spiral-check-2 {the check passes on all three placed in one parent, from an expectation file} -body {
    lassign [check [file join $folder parent_all.gds] --expect $expect] status output
    list $status [lindex [split [string trim $output] \n] end]
} -result {0 {spiral check: 3 of 3 spirals pass}}

test layout_spiral-check-3 {a turned placement and wires to p1 and p2 pass} -body {
    lmap parent {parent_turned parent_fed} {
        lindex [check [file join $folder $parent.gds] --spiral $middle_name {*}$middle plain] 0
    }
} -result {0 0}

# one grid step is 5 nm
foreach {index key name} {1 w width 2 s spacing 3 d {inner diameter}} {
    foreach {label step status} {one 0.005e-6 0 minus_one -0.005e-6 0 two 0.01e-6 1 minus_two -0.01e-6 1} {
        test layout_spiral-limit-$key-$label "an expected $key off by $label grid step(s) gives status $status" -body {
            set numbers [lreplace $middle $index $index [expr {[lindex $middle $index] + $step}]]
            lassign [check [file join $folder $middle_name.gds] --spiral $middle_name {*}$numbers plain] found output
            list $found [regexp "FAIL: $name \[\\d.\]+ um drawn" $output]
        } -result [list $status $status]
    }
}

test layout_spiral-planted-1 {a width drawn two grid steps wide fails} -body {
    check [file join $folder planted spiral_wide.gds] --spiral spiral_wide {*}$middle plain
} -match glob -result {1 {*spiral_wide: FAIL: width 6.010 um drawn, 6.000 um expected*}}

test layout_spiral-planted-2 {a spacing drawn two grid steps wide fails} -body {
    check [file join $folder planted spiral_spaced.gds] --spiral spiral_spaced {*}$middle plain
} -match glob -result {1 {*spiral_spaced: FAIL: spacing 1.610 um drawn, 1.600 um expected*}}

test layout_spiral-planted-3 {one turn fewer fails} -body {
    check [file join $folder planted spiral_fewer.gds] --spiral spiral_fewer {*}$middle plain
} -match glob -result {1 {*spiral_fewer: FAIL: 2 turns drawn, 3 expected*}}

test layout_spiral-planted-4 {a missing inner via, clean in DRC, fails as open} -body {
    check [file join $folder novia $middle_name.gds] --spiral $middle_name {*}$middle plain
} -match glob -result {1 {*FAIL: p1 does not reach p2 through met5, via4 and met4: the spiral is open*}}

test layout_spiral-planted-5 {a met5 bridge between two turns in a parent, clean in DRC, fails} -body {
    lassign [check [file join $folder parent_bridge.gds] --spiral $middle_name {*}$middle plain] status output
    list $status [regexp {met5 outside the spiral meets its turns} $output] [regexp {met5 path is [\d.]+ squares, the model's} $output]
} -result {1 1 1}

test layout_spiral-planted-6 {p1 joined to p2 by a parent's wire fails} -body {
    check [file join $folder parent_joined.gds] --spiral $middle_name {*}$middle plain
} -match glob -result {1 {*FAIL: p1 and p2 are joined outside the spiral on met5*}}

test layout_spiral-planted-7 {p1 joined to p2 through via4 arrays on one met4 plate fails} -body {
    check [file join $folder parent_plate.gds] --spiral $middle_name {*}$middle plain
} -match glob -result {1 {*FAIL: p1 and p2 are joined outside the spiral on met4, via4, met5*}}

test layout_spiral-keepout-1 {a met4 ring in the hole of a spiral in a parent fails, as other metal in the keep-out and as a loop} -body {
    lassign [check [file join $folder parent_ring.gds] --spiral $middle_name {*}$middle plain] status output
    list $status [regexp {FAIL: met4 lies 0.000 um from the box of its turns, inside the 10 um keep-out} $output] \
        [regexp {FAIL: met4 closes a loop around the spiral} $output]
} -result {1 1 1}

test layout_spiral-keepout-2 {a met1 wire across the turns of a spiral fails} -body {
    check [file join $folder parent_crossing.gds] --spiral $middle_name {*}$middle plain
} -match glob -result {1 {*FAIL: met1 lies 0.000 um from the box of its turns, inside the 10 um keep-out, near*}}

test layout_spiral-keepout-3 {a met1 wire one grid step outside the keep-out passes} -body {
    lassign [check [file join $folder parent_clear.gds] --spiral $middle_name {*}$middle plain] status output
    list $status [line_of $output "$middle_name: keep-out"]
} -result {0 {spiral_n3_w6_s1p6_d60: keep-out 10 um: clear, the nearest other shape (met1) 10.005 um from the box of its turns}}

test layout_spiral-keepout-4 {a met1 wire one grid step inside the keep-out fails} -body {
    check [file join $folder parent_close.gds] --spiral $middle_name {*}$middle plain
} -match glob -result {1 {*FAIL: met1 lies 9.995 um from the box of its turns, inside the 10 um keep-out, near*}}

test layout_spiral-keepout-5 {wires that land on p1 and p2 pass, and are not taken for the nearest other shape} -body {
    lassign [check [file join $folder parent_fed.gds] --spiral $middle_name {*}$middle plain] status output
    list $status [line_of $output "$middle_name: keep-out"]
} -result {0 {spiral_n3_w6_s1p6_d60: keep-out 10 um: clear, no other shape within 50 um of the box of its turns}}

test layout_spiral-coupling-1 {two parallel filaments side by side couple as the closed form gives} -body {
    set found [mutual {0 0 100 0} 0 {0 10 100 10} 0]
    set wanted [filaments 100e-6 10e-6]
    list [format %.4f [expr {$wanted * 1e12}]] [expr {abs($found / $wanted - 1) < 1e-9}]
} -result {41.8647 1}

test layout_spiral-coupling-2 {opposed currents couple negatively and filaments at right angles not at all} -body {
    list [expr {abs([mutual {0 0 100 0} 0 {100 10 0 10} 0] / [filaments 100e-6 10e-6] + 1) < 1e-9}] \
        [mutual {0 0 100 0} 0 {50 10 50 110} 0]
} -result {1 0.0}

test layout_spiral-coupling-3 {two offset bars of equal width couple as lnasize::spiral::neumann and mean_distance give} -body {
    set g [lnasize::spiral::mean_distance 20e-6 6e-6]
    set scale 1e-7
    set wanted [expr {$scale * ([lnasize::spiral::neumann [expr {100e-6 - 30e-6}] $g] - [lnasize::spiral::neumann [expr {100e-6 - 90e-6}] $g] \
        - [lnasize::spiral::neumann [expr {0 - 30e-6}] $g] + [lnasize::spiral::neumann [expr {0 - 90e-6}] $g])}]
    set found [mutual {0 0 100 0} 6 {30 20 90 20} 6]
    expr {abs($found / $wanted - 1) < 1e-6}
} -result 1

test layout_spiral-coupling-4 {two spirals 5 um apart fail on their coupling} -body {
    lassign [check [file join $folder parent_pair_near.gds] --spiral $middle_name {*}$middle plain] status output
    set line [line_of $output coupling]
    puts $line
    list $status $line
} -match glob -result {1 {coupling spiral_n3_w6_s1p6_d60 at (0.000, 0.000) um and spiral_n3_w6_s1p6_d60 at (112.000, 0.000) um: M * pH, L * nH, k -0.05301, over the bound of 0.01: FAIL}}

test layout_spiral-coupling-5 {two spirals 64 um apart still fail on their coupling} -body {
    lassign [check [file join $folder parent_pair_edge.gds] --spiral $middle_name {*}$middle plain] status output
    set line [line_of $output coupling]
    puts $line
    list $status [regexp {k -0.01016, over the bound of 0.01: FAIL$} $line] \
        [regexp {FAIL: coupled to spiral_n3_w6_s1p6_d60 at \(171.000, 0.000\) um with k -0.01016} $output]
} -result {1 1 1}

test layout_spiral-coupling-6 {two spirals 65 um apart pass, just under the bound} -body {
    lassign [check [file join $folder parent_pair_apart.gds] --spiral $middle_name {*}$middle plain] status output
    set line [line_of $output coupling]
    puts $line
    list $status $line [lindex [split [string trim $output] \n] end]
} -match glob -result {0 {coupling spiral_n3_w6_s1p6_d60 at (0.000, 0.000) um and spiral_n3_w6_s1p6_d60 at (172.000, 0.000) um: M * pH, L * nH, k -0.00995: ok} {spiral check: 1 of 1 spirals pass}}

test layout_spiral-terminal-1 {p1 and p2 labels swapped fail} -body {
    check [file join $folder swapped $middle_name.gds] --spiral $middle_name {*}$middle plain
} -match glob -result {1 {*FAIL: p1 and p2 are swapped: p1 labels the underpass end and p2 the outer end*}}

test layout_spiral-file-1 {a missing GDS fails} -body {
    check [file join $folder nothing.gds] --spiral $middle_name {*}$middle plain
} -match glob -result {1 {spiral check: FAIL: cannot read *nothing.gds*}}

test layout_spiral-file-2 {a GDS cut in half fails} -body {
    set source [open [file join $folder $middle_name.gds] rb]
    set bytes [read $source]
    close $source
    set cut [open [file join $folder cut.gds] wb]
    puts -nonewline $cut [string range $bytes 0 [expr {[string length $bytes] / 2}]]
    close $cut
    check [file join $folder cut.gds] --spiral $middle_name {*}$middle plain
} -match glob -result {1 {spiral check: FAIL: cannot read *cut.gds*}}

test layout_spiral-file-3 {a file of text named .gds fails} -body {
    set handle [open [file join $folder text.gds] w]
    puts $handle "not a stream file"
    close $handle
    check [file join $folder text.gds] --spiral $middle_name {*}$middle plain
} -match glob -result {1 {spiral check: FAIL: cannot read *text.gds*}}

test layout_spiral-file-4 {an expected cell missing from the GDS fails} -body {
    check [file join $folder $middle_name.gds] --spiral $middle_name {*}$middle plain --spiral spiral_other {*}$middle plain
} -match glob -result {1 {*spiral_other: FAIL: * has no cell spiral_other*}}

test layout_spiral-file-5 {a spiral cell with no expectation fails} -body {
    check [file join $folder parent_all.gds] --spiral $middle_name {*}$middle plain
} -match glob -result {1 {spiral check: FAIL: no expectation for the spiral cells spiral_n1_w1p6_s1p6_d4p8, spiral_n4_w10_s2_d120}}

test layout_spiral-file-6 {an expectation line short of a number fails} -body {
    check [file join $folder $middle_name.gds] --expect [file join $::home tests cases layout_spiral-garbled.expect]
} -match glob -result {1 {spiral check: FAIL: *line 1: an expectation is 'cell n w s d kind' in metres*}}

test layout_spiral-file-7 {an expectation in words fails} -body {
    check [file join $folder $middle_name.gds] --expect [file join $::home tests cases layout_spiral-words.expect]
} -match glob -result {1 {spiral check: FAIL: *'three 6e-6 1.6e-6 60e-6' are not four numbers}}

test layout_spiral-file-8 {a missing expectation file fails} -body {
    check [file join $folder $middle_name.gds] --expect [file join $folder nothing.expect]
} -match glob -result {1 {spiral check: FAIL: cannot read the expectations *}}

test layout_spiral-file-9 {an expectation that the model refuses fails} -body {
    check [file join $folder $middle_name.gds] --spiral $middle_name 3 6e-6 1.6e-6 9e-6 plain
} -match glob -result {1 {*FAIL: the expectation is no spiral: spiral turns close the inner hole*}}

test layout_spiral-file-10 {a cell of other shapes under a spiral's name fails} -body {
    check [file join $folder not_spiral.gds] --spiral not_spiral {*}$middle plain
} -match glob -result {1 {not_spiral: FAIL: its shapes are no spiral: no label p1 on layer 72*}}

# the cell of each geometry and kind other than plain
set kinds [concat {*}[lmap name [dict keys $geometries] {list ${name}_shield shield ${name}_stack stack}]]

test layout_spiral-kind-1 {each geometry is drawn shielded and stacked, named and marked with its kind} -body {
    lmap {name kind} $kinds {
        lassign [dict get $geometries [string range $name 0 end-[string length _$kind]]] n w s d
        set handle [open [file join $folder $name.mag]]
        set text [read $handle]
        close $handle
        expr {[file exists [file join $folder $name.gds]]
            && [lindex [regexp -inline -line {^string spiral .*$} $text] 0] eq "string spiral cell $name n $n w $w s $s d $d kind $kind"}
    }
} -result {1 1 1 1 1 1}

test layout_spiral-kind-2 {the generator refuses a kind that it does not know} -body {
    lines_of $drawing KIND
} -result {{spiral kind 'coil' is none of plain, shield, stack}}

test layout_spiral-kind-3 {Magic's full rules find no error in any shielded or stacked spiral} -body {
    lmap {name kind} $kinds {dict get $drc $name}
} -result {0 0 0 0 0 0}

test layout_spiral-kind-4 {the kit's KLayout deck finds no marker in any shielded or stacked spiral} -body {
    set found {}
    foreach {name kind} $kinds {
        set report [file join $folder $name.lyrdb]
        lassign [run klayout -b -r $deck -rd input=[file join $folder $name.gds] -rd report=$report \
            -rd top_cell=$name -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1] status output
        set handle [open $report]
        set text [read $handle]
        close $handle
        # the front-end and back-end rules ran, and no item was reported
        lappend found [list $status [regexp {<name>'?li\.1'?</name>} $text] [regexp {<name>'?via4\.1'?</name>} $text] \
            [regexp -all {<item>} $text]]
    }
    set found
} -result {{0 1 1 0} {0 1 1 0} {0 1 1 0} {0 1 1 0} {0 1 1 0} {0 1 1 0}}

test layout_spiral-kind-5 {the check reads each kind back and passes each spiral with its own kind} -body {
    lmap {name kind} $kinds {
        set numbers [dict get $geometries [string range $name 0 end-[string length _$kind]]]
        lassign [check [file join $folder $name.gds] --spiral $name {*}$numbers $kind] status output
        list $status [regexp -line "^$name: drawn/expected n \[^\n\]* um, kind $kind/$kind, R \[^\n\]*: ok$" $output]
    }
} -result {{0 1} {0 1} {0 1} {0 1} {0 1} {0 1}}

test layout_spiral-kind-6 {a spiral expected as another kind fails} -body {
    lmap {name wanted} [list $middle_name shield ${middle_name}_shield stack ${middle_name}_stack plain] {
        lassign [check [file join $folder $name.gds] --spiral $name {*}$middle $wanted] status output
        list $status [lindex [regexp -inline -line {FAIL: kind .*$} $output] 0]
    }
} -result {{1 {FAIL: kind plain drawn, shield expected}} {1 {FAIL: kind shield drawn, stack expected}} {1 {FAIL: kind stack drawn, plain expected}}}

test layout_spiral-kind-7 {an expectation of a kind that the model does not know fails} -body {
    check [file join $folder $middle_name.gds] --spiral $middle_name {*}$middle coil
} -match glob -result {1 {*FAIL: the expectation is no spiral: spiral kind 'coil' is none of plain, shield, stack*}}

test layout_spiral-planted-8 {each planted fault is clean in Magic's full rules} -body {
    lmap fault $faults {dict get $drc $fault}
} -result {0 0 0 0 0 0 0}

test layout_spiral-planted-9 {a shield's frame with its gap closed on li1 fails as a loop} -body {
    fault frame_closed shield
} -match glob -result {1 {*spiral_frame_closed: FAIL: li of the spiral cell closes a loop around its centre*}}

test layout_spiral-planted-10 {li1 and met1 of a frame, each open in another place, fail as a loop together} -body {
    lassign [fault frame_crossed shield] status output
    list $status [regexp {FAIL: (li|met1) of the spiral cell closes a loop} $output] \
        [regexp {FAIL: li and met1 of the spiral cell close a loop around its centre together} $output]
} -result {1 0 1}

test layout_spiral-planted-11 {a closed met1 ring from the bulk tap round a plain spiral fails as a loop} -body {
    fault met1_ring plain
} -match glob -result {1 {*spiral_met1_ring: FAIL: met1 of the spiral cell closes a loop around its centre*}}

test layout_spiral-planted-12 {a shield without its p+ tap fails} -body {
    fault untapped shield
} -match glob -result {1 {*spiral_untapped: FAIL: the shield reaches no p+ tap through licon*}}

test layout_spiral-planted-13 {a shield cut off from its tie corner fails} -body {
    fault shield_cut shield
} -match glob -result {1 {*spiral_shield_cut: FAIL: the shield does not reach the bulk pin: * pieces of li1 under the turns are not joined to it*}}

test layout_spiral-planted-14 {a stacked turn without via4 along one side fails, though its corners join met4 to met5} -body {
    lassign [fault stack_novia stack] status output
    list $status [regexp -all {FAIL: met4 under the side} $output] \
        [regexp {FAIL: met4 under the side from \(40\.600, 40\.600\) to \(40\.600, -40\.600\) um has no via4 over [\d.]+ um of it} $output]
} -result {1 1 1}

test layout_spiral-planted-15 {a shield that reaches 2 um further than the model's fails on its extent} -body {
    lassign [fault shield_margin shield] status output
    list $status [regexp -all -line {FAIL: the shield's strips reach 56\.200 um from the centre on its (left|bottom|right|top), where its drawn numbers put their edge at 54\.200 um$} $output]
} -result {1 4}

cleanupTests
