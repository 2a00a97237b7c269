namespace eval lnasize::stage1 {
    namespace import ::lnasize::complex::*
    variable pi [expr {acos(-1)}]
    # the stage's share of the budget (architecture budget table)
    variable share 0.519
    variable finger 5e-6
    variable fingers {16 24 32 48 64 80 96}
    variable extra {50e-15 100e-15 150e-15 200e-15 250e-15 300e-15 350e-15 400e-15 500e-15 600e-15}
    variable input_block 5e-12
    variable decoupling 10.4e-12
    variable bias_resistance 10e3
    variable reference 100e-6
    # share of the budget kept for the replica's mismatch (design review 12)
    variable reserve 0.92
    # budget range in mW for each kit and band, from the study in doc/lnasize.rst
    variable workable {{sky130 2.4} {4 60}}
    # the reference currents of the locked rows, and nominal
    variable scales {0.9 1.0 1.1}
    # the supply wire's resonance is damped by a MIM in series with a poly
    # resistor, and Ld1 is fed through its own RC (design review 9 and 15)
    variable damping 80e-12
    variable damping_resistance 3.0
    variable tank_bypass 10e-12
    # A poly resistor from out to vss gives the output a resistive path at
    # low frequency, where the DC block leaves it reflective and mu would
    # tend to 1 / |S22|.
    variable output_shunt 1000.0
    # The later stages' noise factor that the scan starts from, near what
    # the amplifier's sizing gives at slow_hot with the reference at 0.9.
    # The amplifier's own figure replaces it where the scan would choose
    # another point with it (lnasize::amplifier::together).
    variable later 3.5
    # NF in dB by which a shielded or stacked spiral must beat the plain one
    variable preference 0.05
}

# Admittance matrices (gate, drain, source; bulk grounded) of devices of
# the given finger counts at their gate voltages, from one ngspice run. A
# device given as {fingers width vgs vds vbs} takes its own drain voltage,
# and its bulk is held at vbs, at AC ground.
proc lnasize::stage1::admittances {kit corner folder devices vds f} {
    set deck "* device admittances\n[lnasize::spice::header $kit $corner]\n"
    set n 0
    foreach device $devices {
        set bulk 0
        if {[llength $device] == 5} {
            lassign $device fingers width vgs drain vbs
            append deck "vg$n g$n 0 dc $vgs ac 0\nvd$n d$n 0 dc $drain ac 0\nvs$n s$n 0 dc 0 ac 0\nvb$n b$n 0 dc $vbs\n"
            set bulk b$n
        } else {
            lassign $device fingers width vgs
            append deck "vg$n g$n 0 dc $vgs ac 0\nvd$n d$n 0 dc $vds ac 0\nvs$n s$n 0 dc 0 ac 0\n"
        }
        append deck [lnasize::spice::for_ngspice $kit [lnasize::device::instance $kit xm$n d$n g$n s$n $bulk $fingers $width]] \n
        incr n
    }
    append deck ".control\nop\n"
    for {set i 0} {$i < $n} {incr i} {
        append deck "let id$i = -i(vd$i)\nprint id$i\n"
    }
    foreach terminal {g d s} {
        for {set i 0} {$i < $n} {incr i} {
            append deck "alter v$terminal$i acmag=1\n"
        }
        append deck "ac lin 1 $f $f\n"
        for {set i 0} {$i < $n} {incr i} {
            foreach into {g d s} {
                append deck "let y${into}${terminal}r$i = real(-i(v$into$i))\nlet y${into}${terminal}i$i = imag(-i(v$into$i))\n"
                append deck "print y${into}${terminal}r$i y${into}${terminal}i$i\n"
            }
            append deck "alter v$terminal$i acmag=0\n"
        }
    }
    append deck ".endc\n.end\n"
    set values [lnasize::spice::run $folder $deck]
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        set rows {}
        foreach into {g d s} {
            set row {}
            foreach terminal {g d s} {
                lappend row [list [lnasize::spice::value $values y${into}${terminal}r$i $folder] \
                                  [lnasize::spice::value $values y${into}${terminal}i$i $folder]]
            }
            lappend rows $row
        }
        lappend result [dict create id [lnasize::spice::value $values id$i $folder] y $rows]
    }
    return $result
}

# The stage as a small-signal circuit at one corner. Spirals are dicts of
# their lumped model as lnasize::spiral::model gives it (L, Rac, Cs, Cox at
# each terminal, Csub and Rsub from the substrate node to bulk), with kelvin
# for their noise temperature.
proc lnasize::stage1::spiral {name p1 p2 model} {
    set kelvin [dict get $model kelvin]
    set inner ${name}_series
    set elements [list [list R ${name}_r $p1 $inner [dict get $model Rac] $kelvin] \
                       [list L ${name}_l $inner $p2 [dict get $model L]]]
    if {[dict get $model Cs] > 0} {
        lappend elements [list C ${name}_cs $p1 $p2 [dict get $model Cs]]
    }
    if {[dict get $model Cox] > 0} {
        set node ${name}_substrate
        lappend elements [list C ${name}_cox1 $p1 $node [dict get $model Cox]] \
                         [list C ${name}_cox2 $p2 $node [dict get $model Cox]] \
                         [list C ${name}_csub $node 0 [dict get $model Csub]] \
                         [list R ${name}_rsub $node 0 [dict get $model Rsub] $kelvin]
    }
    return $elements
}

proc lnasize::stage1::circuit {design corner_data} {
    dict with design {}
    dict with corner_data {}
    set circuit [list \
        [list C input_block in a $input_block] \
        [list R bias a 0 $bias_resistance $kelvin] \
        {*}[spiral lg1 a gx $lg1] \
        [list C cex1 gx s $cex1] \
        [list N m1_noise gx g s [lnasize::noise::correlation $noise]] \
        [list D m1 {g d s} $y] \
        {*}[spiral ls1 s 0 $ls1] \
        [list C tank_bypass tank 0 $tank_bypass] \
        [list R feed tank 0 $feed_resistance $kelvin] \
        {*}[spiral ld1 tank d $ld1] \
        [list C output_block d out $output_block] \
        [list R output_shunt out 0 $output_shunt $kelvin] \
        [list R load out 0 50.0 0]]
    return $circuit
}

# Series-only spiral for the scan: inductance l with the loss of a spiral
# of quality q, no shunt parasitics.
proc lnasize::stage1::ideal {l q f kelvin} {
    variable pi
    dict create L $l Rac [expr {2 * $pi * $f * $l / $q}] Cs 0 Cox 0 Csub 0 Rsub 0 kelvin $kelvin
}

proc lnasize::stage1::input {design corner_data f} {
    dict get [lnasize::noise::analyse [circuit $design $corner_data] $f in out] zin
}

# Lg1 and Ls1 for Zin = 50 ohm at f, by Newton steps on both inductances.
# maker is a command prefix that takes a spiral's name and inductance and
# returns its model.
proc lnasize::stage1::match {design corner_data f maker} {
    variable pi
    set w [expr {2 * $pi * $f}]
    set lg [dict get $design lg1_target]
    set ls [dict get $design ls1_target]
    for {set step 0} {$step < 40} {incr step} {
        set trial [list $lg $ls]
        set z {}
        foreach {dg ds} [list 0 0 [expr {$lg * 1e-3}] 0 0 [expr {$ls * 1e-3}]] {
            dict set design lg1 [{*}$maker lg1 [expr {$lg + $dg}]]
            dict set design ls1 [{*}$maker ls1 [expr {$ls + $ds}]]
            lappend z [input $design $corner_data $f]
        }
        lassign $z z0 zg zs
        set error [sub $z0 {50.0 0.0}]
        if {[magnitude $error] < 0.05} {
            dict set design lg1_target $lg
            dict set design ls1_target $ls
            dict set design lg1 [{*}$maker lg1 $lg]
            dict set design ls1 [{*}$maker ls1 $ls]
            return $design
        }
        set dzg [scale [sub $zg $z0] [expr {1.0 / ($lg * 1e-3)}]]
        set dzs [scale [sub $zs $z0] [expr {1.0 / ($ls * 1e-3)}]]
        # solve dzg a + dzs b = -error for real a, b
        lassign $dzg ar ai
        lassign $dzs br bi
        lassign $error er ei
        set det [expr {$ar * $bi - $ai * $br}]
        if {$det == 0} {
            error "the input match has no Newton step"
        }
        set a [expr {(-$er * $bi + $ei * $br) / $det}]
        set b [expr {(-$ar * $ei + $ai * $er) / $det}]
        set lg [expr {min(max($lg + $a, $lg / 2.0), $lg * 2.0)}]
        set ls [expr {min(max($ls + $b, $ls / 2.0), $ls * 2.0)}]
        if {$lg < 0.1e-9 || $ls < 0.02e-9 || $lg > 40e-9 || $ls > 10e-9} {
            error "the input match runs away: Lg1 [format %.3g $lg] H, Ls1 [format %.3g $ls] H"
        }
    }
    error "the input match did not converge in 40 steps"
}

proc lnasize::stage1::without {circuit prefixes} {
    lmap element $circuit {
        set name [lindex $element 1]
        set keep 1
        foreach prefix $prefixes {
            if {[string match $prefix* $name]} {
                set keep 0
            }
        }
        if {!$keep} continue
        set element
    }
}

# Ld1 and the output block for a conjugate match of the drain into 50 ohm
# at f: the block and the load give the drain the conductance that the
# device and the tank's loss present, and Ld1 resonates what is left,
# its own capacitance included.
proc lnasize::stage1::output {design corner_data f maker} {
    variable pi
    set w [expr {2 * $pi * $f}]
    set load [expr {50.0 * [dict get $design output_shunt] / (50.0 + [dict get $design output_shunt])}]
    set ld [dict get $design ld1_target]
    for {set step 0} {$step < 12} {incr step} {
        dict set design ld1 [{*}$maker ld1 $ld]
        dict set design feed_resistance [feed_resistance $ld]
        set whole [circuit $design $corner_data]
        lassign [inverse [lnasize::noise::impedance [without $whole {ld1_ output_block output_shunt load}] $f d]] gd bd
        set tank [lmap element $whole {
            set name [lindex $element 1]
            expr {[string match ld1_* $name] || $name in {tank_bypass feed} ? $element : [continue]}
        }]
        lassign [inverse [lnasize::noise::impedance $tank $f d]] gtank btank
        lassign [conjugate $gd $bd $gtank $btank $load $w $ld M1 Ld1] c next
        dict set design output_block $c
        set done [expr {abs($next - $ld) < 1e-3 * $ld}]
        set ld $next
        if {$done} break
    }
    dict set design ld1_target $ld
    dict set design ld1 [{*}$maker ld1 $ld]
    dict set design feed_resistance [feed_resistance $ld]
    return $design
}

# One step of a drain's conjugate match into load: the output block that
# gives the drain the conductance that the device and the tank's loss
# present (gd + gtank), and the tank inductance that resonates what is
# left. Returns the block's capacitance and the next inductance.
proc lnasize::stage1::conjugate {gd bd gtank btank load w ld device spiral} {
    set target [expr {min($gd + $gtank, 0.0195)}]
    set c [expr {sqrt($target / ($load - $load * $load * $target)) / $w}]
    set bload [expr {$w * $c / (1.0 + $w * $w * $c * $c * $load * $load)}]
    set inverse [expr {$bd + $bload + $btank + 1.0 / ($w * $ld)}]
    if {$inverse <= 0} {
        error "the drain of $device is inductive at the band centre, so $spiral cannot tune it"
    }
    list $c [expr {1.0 / ($w * $inverse)}]
}

# The feed resistor damps the series resonance of Ld1 with the tank's
# bypass MIM, below the band, at its characteristic impedance. At 10 ohm
# that resonance left mu at 0.38 near 1.3 GHz at fast_cold with a
# shielded Lg1 (doc/design_review.rst, C9).
proc lnasize::stage1::feed_resistance {ld} {
    variable tank_bypass
    expr {sqrt($ld / $tank_bypass)}
}

# The input matched, the output tuned, and the input matched again with
# the spirals that maker gives.
proc lnasize::stage1::tune {design data f maker} {
    set design [match $design $data $f $maker]
    set design [output $design $data $f $maker]
    match $design $data $f $maker
}

proc lnasize::stage1::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path: run lnasize size first"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# One bench of a built design at one corner, as signoff runs it: models
# and supply of the corner, the spiral model, the cell, then the deck.
# The corner's models and supply, the spiral model and the written cell:
# what signoff puts before a deck.
proc lnasize::stage1::cell {kit design_folder corner} {
    set model [file join $lnasize::library spice inductor2_[dict get $kit name].spice]
    set text [lnasize::spice::for_ngspice $kit [read_file [file join $design_folder lna_sky130_stage1.spice]]]
    return "[lnasize::spice::header $kit $corner].include $model\n$text\n"
}

# One bench of a built design at one corner, as signoff runs it. The loop
# bench is a command of its own, which breaks the loop in a copy of the cell.
proc lnasize::stage1::bench {kit design_folder bench corner folder {parameters {}}} {
    if {$bench eq "stage1_loop"} {
        set scale [expr {[dict exists $parameters ibias_scale] ? [dict get $parameters ibias_scale] : 1}]
        set model [file join $lnasize::library spice inductor2_[dict get $kit name].spice]
        set cells [lnasize::spice::for_ngspice $kit [read_file [file join $design_folder lna_sky130_stage1.spice]]]
        return [margin "[lnasize::spice::header $kit $corner].include $model" $cells $folder $scale]
    }
    set prefix [cell $kit $design_folder $corner]
    set deck [read_file [file join $design_folder $bench.sp]]
    set body [regsub {(?n)^\.end\s*$} $deck ""]
    set text "* $bench at [dict get $corner name]\n$prefix$body\n"
    foreach {name value} $parameters {
        append text ".param $name=$value\n"
    }
    lnasize::spice::run $folder "$text.end\n"
}

proc lnasize::stage1::kelvin {corner} {
    expr {[dict get $corner temp] + 273.15}
}

# Quality of the spirals that design picks, the best of the three kinds
# at a few inductances, for the scan's series-only spirals.
proc lnasize::stage1::quality {kit corner f} {
    set table {}
    foreach l {0.3e-9 0.6e-9 1e-9 2e-9 3e-9 5e-9 7e-9 10e-9 14e-9 20e-9} {
        set best {}
        foreach kind $lnasize::spiral::kinds {
            if {[catch {lnasize::spiral::design $kit $corner $l $f $kind} model]} continue
            if {$best eq "" || [dict get $model Q] > $best} {
                set best [dict get $model Q]
            }
        }
        if {$best eq ""} continue
        lappend table $l $best
    }
    if {[llength $table] < 4} {
        error "too few spirals could be designed at [dict get $corner name] for the scan"
    }
    return $table
}

proc lnasize::stage1::interpolate {table x} {
    set points [lsort -real -index 0 [lmap {a b} $table {list $a $b}]]
    lassign [lindex $points 0] x0 y0
    if {$x <= $x0} {
        return $y0
    }
    foreach point [lrange $points 1 end] {
        lassign $point x1 y1
        if {$x <= $x1} {
            return [expr {$y0 + ($y1 - $y0) * log($x / $x0) / log($x1 / $x0)}]
        }
        lassign $point x0 y0
    }
    return $y0
}

proc lnasize::stage1::scanned {quality f kelvin name l} {
    ideal $l [interpolate $quality $l] $f $kelvin
}

# A real spiral: the geometry last designed for it, modelled at the corner,
# with its inductance moved to l so that the match can step continuously.
proc lnasize::stage1::real {kit corner f geometries name l} {
    set geometry [dict get $geometries $name]
    set model [lnasize::spiral::model $kit $corner {*}[lmap key {n w s d} {dict get $geometry $key}] $f [dict get $geometry kind]]
    dict set model L $l
    dict set model kelvin [kelvin $corner]
    return $model
}

# The same spiral with its own inductance.
proc lnasize::stage1::drawn {kit corner f geometry} {
    set model [lnasize::spiral::model $kit $corner {*}[lmap key {n w s d} {dict get $geometry $key}] $f [dict get $geometry kind]]
    dict set model kelvin [kelvin $corner]
    return $model
}

proc lnasize::stage1::grid {value} {
    expr {round($value / 1e-8) * 1e-8}
}

# The square MIM of capacitance c: side from the kit's area density and
# the width that the model adds to each side.
proc lnasize::stage1::mim {kit c {count 1}} {
    set density [lnasize::kit::get $kit mim.density]
    set grow [lnasize::kit::get $kit mim.grow]
    set side [grid [expr {sqrt($c / $count / $density) - $grow}]]
    set side [expr {max($side, [lnasize::kit::get $kit mim.width.min])}]
    set result [dict create w $side l $side]
    if {$count > 1} {
        dict set result count $count
    }
    return $result
}

proc lnasize::stage1::mim_value {kit size} {
    set grow [lnasize::kit::get $kit mim.grow]
    set count [expr {[dict exists $size count] ? [dict get $size count] : 1}]
    expr {$count * [lnasize::kit::get $kit mim.density] * ([dict get $size w] + $grow) * ([dict get $size l] + $grow)}
}

proc lnasize::stage1::evaluate {design corner_data f} {
    set result [lnasize::noise::analyse [circuit $design $corner_data] $f in out]
    dict set result s11_db [expr {20 * log10([magnitude [lnasize::noise::reflection [dict get $result zin]]])}]
    dict set result s21_db [expr {20 * log10(2 * [magnitude [dict get $result gain]])}]
    dict set result nf_db [lnasize::noise::decibels [dict get $result factor]]
    return $result
}

proc lnasize::stage1::band_points {band} {
    dict with band {}
    lmap k {0 1 2 3 4 5 6 7 8 9 10} {expr {$low + ($high - $low) * $k / 10.0}}
}

# The budget range in mW over which the sizer works for each kit and band,
# from the study in doc/lnasize.rst, and what fails past each end.
proc lnasize::stage1::workable {kit band budget} {
    variable workable
    set key [list [dict get $kit name] [dict get $band name]]
    if {![dict exists $workable $key]} {
        error "the sizer has no workable budget range for kit [lindex $key 0] at [lindex $key 1] GHz"
    }
    lassign [dict get $workable $key] low high
    set range "the workable range for kit [lindex $key 0] at [lindex $key 1] GHz is $low to $high mW"
    if {$budget < $low} {
        error "a budget of [format %g $budget] mW is too small: $range, and under it the stage's gain falls below 0 dB at some corner before its input match is lost"
    }
    if {$budget > $high} {
        error "a budget of [format %g $budget] mW is too large: $range, and the sizer's study of the range stops there"
    }
}

# The stage sized, written into folder and predicted. The stage current is
# first estimated as equal at every corner, then taken from the written
# netlist in ngspice until the stage's worst-case power lands on its share
# of the budget less the mismatch reserve.
proc lnasize::stage1::size {kit band budget folder runs {later {}}} {
    variable share
    variable reserve
    set corners [dict get $kit corners]
    set limit [expr {$share * $budget}]
    set target [expr {$reserve * $limit}]

    # first estimate
    set ratios [dict create]
    set draw 0.0
    foreach corner $corners {
        dict set ratios [dict get $corner name] 1.0
        set draw [expr {max($draw, [dict get $corner vdd] * 1.1)}]
    }
    set current [expr {$target / $draw}]
    set excess 1.0

    # The chosen point and the replica can change from pass to pass, so
    # the current is kept between the passes that drew too little and too
    # much, and a pass that misses the target by over 2 % is kept if it is
    # the closest within the share.
    set passes 5
    set low 0.0
    set high {}
    set kept {}
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set pass_runs [file join $runs pass-$pass]
        set design [point $kit $band $current $ratios $excess $pass_runs $pass $later]
        set design [netlist $kit $band $design $folder]
        set design [measure $kit $design $folder [file join $pass_runs draws] $pass]
        dict set design passes $pass
        set worst [dict get $design worst]
        if {$worst <= $limit && (![llength $kept] || abs($worst / $target - 1) < abs([dict get $kept worst] / $target - 1))} {
            set kept $design
        }
        if {abs($worst / $target - 1) < 0.02} break
        if {$worst < $target} {
            set low [expr {max($low, $current)}]
        } else {
            set high [expr {[llength $high] ? min($high, $current) : $current}]
        }
        # the reference current's own power does not follow the stage's
        set reference [dict get $design draws [dict get $design drawing] reference]
        set next [expr {$current * ($target - $reference) / ($worst - $reference)}]
        if {$low > 0 && [llength $high] && ($next <= $low || $next >= $high)} {
            set next [expr {sqrt($low * $high)}]
        }
        set current $next
        set ratios [dict get $design ratios]
        set excess [dict get $design excess]
    }
    if {![llength $kept]} {
        error "no sizing pass kept the stage within its share of [format %.3f [expr {$limit * 1e3}]] mW: the last drew [format %.3f [expr {$worst * 1e3}]] mW at [dict get $design drawing]"
    }
    if {[dict get $kept passes] != [dict get $design passes]} {
        set pass [dict get $kept passes]
        set design [netlist $kit $band $kept $folder]
        set design [measure $kit $design $folder [file join $runs rewrite draws] $pass]
        if {[dict get $design worst] > $limit} {
            error "pass $pass's design, written again, draws [format %.3f [expr {[dict get $design worst] * 1e3}]] mW, over the stage's share of [format %.3f [expr {$limit * 1e3}]] mW"
        }
    }
    dict set design target $target
    dict set design limit $limit
    dict set design budget $budget
    lassign [least_mu $kit $folder [file join $runs stability] "the written stage"] mu where scale
    if {$mu < 1.0} {
        error [format "the sized stage is not stable: mu %.3f at %s with the reference at %s" $mu $where $scale]
    }
    dict set design mu [list $mu $where $scale]
    predict $kit $band $design $folder $runs
}

# The written netlist's draws at every corner into the design: the worst
# power, the corner that draws it, and M1's current at each corner over tt's.
proc lnasize::stage1::measure {kit design folder runs pass} {
    set corners [dict get $kit corners]
    lnasize::spice::step "pass $pass: power at 1.1 times the reference and M1's current at each corner" [expr {2 * [llength $corners]}]
    set draws [draws $kit $folder $runs]
    set worst 0.0
    dict for {name values} $draws {
        if {[dict get $values power] > $worst} {
            set worst [dict get $values power]
            set drawing $name
        }
    }
    dict set design draws $draws
    dict set design worst $worst
    dict set design drawing $drawing
    dict set design ratios [dict map {name values} $draws {expr {[dict get $values id] / [dict get $draws tt id]}}]
    # M1's current at tt over the replica's ratio times the reference
    dict set design excess [expr {[dict get $draws tt id] * [dict get $design replica] / ([dict get $design fingers] * $lnasize::stage1::reference)}]
}

# M1 candidates of the given finger counts at each corner: the gate voltage
# for the corner's current, the admittance matrix at the band centre, and
# the noise parameters at slow_hot.
proc lnasize::stage1::candidates {kit band current ratios folder counts} {
    set corners [dict get $kit corners]
    set hot [lnasize::kit::corner $kit slow_hot]
    set jobs [file join $folder jobs [join $counts -]]
    set data [dict create]
    foreach corner $corners values [lnasize::parallel::map [file join $jobs corners] \
            [list lnasize::stage1::at_corner $kit $band $current $ratios $folder $counts] $corners] {
        dict set data [dict get $corner name] $values
    }
    set noises [lnasize::parallel::map [file join $jobs noise] \
        [list lnasize::stage1::noise_at $kit $band $folder [dict map {count values} [dict get $data slow_hot] {dict get $values vgs}]] $counts]
    foreach count $counts noise $noises {
        foreach corner $corners {
            dict set data [dict get $corner name] $count noise $noise
        }
    }
    return $data
}

# The candidates' gate voltages and admittances at one corner.
proc lnasize::stage1::at_corner {kit band current ratios folder counts corner} {
    variable finger
    set f [dict get $band centre]
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set id [expr {$current * [dict get $ratios $name]}]
    set devices {}
    foreach count $counts {
        set vgs [lnasize::device::bias $kit $corner [file join $folder bias $name-$count] $count $finger $id $vdd]
        lappend devices [list $count $finger $vgs]
    }
    set measured [admittances $kit $corner [file join $folder admittance $name-[join $counts -]] $devices $vdd $f]
    set result [dict create]
    foreach count $counts device $devices entry $measured {
        dict set result $count [dict create y [dict get $entry y] vgs [lindex $device 2] id [dict get $entry id] kelvin [kelvin $corner]]
    }
    return $result
}

# One candidate's noise parameters at slow_hot, at the gate voltage of
# gates, a dict of count and gate voltage.
proc lnasize::stage1::noise_at {kit band folder gates count} {
    variable finger
    set hot [lnasize::kit::corner $kit slow_hot]
    lnasize::device::noise $kit $hot [file join $folder noise slow_hot-$count] $count $finger [dict get $gates $count] [dict get $hot vdd] [dict get $band centre]
}

# The sizing at a stage current of M1 at tt (A), with the current at each
# corner given as ratios to tt: candidates, the scan and the real spirals.
proc lnasize::stage1::point {kit band current ratios excess folder pass {later {}}} {
    variable finger
    variable fingers
    variable extra
    variable reference
    variable input_block
    variable bias_resistance
    variable tank_bypass
    variable output_shunt
    variable pi
    if {$later eq ""} {
        set later $lnasize::stage1::later
    }
    set f [dict get $band centre]
    set omega [expr {2 * $pi * $f}]
    set corners [dict get $kit corners]
    set tt [lnasize::kit::corner $kit tt]
    set hot [lnasize::kit::corner $kit slow_hot]
    set names [lmap corner $corners {dict get $corner name}]
    lnasize::spice::step "pass $pass: M1 candidates at [format %.3f [expr {$current * 1e3}]] mA, their bias and admittances at each corner and their noise at slow_hot" \
        [expr {[llength $corners] * ([llength $fingers] + 1) + 3 * [llength $fingers]}]
    set data [candidates $kit $band $current $ratios $folder $fingers]

    # scan with series-only spirals of the quality that design reaches
    set quality [dict create]
    foreach corner $corners {
        dict set quality [dict get $corner name] [quality $kit $corner $f]
    }
    set best {}
    set scan {}
    foreach count $fingers {
        set y [dict get $data tt $count y]
        set gm [magnitude [lindex $y 1 0]]
        set cgs [expr {[lindex $y 0 0 1] / $omega}]
        foreach cex $extra {
            set ct [expr {$cgs + $cex}]
            set design [dict create input_block $input_block bias_resistance $bias_resistance cex1 $cex output_block 1e-12 output_shunt $output_shunt \
                tank_bypass $tank_bypass feed_resistance [feed_resistance 5e-9] \
                lg1_target [expr {1.0 / ($omega * $omega * $ct)}] ls1_target [expr {50.0 * $ct / $gm}] ld1_target 5e-9]
            set maker [list lnasize::stage1::scanned [dict get $quality tt] $f [kelvin $tt]]
            dict set design lg1 [{*}$maker lg1 [dict get $design lg1_target]]
            dict set design ls1 [{*}$maker ls1 [dict get $design ls1_target]]
            dict set design ld1 [{*}$maker ld1 [dict get $design ld1_target]]
            if {[catch {
                set design [tune $design [dict get $data tt $count] $f $maker]
            } message]} {
                lappend scan [list $count $cex "no match: $message"]
                continue
            }
            # a spiral larger than any that the designer made for the table
            set largest [tcl::mathfunc::max {*}[dict keys [dict get $quality tt]]]
            set over [lmap part {lg1 ls1 ld1} {
                expr {[dict get $design ${part}_target] > $largest ? [format "%s %.2f nH" [string toupper $part 0 0] [expr {[dict get $design ${part}_target] * 1e9}]] : [continue]}
            }]
            if {[llength $over]} {
                lappend scan [list $count $cex "no spiral: [join $over {, }] over the largest that the designer made for the scan, [format %.3g [expr {$largest * 1e9}]] nH"]
                continue
            }
            set figures [dict create]
            foreach name $names {
                set maker [list lnasize::stage1::scanned [dict get $quality $name] $f [kelvin [lnasize::kit::corner $kit $name]]]
                set trial $design
                foreach part {lg1 ls1 ld1} {
                    dict set trial $part [{*}$maker $part [dict get $design ${part}_target]]
                }
                dict set figures $name [evaluate $trial [dict get $data $name $count] $f]
            }
            set trial $design
            foreach part {lg1 ls1 ld1} {
                dict set trial $part [lnasize::stage1::scanned [dict get $quality slow_hot] $f [kelvin $hot] $part [dict get $design ${part}_target]]
            }
            set own [available $trial [dict get $data slow_hot $count] $f]
            set nf [lnasize::noise::decibels [lnasize::noise::friis [list [dict get $own factor] $later] [list [dict get $own gain]]]]
            set s11 [tcl::mathfunc::max {*}[lmap name $names {dict get $figures $name s11_db}]]
            # a match made by the spirals' loss alone leaves the stage no gain
            set least [tcl::mathfunc::min {*}[lmap name $names {dict get $figures $name s21_db}]]
            lappend scan [list $count $cex [format "NF %.2f dB at slow_hot (stage %.2f dB, available gain %.1f dB), S11 %.1f dB worst, Lg1 %.2f nH, Ls1 %.3f nH" \
                $nf [lnasize::noise::decibels [dict get $own factor]] [expr {10 * log10([dict get $own gain])}] $s11 [expr {[dict get $design lg1_target] * 1e9}] [expr {[dict get $design ls1_target] * 1e9}]] \
                [dict create factor [dict get $own factor] gain [dict get $own gain] usable [expr {$s11 <= -12.0 && $least >= 0.0}]]]
            if {$s11 > -12.0 || $least < 0.0} continue
            if {![llength $best] || $nf < [lindex $best 0]} {
                set best [list $nf $count $cex $design]
            }
        }
    }
    if {![llength $best]} {
        error "no point of the scan matches the input to -12 dB with gain at every corner:\n[join [lmap row $scan {join $row " "}] \n]"
    }
    lassign $best - count cex design
    set chosen [list $count $cex]

    # The replica copies the reference into M1 by finger count, so M1 moves
    # to the nearest count that a whole replica gives at this current.
    set ratio [expr {$current / ($reference * $excess)}]
    set replica [expr {max(1, round($count / $ratio))}]
    set snapped [expr {max(1, int(round($replica * $ratio)))}]
    if {$snapped != $count} {
        lnasize::spice::step "pass $pass: M1 moved to $snapped fingers for a replica of $replica, its bias and admittances at each corner and its noise at slow_hot" \
            [expr {2 * [llength $corners] + 3}]
        set moved [candidates $kit $band $current $ratios $folder [list $snapped]]
        foreach name $names {
            dict set data $name $snapped [dict get $moved $name $snapped]
        }
        set count $snapped
    }

    # M1 at slow_hot with the reference at 0.9, for the choice of kind
    lnasize::spice::step "pass $pass: M1 at slow_hot with the reference at 0.9, its bias and admittances at each corner and its noise at slow_hot" \
        [expr {2 * [llength $corners] + 3}]
    set low [dict get [candidates $kit $band [expr {0.9 * $current}] $ratios [file join $folder reference-0.9] [list $count]] slow_hot $count]
    set corners_data [dict map {name values} $data {dict get $values $count}]
    dict set design fingers $count
    dict set design replica $replica

    # The real spirals of each kind, sized again until Lg1, Ls1 and Ld1
    # move by under 1 % and their kinds stay. A chosen set whose stage falls
    # under mu 1 in ngspice gives up the kind of one spiral, and the rounds
    # start again without it.
    set excluded [dict create]
    set start $design
    for {set attempt 1} {1} {incr attempt} {
        set design $start
        set geometries [dict create]
        set kinds [dict create lg1 plain ls1 plain ld1 plain]
        for {set round 0} {$round < 8} {incr round} {
            set moved 0.0
            set options [dict create]
            foreach part {lg1 ls1 ld1} {
                set target [dict get $design ${part}_target]
                if {[dict exists $geometries $part]} {
                    set moved [expr {max($moved, abs([dict get $geometries $part L] / $target - 1))}]
                } else {
                    set moved 1.0
                }
                # a kind that makes no spiral of the target stays out
                set made 0
                foreach kind $lnasize::spiral::kinds {
                    if {[catch {lnasize::spiral::design $kit $tt $target $f $kind} option]} {
                        dict set options $part $kind [dict create problem $option]
                    } else {
                        dict set options $part $kind $option
                        incr made
                    }
                }
                if {!$made} {
                    error $option
                }
            }
            lassign [choose $kit $f $design $corners_data $low $options $kinds $excluded [file join $folder jobs attempt-$attempt round-$round]] chosen_kinds figures
            set changed [expr {$chosen_kinds ne $kinds}]
            set kinds $chosen_kinds
            foreach part {lg1 ls1 ld1} {
                dict set geometries $part [dict get $options $part [dict get $kinds $part]]
            }
            if {$moved < 0.01 && !$changed} break
            set maker [list lnasize::stage1::real $kit $tt $f $geometries]
            set design [tune $design [dict get $data tt $count] $f $maker]
        }
        if {$moved >= 0.01 || $changed} {
            error "the spirals did not settle within 1 % and on one kind each in 8 rounds"
        }
        set label "pass $pass: the stage with [join [lmap part {lg1 ls1 ld1} {format "%s %s" [string toupper $part 0 0] [dict get $kinds $part]}] {, }]"
        lassign [stability $kit $band $design $geometries [file join $folder stability-$attempt] $label] mu where scale
        set part [blame $kinds $figures]
        if {$mu >= 1.0 || $part eq ""} break
        dict set excluded $part [dict get $kinds $part] [format "the stage with it read mu %.3f at %s with the reference at %s" $mu $where $scale]
    }

    # the candidates as the last round chose among them
    set hot [lnasize::kit::corner $kit slow_hot]
    dict set design options [dict map {part candidates} $figures {
        dict map {kind values} $candidates {
            set geometry [dict get $options $part $kind]
            if {[dict exists $geometry problem]} {
                dict merge $values [dict create chosen 0]
            } else {
                dict merge $values [dict create geometry [dict filter $geometry key n w s d L srf] q_tt [dict get $geometry Q] \
                    q_hot [dict get [lnasize::spiral::model $kit $hot {*}[lmap key {n w s d} {dict get $geometry $key}] $f $kind] Q] \
                    chosen [expr {$kind eq [dict get $kinds $part]}]]
            }
        }
    }]
    dict set design geometries $geometries
    dict set design fingers $count
    dict set design replica $replica
    dict set design current $current
    dict set design chosen $chosen
    dict set design later $later
    dict set design scan $scan
    dict set design quality $quality
    return $design
}

# The stage's own noise factor and available gain from 50 ohm at the
# drain, with the output's DC block, shunt and load taken off.
proc lnasize::stage1::available {design data f} {
    set elements [without [circuit $design $data] {output_block output_shunt load}]
    set result [lnasize::noise::analyse $elements $f in d]
    set zout [lnasize::noise::impedance [concat $elements {{Y source in 0 {0.02 0.0}}}] $f d]
    dict create factor [dict get $result factor] gain [expr {[abs2 [dict get $result gain]] * 50.0 / [lindex $zout 0]}]
}

# The cascaded noise factor of each point of the scan that keeps the
# match and the gain, when the later stages have noise factor later, by
# its finger count and Cex1.
proc lnasize::stage1::cascaded {scan later} {
    set result [dict create]
    foreach row $scan {
        lassign $row count cex text figures
        if {$figures eq "" || ![dict get $figures usable]} continue
        dict set result [list $count $cex] [lnasize::noise::friis [list [dict get $figures factor] $later] [list [dict get $figures gain]]]
    }
    return $result
}

# The point of the scan with the least cascaded noise figure when the
# later stages have noise factor later.
proc lnasize::stage1::ranked {scan later} {
    set best {}
    dict for {point factor} [cascaded $scan $later] {
        if {![llength $best] || $factor < [lindex $best 0]} {
            set best [list $factor $point]
        }
    }
    lindex $best 1
}

# A candidate set of spirals: the design tuned again with them at tt,
# the stage's NF at slow_hot with the reference at 0.9 (low), and the
# worst S11 and least gain over the corners, all at the band centre.
proc lnasize::stage1::tuned {kit f design data low geometries} {
    set tt [lnasize::kit::corner $kit tt]
    set maker [list lnasize::stage1::real $kit $tt $f $geometries]
    set result [dict create nf {} s11 {} gain {}]
    if {[catch {
        set design [tune $design [dict get $data tt] $f $maker]
    } message]} {
        dict set result problem $message
        return $result
    }
    set worst -1e9
    set least 1e9
    foreach corner [dict get $kit corners] {
        set name [dict get $corner name]
        set trial $design
        foreach part {lg1 ls1 ld1} {
            dict set trial $part [real $kit $corner $f $geometries $part [dict get $design ${part}_target]]
        }
        set figures [evaluate $trial [dict get $data $name] $f]
        set worst [expr {max($worst, [dict get $figures s11_db])}]
        set least [expr {min($least, [dict get $figures s21_db])}]
        if {$name eq "slow_hot"} {
            dict set result nf [dict get [evaluate $trial $low $f] nf_db]
        }
    }
    dict set result s11 $worst
    dict set result gain $least
    if {$worst > -12.0} {
        dict set result problem [format "S11 %.1f dB" $worst]
    } elseif {$least < 0.0} {
        dict set result problem [format "gain %.1f dB" $least]
    }
    return $result
}

# The least Edwards-Sinsky mu from 0.1 to 20 GHz of the stage written in
# design_folder, over the corners at the reference at 0.9 and 1.1, and
# where it falls. The sizer's own model holds M1 at the band centre only,
# so this is measured on the written netlist in ngspice.
proc lnasize::stage1::least_mu {kit design_folder folder label} {
    set scales {0.9 1.1}
    lnasize::spice::step "$label, mu from 0.1 to 20 GHz at each corner with the reference at [join $scales { and }]" \
        [expr {[llength [dict get $kit corners]] * [llength $scales]}]
    set points {}
    foreach corner [dict get $kit corners] {
        foreach scale $scales {
            lappend points [list $corner $scale]
        }
    }
    set least {}
    foreach point $points mu [lnasize::parallel::map [file join $folder jobs] [list lnasize::stage1::mu_at $kit $design_folder $folder] $points] {
        lassign $point corner scale
        if {$least eq "" || $mu < [lindex $least 0]} {
            set least [list $mu [dict get $corner name] $scale]
        }
    }
    return $least
}

proc lnasize::stage1::mu_at {kit design_folder folder point} {
    lassign $point corner scale
    set values [bench $kit $design_folder stage1_sp $corner [file join $folder [dict get $corner name]-$scale] [list ibias_scale $scale]]
    lnasize::spice::value $values mu_min $folder
}

# The same for the stage written with the given spirals into folder.
proc lnasize::stage1::stability {kit band design geometries folder label} {
    dict set design geometries $geometries
    dict set design f [dict get $band centre]
    file mkdir $folder
    save $folder lna_sky130_stage1.spice [lnasize::writer::stage1 $kit [sizes $kit $design]]
    save $folder stage1_sp.sp [lnasize::writer::sp_bench lna_sky130_stage1 $band]
    least_mu $kit $folder $folder $label
}

# The kind of each spiral, chosen with the others at their kinds so far:
# of the candidates that keep the scan's match and gain and are not
# excluded, the least NF, with a kind other than plain charged the
# preference. Returns the kinds and every candidate's figures.
proc lnasize::stage1::choose {kit f design data low options kinds excluded folder} {
    variable preference
    set figures [dict create]
    foreach part {lg1 ls1 ld1} {
        set ranked {}
        set sets {}
        foreach kind $lnasize::spiral::kinds {
            if {![dict exists $options $part $kind problem]} {
                set geometries [dict map {name chosen} $kinds {dict get $options $name $chosen}]
                dict set geometries $part [dict get $options $part $kind]
                lappend sets $geometries
            }
        }
        set results [lnasize::parallel::map [file join $folder choice $part] [list lnasize::stage1::tuned $kit $f $design $data $low] $sets]
        foreach kind $lnasize::spiral::kinds {
            if {[dict exists $options $part $kind problem]} {
                dict set figures $part $kind [dict create nf {} s11 {} gain {} problem [dict get $options $part $kind problem]]
                continue
            }
            set results [lassign $results result]
            if {[dict exists $excluded $part $kind] && ![dict exists $result problem]} {
                dict set result problem [dict get $excluded $part $kind]
            }
            dict set figures $part $kind $result
            if {![dict exists $result problem]} {
                lappend ranked [list [expr {[dict get $result nf] + ($kind eq "plain" ? 0.0 : $preference)}] $kind]
            }
        }
        if {![llength $ranked]} {
            error "no kind of [string toupper $part 0 0] keeps the match and the gain: [join [lmap kind $lnasize::spiral::kinds {
                format "%s %s" $kind [dict get $figures $part $kind problem]}] {, }]"
        }
        dict set kinds $part [lindex [lsort -real -index 0 $ranked] 0 1]
    }
    list $kinds $figures
}

# The spiral to give up when the chosen stage is not stable: of the spirals
# of a kind other than plain, the one whose next best kind costs the least
# NF, or nothing when every spiral is plain.
proc lnasize::stage1::blame {kinds figures} {
    set least {}
    dict for {part kind} $kinds {
        if {$kind eq "plain"} continue
        set chosen [dict get $figures $part $kind nf]
        set next {}
        dict for {other values} [dict get $figures $part] {
            if {$other eq $kind || [dict exists $values problem]} continue
            if {$next eq "" || [dict get $values nf] < $next} {
                set next [dict get $values nf]
            }
        }
        set cost [expr {$next eq "" ? 1e9 : $next - $chosen}]
        if {$least eq "" || $cost < [lindex $least 0]} {
            set least [list $cost $part]
        }
    }
    lindex $least 1
}

# The sizes of an nMOS, with the copies that its device line is written as
# when there is more than one, so that the layout draws them alike.
proc lnasize::stage1::transistor {kit fingers width} {
    set result [dict create fingers $fingers width $width l [lnasize::kit::get $kit nmos.length]]
    set copies [lnasize::device::copies $fingers $width]
    if {$copies > 1} {
        dict set result copies $copies
    }
    return $result
}

proc lnasize::stage1::sizes {kit design} {
    variable finger
    variable output_shunt
    variable reference
    variable decoupling
    variable damping
    variable damping_resistance
    dict with design {}
    dict create \
        m1 [transistor $kit $fingers $finger] \
        replica [transistor $kit $replica $finger] \
        input_block [mim $kit $input_block] \
        cex1 [mim $kit $cex1] \
        output_block [mim $kit $output_block] \
        decoupling [mim $kit $decoupling 6] \
        damping [mim $kit $damping 8] \
        damping_resistor [dict create w [grid [expr {[lnasize::kit::get $kit damping.sheet] * 1e-6 / $damping_resistance}]] l 1e-6] \
        tank_bypass [mim $kit $tank_bypass] \
        feed_resistor [dict create w [grid [expr {[lnasize::kit::get $kit damping.sheet] * 1e-6 / $feed_resistance}]] l 1e-6] \
        output_shunt [dict create w 1e-6 l [grid [expr {$output_shunt * 1e-6 / [lnasize::kit::get $kit damping.sheet]}]]] \
        bias_resistor [dict create l 3.2e-06] \
        {*}[concat {*}[lmap part {lg1 ls1 ld1} {
            list $part [dict filter [dict get $geometries $part] key n w s d kind]
        }]]
}

# The drawn design at one corner and reference current: the bias that the
# written netlist takes in ngspice, the device there, the spirals as drawn
# and the MIMs as sized.
proc lnasize::stage1::corner_design {kit design sizes corner scale folder runs} {
    variable finger
    set f [dict get $design f]
    set name [dict get $corner name]-$scale
    set bias [operating $kit $folder $corner [file join $runs $name op] $scale]
    set vgs [dict get $bias vgs]
    set vds [dict get $bias vds]
    set count [dict get $sizes m1 fingers]
    set entry [lindex [admittances $kit $corner [file join $runs $name admittance] [list [list $count $finger $vgs]] $vds $f] 0]
    set noise [lnasize::device::noise $kit $corner [file join $runs $name noise] $count $finger $vgs $vds $f]
    set data [dict create y [dict get $entry y] noise $noise kelvin [kelvin $corner] vgs $vgs id [dict get $bias id] stage [dict get $bias stage]]
    set drawn $design
    foreach part {lg1 ls1 ld1} {
        dict set drawn $part [drawn $kit $corner $f [dict get $sizes $part]]
    }
    foreach part {input_block cex1 output_block tank_bypass} {
        dict set drawn $part [mim_value $kit [dict get $sizes $part]]
    }
    list $drawn $data
}

# The operating point of M1 in the written netlist.
proc lnasize::stage1::operating {kit design_folder corner folder {scale 1}} {
    set deck [join [list "* operating point of M1 at [dict get $corner name]" [cell $kit $design_folder $corner] \
        [lnasize::writer::supplies lna_sky130_stage1] ".param ibias_scale=$scale" "Rin in 0 50" "Rout out 0 50" \
        ".control" "op" "let vgs = v(xdut.gate) - v(xdut.source)" "let vds = v(xdut.drain) - v(xdut.source)" \
        "let id = @m.xdut.xm1.m[lnasize::kit::get $kit nmos.model]\[id\]" "let stage = -i(Vsupply) - i(Vreference_probe)" \
        "print vgs vds id stage" ".endc" ".end"] \n]
    set values [lnasize::spice::run $folder $deck]
    dict map {key value} $values {set value}
}

# What the written netlist draws at each corner: its power with the
# reference at 1.1 times nominal, the reference's own share of it, and M1's
# current at the nominal reference (W and A).
proc lnasize::stage1::draws {kit folder runs} {
    set result [dict create]
    set corners [dict get $kit corners]
    foreach corner $corners values [lnasize::parallel::map [file join $runs jobs] [list lnasize::stage1::draw $kit $folder $runs] $corners] {
        dict set result [dict get $corner name] $values
    }
    return $result
}

proc lnasize::stage1::draw {kit folder runs corner} {
    set name [dict get $corner name]
    set op [bench $kit $folder stage1_op $corner [file join $runs $name-1.1] {ibias_scale 1.1}]
    set power [expr {[lnasize::spice::value $op power_mw $runs] * 1e-3}]
    set bias [operating $kit $folder $corner [file join $runs $name-1.0]]
    set reference [expr {[dict get $corner vdd] * 1.1 * $lnasize::stage1::reference}]
    dict create power $power reference $reference id [dict get $bias id]
}

proc lnasize::stage1::save {folder name text} {
    set handle [open [file join $folder $name] w]
    puts $handle $text
    close $handle
}

# The schematic, the benches but the noise bench, and the sizes file.
proc lnasize::stage1::netlist {kit band design folder} {
    dict set design f [dict get $band centre]
    set sizes [sizes $kit $design]
    set cell lna_sky130_stage1
    save $folder $cell.spice [lnasize::writer::stage1 $kit $sizes]
    save $folder stage1_sp.sp [lnasize::writer::sp_bench $cell $band]
    save $folder stage1_op.sp [lnasize::writer::op_bench $cell]
    save $folder stage1_supply.sp [lnasize::writer::supply_sp_bench $cell $band]
    save $folder stage1_supply_noise.sp [lnasize::writer::supply_noise_bench $cell $band]
    save $folder stage1_powerup.sp [lnasize::writer::powerup_bench $cell 5n 3u 0.1n]
    save $folder stage1_powerup_slow.sp [lnasize::writer::powerup_bench $cell 20u 40u 0.5n]
    set lines [list "# generated by lnasize size; do not edit"]
    dict for {key value} $sizes {
        lappend lines [list $key [dict map {k v} $value {expr {[string is integer $v] || ![string is double $v] ? $v : [format %.6g $v]}}]]
    }
    save $folder stage1_sizes.tcl [join $lines \n]
    dict set design sizes $sizes
    return $design
}

# The prediction at each corner and reference current, from M1's operating
# point in the written netlist, and the noise bench that carries it.
proc lnasize::stage1::predict {kit band design folder runs} {
    variable scales
    set f [dict get $design f]
    set sizes [dict get $design sizes]
    set corners [dict get $kit corners]
    lnasize::spice::step "prediction at [llength $corners] corners and [llength $scales] reference currents" [expr {5 * [llength $corners] * [llength $scales]}]
    set points {}
    foreach corner $corners {
        foreach scale $scales {
            lappend points [list $corner $scale]
        }
    }
    set predictions [dict create]
    foreach point $points values [lnasize::parallel::map [file join $runs prediction jobs] \
            [list lnasize::stage1::predicted_at $kit $band $design $folder $runs] $points] {
        lassign $point corner scale
        if {[dict exists $values network]} {
            dict set design network [dict get $values network]
            dict unset values network
        }
        dict set predictions [dict get $corner name] $scale $values
    }
    dict set design predictions $predictions
    set rounded [dict map {name values} $predictions {
        dict map {scale figures} $values {format %.3f [dict get $figures nf_db]}
    }]
    save $folder stage1_noise.sp [lnasize::writer::noise_bench lna_sky130_stage1 $band $rounded $corners]
    set currents [dict map {name values} $predictions {
        dict map {scale figures} $values {format %.5g [expr {[dict get $figures stage] * 1e3}]}
    }]
    save $folder stage1_op.sp [lnasize::writer::op_bench lna_sky130_stage1 $currents $corners]
    return $design
}

# The prediction at one corner and reference current, with the input
# network's noise parameters at tt and the nominal reference.
proc lnasize::stage1::predicted_at {kit band design folder runs point} {
    lassign $point corner scale
    set f [dict get $design f]
    set name [dict get $corner name]
    lassign [corner_design $kit $design [dict get $design sizes] $corner $scale $folder [file join $runs prediction]] drawn data
    set centre [evaluate $drawn $data $f]
    set worst -1e9
    set least 1e9
    foreach frequency [band_points $band] {
        set figures [evaluate $drawn $data $frequency]
        set worst [expr {max($worst, [dict get $figures s11_db])}]
        set least [expr {min($least, [dict get $figures s21_db])}]
    }
    set values [dict create nf_db [dict get $centre nf_db] s11_db $worst s21_db $least \
        shares [dict get $centre shares] vgs [dict get $data vgs] id [dict get $data id] stage [dict get $data stage]]
    if {$scale == 1.0} {
        set halved $drawn
        dict set halved ls1 L [expr {[dict get $drawn ls1 L] / 2.0}]
        set fault -1e9
        foreach frequency [band_points $band] {
            set fault [expr {max($fault, [dict get [evaluate $halved $data $frequency] s11_db])}]
        }
        dict set values halved_s11_db $fault
    }
    if {$name eq "tt" && $scale == 1.0} {
        set points {}
        foreach zs {{50 0} {30 20} {80 -30} {40 -40} {70 40} {25 -10}} {
            set factor [dict get [lnasize::noise::analyse [circuit $drawn $data] $f in out $zs] factor]
            lassign [inverse $zs] gs bs
            lappend points [list $gs $bs $factor]
        }
        dict set values network [lnasize::noise::fit $points]
    }
    return $values
}

# A copy of the cell with the regulating loop broken at the gate of the
# follower that senses ibias: a large inductor carries ibias's DC to the
# gate and a large capacitor couples the gate to an AC source, so the
# operating point stays. The follower is the nMOS with its gate on ibias
# and vdd on one side, in the schematic and in the extraction alike; its
# gate's few femtofarads leave ibias, against the 1.8 pF there.
proc lnasize::stage1::broken {cells cell} {
    set lines {}
    set inside 0
    set found 0
    foreach line [split $cells \n] {
        if {[regexp "^\\.subckt $cell\\s" $line]} {
            set inside 1
            set line [regsub "^\\.subckt $cell" $line ".subckt ${cell}_broken"]
        } elseif {$inside && [regexp {^\.ends} $line]} {
            lappend lines "Lloop_break ibias loop_gate 1e9" "Cloop_break loop_gate loop_drive 1" "Vloop_drive loop_drive 0 dc 0 ac 0"
            set inside 0
        } elseif {$inside && [regexp {^(X\S+) (\S+) ibias (\S+) (.*sky130_fd_pr__nfet_01v8\s.*)$} $line -> name one other rest] && "vdd" in [list $one $other]} {
            set line "$name $one loop_gate $other $rest"
            incr found
        } elseif {!$inside} {
            continue
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "the cell $cell has $found nMOS with its gate on ibias and vdd on one side, not the one follower that senses ibias"
    }
    join $lines \n
}

# The loop gain of the regulating loop with 1 pF added on ibias, with the
# loop broken at the sense follower's gate, and the closed-loop impedance
# at ibias against Z_open / (1 + T) from the broken cell, which checks T's
# size and sense. header is what goes before the cells.
proc lnasize::stage1::margin {header cells folder scale} {
    set cell lna_sky130_stage1
    set lines [list "* regulating loop of $cell with 1 pF on ibias" $header $cells [broken $cells $cell] ".param ibias_scale=$scale" \
        "Vsupply vdd 0 {vdd}" "Vground vss 0 0" "Vreference_supply reference_supply 0 {vdd}"]
    foreach prefix {closed open} {
        lappend lines \
            "I${prefix}_reference ${prefix}_gate 0 {100u*ibias_scale}" \
            "X${prefix}_diode ${prefix}_gate ${prefix}_gate reference_supply reference_supply sky130_fd_pr__pfet_01v8 w=400 l=4 nf=40" \
            "X${prefix}_source ${prefix}_ibias ${prefix}_gate vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=4 nf=40" \
            "C${prefix}_added ${prefix}_ibias 0 1p" \
            "I${prefix}_inject 0 ${prefix}_ibias dc 0 ac 0" \
            "R${prefix}_in ${prefix}_in 0 50" "R${prefix}_out ${prefix}_out 0 50"
    }
    lappend lines "Xclosed closed_in closed_out vdd vss closed_ibias $cell" "Xopen open_in open_out vdd vss open_ibias ${cell}_broken" \
        ".control" "op" \
        "alter @v.xopen.vloop_drive\[acmag\] = 1" "ac dec 50 1e3 1e9" \
        "let loop = -v(open_ibias)/v(xopen.loop_gate)" "let gain_db = db(loop)" "let phase_deg = 180/pi*cph(loop)" \
        "meas ac unity when gain_db=0" "meas ac crossing_deg find phase_deg when gain_db=0" \
        "let phase_margin_deg = 180 + crossing_deg" "let unity_mhz = unity/1e6" "print phase_margin_deg unity_mhz" \
        "alter @v.xopen.vloop_drive\[acmag\] = 0" "alter iclosed_inject acmag = 1" "alter iopen_inject acmag = 1" "ac dec 50 1e3 1e9" \
        "let closed = v(closed_ibias)" "let open = v(open_ibias)" "let loop = ac1.loop" \
        "let closure_db = vecmax(abs(db(open/(1 + loop)) - db(closed)))" \
        "let doubled_db = vecmax(abs(db(open/(1 + 2*loop)) - db(closed)))" \
        "let swapped_db = vecmax(abs(db(open/(1 - loop)) - db(closed)))" \
        "print closure_db doubled_db swapped_db" ".endc" ".end"
    lnasize::spice::run $folder [join $lines \n]
}
