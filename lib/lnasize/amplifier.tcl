namespace eval lnasize::amplifier {
    namespace import ::lnasize::complex::*
    variable pi [expr {acos(-1)}]
    variable cells {dualcs lna_sky130 cascode lna_sky130_cascode}
    # stage 2's share of the later stages' fingers, for the scan of the split
    variable splits {0.4 0.5 0.6}
    # gain that the sizer aims for at slow_hot with the reference at 0.9
    variable gain_target 18.0
    # the DC block between stages 2 and 3, a few times M3's gate capacitance
    variable coupling 2e-12
    variable bias_resistance 10e3
    # limits of the search, in henries and farads
    variable ranges {ld1 {0.5e-9 14e-9} lg2 {0.3e-9 14e-9} ls2 {0.1e-9 2e-9} cc2 {0.1e-12 8e-12} damp1 {100.0 20e3} damp2 {100.0 20e3}}
    # passives that a stage has, by amplifier
    variable searched {dualcs {ld1 cc2 lg2 ls2 damp1 damp2} cascode {ld1 cc2 ls2 damp1 damp2}}
    # A resistor across Ld1 and one across Ld2 damp the stages below the
    # band, where a tank is inductive and a common-source device's Cgd
    # gives its gate a negative resistance. They start near the middle of
    # their range on a log scale, so that the search can move either way.
    variable damping 2e3
    # below-band frequencies, as fractions of the band centre, at which the
    # search holds |S11| under the margin, in dB
    variable below {0.45 0.55 0.65 0.75 0.85}
    variable margin -1.0
    # the spirals that each amplifier designs
    variable spirals {dualcs {lg1 ls1 ld1 lg2 ls2 ld2 ld3} cascode {lg1 ls1 ld1 ls2 ld2 ld3}}
    # the devices of each amplifier and the nodes of their lines
    variable devices {
        dualcs {m1 {drain gate source} m2 {drain2 gate2 source2} m3 {middle3 gate3 vss} m4 {drain3 vdd middle3}}
        cascode {m1 {middle1 gate source} m1c {drain vdd middle1} m2 {middle2 interstage2 source2} m2c {drain2 vdd middle2}
                 m3 {middle3 gate3 vss} m4 {drain3 vdd middle3}}
    }
}

# A device of the small-signal model: its admittance matrix (gate, drain,
# source) and its input noise as a two-port, the gate reached through
# outer. A cascode's gate is AC ground, so its noise voltage sits between
# ground and the model's own gate node.
proc lnasize::amplifier::device {name outer drain source data} {
    set gate ${name}_gate
    list [list N ${name}_noise $outer $gate $source [lnasize::noise::correlation [dict get $data $name noise]]] \
         [list D $name [list $gate $drain $source] [dict get $data $name y]]
}

# The devices' data moved from the band centre to frequency f: each
# admittance's conductance kept and its susceptance scaled with f, as a
# device that is still quasi-static there has them.
proc lnasize::amplifier::moved {data centre f} {
    set ratio [expr {double($f) / $centre}]
    dict for {name values} $data {
        if {![dict exists $values y]} continue
        dict set data $name y [lmap row [dict get $values y] {
            lmap entry $row {list [lindex $entry 0] [expr {[lindex $entry 1] * $ratio}]}
        }]
    }
    return $data
}

proc lnasize::amplifier::spiral {name p1 p2 design} {
    lnasize::stage1::spiral $name $p1 $p2 [dict get $design $name]
}

proc lnasize::amplifier::tank {index drain design kelvin} {
    set node tank$index
    set elements [list [list C tank${index}_bypass $node 0 [dict get $design tank_bypass]] \
         [list R feed$index $node 0 [dict get $design feed$index] $kelvin] \
         {*}[spiral ld$index $node $drain $design]]
    if {[dict exists $design damp$index]} {
        lappend elements [list R damp$index $node $drain [dict get $design damp$index] $kelvin]
    }
    return $elements
}

# The amplifier as three stages of small-signal elements, each with its
# input and output node: the input network and M1 to the drain of the
# first stage, the interstage and M2 to the second, and stage 3 to out.
# The 50 ohm load is not part of stage 3.
proc lnasize::amplifier::stages {kind design data} {
    set kelvin [dict get $data kelvin]
    set bias [dict get $design bias_resistance]
    set first [list \
        [list C input_block in a [dict get $design input_block]] \
        [list R bias a 0 $bias $kelvin] \
        {*}[spiral lg1 a gx $design] \
        [list C cex1 gx s [dict get $design cex1]]]
    if {$kind eq "dualcs"} {
        lappend first {*}[device m1 gx d1 s $data]
    } else {
        lappend first {*}[device m1 gx middle1 s $data] {*}[device m1c 0 d1 middle1 $data]
    }
    lappend first {*}[spiral ls1 s 0 $design] {*}[tank 1 d1 $design $kelvin]
    set second [list [list C cc2 d1 b2 [dict get $design cc2]] [list R bias2 b2 0 $bias $kelvin]]
    if {$kind eq "dualcs"} {
        lappend second {*}[spiral lg2 b2 gx2 $design] {*}[device m2 gx2 d2 s2 $data]
    } else {
        lappend second {*}[device m2 b2 middle2 s2 $data] {*}[device m2c 0 d2 middle2 $data]
    }
    lappend second {*}[spiral ls2 s2 0 $design] {*}[tank 2 d2 $design $kelvin]
    set third [list [list C cc3 d2 b3 [dict get $design cc3]] [list R bias3 b3 0 $bias $kelvin] \
        {*}[device m3 b3 middle3 0 $data] {*}[device m4 0 d3 middle3 $data] {*}[tank 3 d3 $design $kelvin] \
        [list C output_block d3 out [dict get $design output_block]] \
        [list R output_shunt out 0 [dict get $design output_shunt] $kelvin]]
    list [list $first in d1] [list $second d1 d2] [list $third d2 out]
}

proc lnasize::amplifier::whole {kind design data} {
    set elements {}
    foreach stage [stages $kind $design $data] {
        lappend elements {*}[lindex $stage 0]
    }
    lappend elements [list R load out 0 50.0 0]
}

# Each stage's noise factor at the source impedance that it sees, which is
# the output impedance of the stages before it with 50 ohm at in, and its
# available gain from that source. Returns the stages' figures and the
# Friis total.
proc lnasize::amplifier::friis {kind design data f} {
    set zs {50.0 0.0}
    set figures {}
    foreach stage [stages $kind $design $data] {
        lassign $stage elements input output
        set result [lnasize::noise::analyse $elements $f $input $output $zs]
        set loaded [concat $elements [list [list Y source $input 0 [inverse $zs]]]]
        set zout [lnasize::noise::impedance $loaded $f $output]
        if {[lindex $zout 0] <= 0} {
            error "the output of the stage ending at $output has no positive resistance at [format %.4g [expr {$f / 1e9}]] GHz"
        }
        set available [expr {[abs2 [dict get $result gain]] * [lindex $zs 0] / [lindex $zout 0]}]
        lappend figures [dict create factor [dict get $result factor] gain $available source $zs output $zout \
            shares [dict get $result shares]]
        set zs $zout
    }
    set factors [lmap stage $figures {dict get $stage factor}]
    set gains [lmap stage [lrange $figures 0 end-1] {dict get $stage gain}]
    dict create stages $figures factor [lnasize::noise::friis $factors $gains]
}

# The whole amplifier at one frequency: noise factor, S11, S21 and S22.
proc lnasize::amplifier::evaluate {kind design data f} {
    set elements [whole $kind $design $data]
    set result [lnasize::noise::analyse $elements $f in out]
    set bare [lrange $elements 0 end-1]
    set zout [lnasize::noise::impedance [concat $bare {{Y source in 0 {0.02 0.0}}}] $f out]
    dict set result s11_db [expr {20 * log10([magnitude [lnasize::noise::reflection [dict get $result zin]]])}]
    dict set result s21_db [expr {20 * log10(2 * [magnitude [dict get $result gain]])}]
    dict set result s22_db [expr {20 * log10([magnitude [lnasize::noise::reflection $zout]])}]
    dict set result nf_db [lnasize::noise::decibels [dict get $result factor]]
    return $result
}

# The susceptance at node of the whole amplifier, which a tank's spiral
# tunes to zero.
proc lnasize::amplifier::susceptance {kind design data f node} {
    lindex [inverse [lnasize::noise::impedance [whole $kind $design $data] $f $node]] 1
}

# Ld2 that resonates the drain of stage 2, by secant steps on 1/L.
proc lnasize::amplifier::resonate {kind design data f part node maker} {
    set l [dict get $design ${part}_target]
    set previous {}
    for {set step 0} {$step < 30} {incr step} {
        dict set design $part [{*}$maker $part $l]
        set b [susceptance $kind $design $data $f $node]
        if {abs($b) < 1e-7} break
        set x [expr {1.0 / $l}]
        if {$previous eq ""} {
            set next [expr {1.0 / ($x + 2 * acos(-1) * $f * $b * 0.9)}]
        } else {
            lassign $previous px pb
            if {$b == $pb} break
            set nx [expr {$x - $b * ($x - $px) / ($b - $pb)}]
            set next [expr {1.0 / max($nx, 1.0 / 30e-9)}]
        }
        set previous [list $x $b]
        set l [expr {min(max($next, 0.2e-9), 30e-9)}]
    }
    dict set design ${part}_target $l
    dict set design $part [{*}$maker $part $l]
    return $design
}

# Ld3 and the output block for a conjugate match of stage 3's drain into
# 50 ohm, by the input stage's own step.
proc lnasize::amplifier::output {kind design data f maker} {
    variable pi
    set w [expr {2 * $pi * $f}]
    set shunt [dict get $design output_shunt]
    set load [expr {50.0 * $shunt / (50.0 + $shunt)}]
    set ld [dict get $design ld3_target]
    for {set step 0} {$step < 12} {incr step} {
        dict set design ld3 [{*}$maker ld3 $ld]
        dict set design feed3 [lnasize::stage1::feed_resistance $ld]
        set elements [whole $kind $design $data]
        lassign [inverse [lnasize::noise::impedance [lnasize::stage1::without $elements {ld3_ tank3_bypass feed3 output_block output_shunt load}] $f d3]] gd bd
        set tank [lmap element $elements {
            set name [lindex $element 1]
            expr {[string match ld3_* $name] || $name in {tank3_bypass feed3} ? $element : [continue]}
        }]
        lassign [inverse [lnasize::noise::impedance $tank $f d3]] gtank btank
        lassign [lnasize::stage1::conjugate $gd $bd $gtank $btank $load $w $ld M4 Ld3] c next
        dict set design output_block $c
        set done [expr {abs($next - $ld) < 1e-3 * $ld}]
        set ld $next
        if {$done} break
    }
    dict set design ld3_target $ld
    dict set design ld3 [{*}$maker ld3 $ld]
    dict set design feed3 [lnasize::stage1::feed_resistance $ld]
    return $design
}

# Capacitors and resistors are set directly, spirals through their targets.
proc lnasize::amplifier::value {design name} {
    expr {[regexp {^(c|damp)} $name] ? [dict get $design $name] : [dict get $design ${name}_target]}
}

proc lnasize::amplifier::set_value {design name value maker} {
    if {[regexp {^(c|damp)} $name]} {
        dict set design $name $value
    } else {
        dict set design ${name}_target $value
        dict set design $name [{*}$maker $name $value]
        if {[regexp {^ld(\d)$} $name -> index]} {
            dict set design feed$index [lnasize::stage1::feed_resistance $value]
        }
    }
    return $design
}

# The interstage of stages 1 and 2 (Ld1, the DC block, Lg2 in the dual-CS
# amplifier, and Ls2) for the least noise factor of the whole amplifier
# in the first of views, by steps of ratio on each value in turn, the
# ratio's square root taken each time no step helps, with Ld2 and stage
# 3's output tuned again then. The search stays within ranges. A view is
# a dict of the kit, a corner, the devices' data there and the maker of
# the spirals there.
proc lnasize::amplifier::search {kind design views f {ratio 1.5}} {
    variable ranges
    variable searched
    set names [dict get $searched $kind]
    set first [lindex $views 0]
    set data [dict get $first data]
    set maker [dict get $first maker]
    set figure [factor $kind $design $views $f]
    for {set sweep 0} {$sweep < 30 && $ratio > 1.02} {incr sweep} {
        set moved 0
        foreach name $names {
            lassign [dict get $ranges $name] low high
            foreach factor [list $ratio [expr {1.0 / $ratio}]] {
                set next [expr {[value $design $name] * $factor}]
                if {$next < $low || $next > $high} continue
                set trial [set_value $design $name $next $maker]
                if {[catch {rematch $kind $trial $views $f} trial]} continue
                if {[catch {factor $kind $trial $views $f} found]} continue
                # a step must gain a thousandth of the excess noise, so
                # that a flat direction does not wander
                if {$found < $figure - ($figure >= 1000.0 ? 0.01 : 1e-3 * ($figure - 1.0))} {
                    set design $trial
                    set figure $found
                    set moved 1
                    break
                }
            }
        }
        if {!$moved} {
            set ratio [expr {sqrt($ratio)}]
            set design [resonate $kind $design $data $f ld2 d2 $maker]
            set design [output $kind $design $data $f $maker]
            set design [rematch $kind $design $views $f]
            set figure [factor $kind $design $views $f]
        }
    }
    return $design
}

# Lg1 and Ls1 matched again at the second view, tt, where the input stage
# is matched, with the later stages loading M1's drain through its Cgd.
proc lnasize::amplifier::rematch {kind design views f} {
    set first [lindex $views 0]
    set view [lindex $views 1]
    set seen [spirals_at [dict get $view kit] $kind $design [dict get $view corner] [dict get $view maker]]
    set seen [match $kind $seen $view $f]
    foreach part {lg1 ls1} {
        set design [set_value $design $part [dict get $seen ${part}_target] [dict get $first maker]]
    }
    return $design
}

# The figure that the search lowers: the noise factor in the first view
# where the input match holds -12 dB at the band centre in every view and
# the later views' |S11| stays under the margin below the band. Without
# the match the figure is over 1000, and without the margin over 100, so
# that a search that starts outside them first moves into them. The later
# views' spirals are made at their own corners from the design's targets.
proc lnasize::amplifier::factor {kind design views f} {
    variable below
    variable margin
    set worst -1e9
    set unstable -1e9
    set index 0
    foreach view $views {
        set seen $design
        set data [dict get $view data]
        if {$index} {
            set seen [spirals_at [dict get $view kit] $kind $design [dict get $view corner] [dict get $view maker]]
            set zin [lnasize::noise::impedance [whole $kind $seen $data] $f in]
            foreach fraction $below {
                set frequency [expr {$f * $fraction}]
                set z [lnasize::noise::impedance [whole $kind $seen [moved $data $f $frequency]] $frequency in]
                set unstable [expr {max($unstable, 20 * log10([magnitude [lnasize::noise::reflection $z]]))}]
            }
        } else {
            set result [lnasize::noise::analyse [whole $kind $seen $data] $f in out]
            set zin [dict get $result zin]
            set noise [dict get $result factor]
        }
        set worst [expr {max($worst, 20 * log10([magnitude [lnasize::noise::reflection $zin]]))}]
        incr index
    }
    if {$worst > -12.0} {
        return [expr {1000.0 + $worst}]
    }
    if {$unstable > $margin} {
        return [expr {100.0 + $unstable}]
    }
    return $noise
}

# The written cell after the corner's models and the spiral model, as
# signoff puts them before a deck.
proc lnasize::amplifier::cell {kit folder name corner} {
    set model [file join $lnasize::library spice inductor2_[dict get $kit name].spice]
    set text [lnasize::spice::for_ngspice $kit [lnasize::stage1::read_file [file join $folder $name.spice]]]
    return "[lnasize::spice::header $kit $corner].include $model\n$text\n"
}

# The deck of each bench of each amplifier, by bench name.
proc lnasize::amplifier::deck {kind bench} {
    expr {$kind eq "dualcs" ? "$bench.sp" : "cascode_$bench.sp"}
}

proc lnasize::amplifier::bench {kit kind folder bench corner runs {parameters {}}} {
    variable cells
    set prefix [cell $kit $folder [dict get $cells $kind] $corner]
    set text [lnasize::stage1::read_file [file join $folder [deck $kind $bench]]]
    set body [regsub {(?n)^\.end\s*$} $text ""]
    set text "* $bench of [dict get $cells $kind] at [dict get $corner name]\n$prefix$body\n"
    foreach {name value} $parameters {
        append text ".param $name=$value\n"
    }
    lnasize::spice::run $runs "$text.end\n"
}

# The operating point of every signal device in the written cell: vgs,
# vds and vbs, and its drain current.
proc lnasize::amplifier::operating {kit kind folder corner scale runs} {
    variable cells
    variable devices
    set name [dict get $cells $kind]
    set model [lnasize::kit::get $kit nmos.model]
    set lines [list "* operating point of $name at [dict get $corner name]" [cell $kit $folder $name $corner] \
        [lnasize::writer::supplies $name] ".param ibias_scale=$scale" "Rin in 0 50" "Rout out 0 50" ".control" "op"]
    dict for {device nodes} [dict get $devices $kind] {
        lassign [lmap node $nodes {
            switch -- $node { vdd { string cat "v(vdd)" } vss { string cat 0 } default { string cat "v(xdut.$node)" } }
        }] drain gate source
        lappend lines "let ${device}_vgs = $gate - $source" "let ${device}_vds = $drain - $source" "let ${device}_vbs = 0 - $source" \
            "let ${device}_id = @m.xdut.x$device.m$model\[id\]" "print ${device}_vgs ${device}_vds ${device}_vbs ${device}_id"
    }
    lappend lines "let supply = -i(Vsupply)" "let reference = i(Vreference_probe)" "print supply reference" ".endc" ".end"
    set values [lnasize::spice::run $runs [join $lines \n]]
    set result [dict create supply [dict get $values supply] reference [dict get $values reference]]
    foreach device [dict keys [dict get $devices $kind]] {
        foreach key {vgs vds vbs id} {
            dict set result $device $key [lnasize::spice::value $values ${device}_$key $runs]
        }
    }
    return $result
}

# The fingers of each signal device of an amplifier.
proc lnasize::amplifier::fingers {kind design} {
    set result [dict create m1 [dict get $design fingers1] m2 [dict get $design fingers2] m3 [dict get $design fingers3] m4 [dict get $design fingers3]]
    if {$kind eq "cascode"} {
        dict set result m1c [dict get $design fingers1]
        dict set result m2c [dict get $design fingers2]
    }
    return $result
}

# Every signal device at its operating point in the written cell at one
# corner and reference current: admittances, noise parameters unless
# noisy is 0 (measured with source and bulk together, so a cascode's body
# effect is left out of its noise), and the operating point itself.
proc lnasize::amplifier::characterise {kit kind design folder corner scale runs {noisy 1}} {
    set f [dict get $design f]
    set width $lnasize::stage1::finger
    set point [operating $kit $kind $folder $corner $scale [file join $runs op]]
    set counts [fingers $kind $design]
    set list {}
    dict for {device count} $counts {
        lappend list [list $count $width {*}[lmap key {vgs vds vbs} {dict get $point $device $key}]]
    }
    set matrices [lmap entry [lnasize::stage1::admittances $kit $corner [file join $runs admittance] $list {} $f] {dict get $entry y}]
    set data [dict create kelvin [lnasize::stage1::kelvin $corner] point $point]
    foreach device [dict keys $counts] entry $list y $matrices {
        lassign $entry count - vgs vds
        dict set data $device y $y
        if {$noisy} {
            dict set data $device noise [lnasize::device::noise $kit $corner [file join $runs noise-$device] $count $width $vgs $vds $f]
        }
    }
    return $data
}

proc lnasize::amplifier::table {kit f corner} {
    lnasize::stage1::quality $kit $corner $f
}

# The spiral of the kind with the highest Q at slow_hot, each kind
# designed at tt as the input stage's spirals are.
proc lnasize::amplifier::best {kit target f} {
    set tt [lnasize::kit::corner $kit tt]
    set hot [lnasize::kit::corner $kit slow_hot]
    set best {}
    foreach kind $lnasize::spiral::kinds {
        if {[catch {lnasize::spiral::design $kit $tt $target $f $kind} geometry]} continue
        set q [dict get [lnasize::spiral::model $kit $hot {*}[lmap key {n w s d} {dict get $geometry $key}] $f $kind] Q]
        if {$best eq "" || $q > [lindex $best 0]} {
            dict set geometry kind $kind
            set best [list $q $geometry]
        }
    }
    if {$best eq ""} {
        error "no kind of spiral makes [format %.3g [expr {$target * 1e9}]] nH"
    }
    lindex $best 1
}

proc lnasize::amplifier::resistor {kit ohms} {
    dict create w [lnasize::stage1::grid [expr {[lnasize::kit::get $kit damping.sheet] * 1e-6 / $ohms}]] l 1e-6
}

# The sizes that the writer takes, from the input stage's and the design's.
proc lnasize::amplifier::sizes {kit kind stage1 design} {
    variable spirals
    set base [dict get $stage1 sizes]
    set width $lnasize::stage1::finger
    set result [dict filter $base key input_block bias_resistor cex1 decoupling damping damping_resistor output_shunt tank_bypass replica]
    foreach index {1 2 3} {
        dict set result m$index [lnasize::stage1::transistor $kit [dict get $design fingers$index] $width]
    }
    foreach part {cc2 cc3 output_block} {
        dict set result $part [lnasize::stage1::mim $kit [dict get $design $part]]
    }
    foreach index {1 2} {
        set sheet [lnasize::kit::get $kit damping.sheet]
        dict set result damp${index}_resistor [dict create w 1e-6 l [lnasize::stage1::grid [expr {[dict get $design damp$index] * 1e-6 / $sheet}]]]
    }
    dict set result feed_resistor [resistor $kit [dict get $design feed1]]
    dict set result feed2_resistor [resistor $kit [dict get $design feed2]]
    dict set result feed3_resistor [resistor $kit [dict get $design feed3]]
    foreach part [dict get $spirals $kind] {
        dict set result $part [dict filter [dict get $design geometries $part] key n w s d kind]
    }
    return $result
}

proc lnasize::amplifier::netlist {kit kind stage1 design folder} {
    variable cells
    set sizes [sizes $kit $kind $stage1 $design]
    file mkdir $folder
    lnasize::stage1::save $folder [dict get $cells $kind].spice [lnasize::writer::amplifier $kit $kind [dict get $cells $kind] $sizes]
    return $sizes
}

# The amplifier's first design: the input stage's M1, Lg1, Ls1, Cex1 and
# input block, and plain spirals at first targets for the rest.
proc lnasize::amplifier::start {kit kind stage1 f} {
    variable bias_resistance
    variable coupling
    variable damping
    variable spirals
    set sizes [dict get $stage1 sizes]
    set tt [lnasize::kit::corner $kit tt]
    set design [dict create f $f fingers1 [dict get $sizes m1 fingers] \
        input_block [lnasize::stage1::mim_value $kit [dict get $sizes input_block]] \
        cex1 [lnasize::stage1::mim_value $kit [dict get $sizes cex1]] \
        tank_bypass [lnasize::stage1::mim_value $kit [dict get $sizes tank_bypass]] \
        bias_resistance $bias_resistance output_shunt $lnasize::stage1::output_shunt \
        cc2 1e-12 cc3 $coupling output_block 0.5e-12 damp1 $damping damp2 $damping \
        ld1_target 5e-9 lg2_target 3e-9 ls2_target 0.5e-9 ld2_target 5e-9 ld3_target 5e-9]
    foreach part {lg1 ls1} {
        set geometry [dict get $sizes $part]
        set model [lnasize::spiral::model $kit $tt {*}[lmap key {n w s d} {dict get $geometry $key}] $f [dict get $geometry kind]]
        dict set design geometries $part [dict merge $model $geometry]
        dict set design ${part}_target [dict get $model L]
    }
    foreach part [dict get $spirals $kind] {
        if {$part ni {lg1 ls1}} {
            dict set design geometries $part [best $kit [dict get $design ${part}_target] $f]
        }
    }
    foreach index {1 2 3} {
        dict set design feed$index [lnasize::stage1::feed_resistance [dict get $design ld${index}_target]]
    }
    return $design
}

# The design's spirals at corner, from maker at their targets.
proc lnasize::amplifier::spirals_at {kit kind design corner maker} {
    variable spirals
    foreach part [dict get $spirals $kind] {
        dict set design $part [{*}$maker $part [dict get $design ${part}_target]]
    }
    return $design
}

# The later stages sized for the given fingers. The devices are measured
# in a draft of the cell at slow_hot with the reference at 0.9, where the
# noise is judged, and at tt and at fast_cold with the reference at 1.1,
# where the gain and with it the Miller load on the input are highest,
# for the input match alone. The interstage is searched for the least
# noise with series-only spirals of the quality table of each corner,
# then with drawn spirals of the kind with the best Q until their targets
# move by under 1 %.
proc lnasize::amplifier::trial {kit kind stage1 design quality folder runs label} {
    variable spirals
    set f [dict get $design f]
    set parts [dict get $spirals $kind]
    set count [dict size [fingers $kind $design]]
    lnasize::spice::step "$label: the devices at three corners" [expr {6 + 3 * $count}]
    netlist $kit $kind $stage1 $design $folder
    set views {}
    foreach {name scale noisy} {slow_hot 0.9 1 tt 1.0 0 fast_cold 1.1 0} {
        set corner [lnasize::kit::corner $kit $name]
        set data [characterise $kit $kind $design $folder $corner $scale [file join $runs $name-$scale] $noisy]
        if {!$noisy} {
            # the noise elements leave the input impedance as it is
            dict for {device values} [fingers $kind $design] {
                dict set data $device noise [dict get [lindex $views 0] data $device noise]
            }
        }
        lappend views [dict create kit $kit corner $corner data $data \
            maker [list lnasize::stage1::scanned [dict get $quality $name] $f [lnasize::stage1::kelvin $corner]]]
    }
    set hot [dict get [lindex $views 0] corner]
    set data [dict get [lindex $views 0] data]
    set maker [dict get [lindex $views 0] maker]
    set design [spirals_at $kit $kind $design $hot $maker]
    set design [resonate $kind $design $data $f ld2 d2 $maker]
    set design [output $kind $design $data $f $maker]
    set design [rematch $kind $design $views $f]
    set design [search $kind $design $views $f]
    # Each round draws the spirals at the search's targets and evaluates the
    # amplifier with them as drawn. The round with the least noise factor
    # as drawn is kept, so the kept design always has the spirals it was
    # judged with, even where the search and the drawing keep trading steps.
    set best {}
    for {set round 1} {$round <= 6} {incr round} {
        foreach part $parts {
            set target [dict get $design ${part}_target]
            if {abs([dict get $design geometries $part L] / $target - 1) >= 0.005} {
                dict set design geometries $part [best $kit $target $f]
            }
        }
        set worst -1e9
        foreach view $views {
            set figures [evaluate $kind [drawn $kit $kind $design [dict get $view corner]] [dict get $view data] $f]
            set worst [expr {max($worst, [dict get $figures s11_db])}]
            if {$view eq [lindex $views 0]} {
                set noise $figures
            }
        }
        # the search holds -12 dB, and a drawn round within 1 dB of that is kept
        set usable [expr {$worst <= -11.0}]
        if {$best eq "" || ($usable && ![lindex $best 0]) || ($usable == [lindex $best 0] && [dict get $noise factor] < [lindex $best 1])} {
            set kept $design
            foreach part $parts {
                dict set kept ${part}_target [dict get $design geometries $part L]
            }
            dict set kept figures $noise
            dict set kept s11_db $worst
            dict set kept rounds $round
            set best [list $usable [dict get $noise factor]]
        }
        set views [lmap view $views {
            dict replace $view maker [list lnasize::stage1::real $kit [dict get $view corner] $f [dict get $design geometries]]
        }]
        set design [spirals_at $kit $kind $design $hot [dict get [lindex $views 0] maker]]
        set design [search $kind $design $views $f 1.05]
        set moved [tcl::mathfunc::max {*}[lmap part $parts {
            expr {abs([dict get $design ${part}_target] / [dict get $design geometries $part L] - 1)}
        }]]
        if {$moved < 0.01} break
    }
    if {![lindex $best 0]} {
        error "$label: no round of the drawn spirals keeps S11 at -11 dB at the band centre at slow_hot, tt and fast_cold"
    }
    dict set kept data $data
    return $kept
}

# The design with every spiral as drawn and every MIM as sized, at corner.
proc lnasize::amplifier::drawn {kit kind design corner} {
    variable spirals
    set f [dict get $design f]
    foreach part [dict get $spirals $kind] {
        dict set design $part [lnasize::stage1::drawn $kit $corner $f [dict get $design geometries $part]]
    }
    return $design
}

# What the written cell draws at each corner with the reference at 1.1,
# the worst of it, where, and the later stages' share of the worst (W).
proc lnasize::amplifier::draws {kit kind folder runs} {
    lnasize::spice::step "[dict get $lnasize::amplifier::cells $kind]: power at 1.1 times the reference at each corner" [llength [dict get $kit corners]]
    set worst 0.0
    set result [dict create]
    foreach corner [dict get $kit corners] {
        set name [dict get $corner name]
        set values [bench $kit $kind $folder op $corner [file join $runs $name-1.1] {ibias_scale 1.1}]
        set power [expr {[lnasize::spice::value $values power_mw $runs] * 1e-3}]
        dict set result $name $power
        if {$power > $worst} {
            set worst $power
            set drawing $name
            # the later stages' own share of it
            set later [expr {[dict get $corner vdd] * ([lnasize::spice::value $values stage2_ma $runs] + [lnasize::spice::value $values stage3_ma $runs]) * 1e-3}]
        }
    }
    list $worst $drawing $result $later
}

# The split of the later stages' fingers between stages 2 and 3 with the
# least noise at slow_hot with the reference at 0.9, of the splits whose
# gain there reaches the target, or the highest gain where none does.
proc lnasize::amplifier::choose {trials} {
    variable gain_target
    set best {}
    foreach trial $trials {
        if {[dict get $trial figures s21_db] >= $gain_target} {
            if {$best eq "" || [dict get $trial figures factor] < [dict get $best figures factor]} {
                set best $trial
            }
        }
    }
    if {$best ne ""} {
        return $best
    }
    foreach trial $trials {
        if {$best eq "" || [dict get $trial figures s21_db] > [dict get $best figures s21_db]} {
            set best $trial
        }
    }
    return $best
}

# The later stages' fingers for a total, split as given.
proc lnasize::amplifier::divided {design total share} {
    set second [expr {max(1, round($total * $share))}]
    dict set design fingers2 $second
    dict set design fingers3 [expr {max(1, $total - $second)}]
}

# One split tried, or the reason why it could not be sized.
proc lnasize::amplifier::share {kit kind stage1 design quality total folder runs share} {
    set trial [divided $design $total $share]
    set label "[dict get $lnasize::amplifier::cells $kind], stages 2 and 3 of [dict get $trial fingers2] and [dict get $trial fingers3] fingers"
    if {[catch {trial $kit $kind $stage1 $trial $quality [file join $folder split-$share] [file join $runs split-$share] $label} result]} {
        return [dict create share $share fingers2 [dict get $trial fingers2] fingers3 [dict get $trial fingers3] problem $result]
    }
    dict set result share $share
}

# Each split of a total of fingers tried, each in a process of its own,
# and the best kept.
proc lnasize::amplifier::tried {kit kind stage1 design quality total splits folder runs} {
    set trials [lnasize::parallel::map [file join $runs jobs] \
        [list lnasize::amplifier::share $kit $kind $stage1 $design $quality $total $folder $runs] $splits]
    set usable [lmap trial $trials {expr {[dict exists $trial problem] ? [continue] : $trial}}]
    if {![llength $usable]} {
        error "no split of $total fingers between stages 2 and 3 could be sized: [join [lmap trial $trials {dict get $trial problem}] {; }]"
    }
    set chosen [choose $usable]
    dict set chosen splits [lmap trial $trials {
        if {[dict exists $trial problem]} {
            list [dict get $trial share] [dict get $trial fingers2] [dict get $trial fingers3] {} {} [dict get $trial problem]
        } else {
            list [dict get $trial share] [dict get $trial fingers2] [dict get $trial fingers3] \
                [dict get $trial figures nf_db] [dict get $trial figures s21_db] ""
        }
    }]
    return $chosen
}

# The points of the prediction: both locked reference currents at every
# corner, and the nominal one at tt.
proc lnasize::amplifier::points {kit} {
    set points {}
    foreach corner [dict get $kit corners] {
        set name [dict get $corner name]
        lappend points [list $name 0.9]
        if {$name eq "tt"} {
            lappend points [list $name 1.0]
        }
        lappend points [list $name 1.1]
    }
    return $points
}

# The written amplifier at each point of the prediction: its devices at
# their operating points in the netlist, the spirals and MIMs as drawn,
# the noise figure at the band centre and each stage's share of it by the
# Friis cascade, and S11, S21 and S22 at their worst over the band.
proc lnasize::amplifier::predict {kit band kind design sizes folder runs} {
    set points [points $kit]
    lnasize::spice::step "[dict get $lnasize::amplifier::cells $kind]: prediction at [llength $points] points" \
        [expr {[llength $points] * (2 + 3 * [dict size [fingers $kind $design]])}]
    foreach part {input_block cex1 cc2 cc3 output_block tank_bypass} {
        dict set design $part [lnasize::stage1::mim_value $kit [dict get $sizes $part]]
    }
    foreach index {1 2} {
        set size [dict get $sizes damp${index}_resistor]
        dict set design damp$index [expr {[lnasize::kit::get $kit damping.sheet] * [dict get $size l] / [dict get $size w]}]
    }
    set results [lnasize::parallel::map [file join $runs jobs] [list lnasize::amplifier::figures $kit $band $kind $design $folder $runs] $points]
    set predictions [dict create]
    foreach point $points result $results {
        dict set predictions {*}$point $result
    }
    return $predictions
}

# The prediction at one corner and reference current.
proc lnasize::amplifier::figures {kit band kind design folder runs point} {
    set f [dict get $band centre]
    lassign $point name scale
    set corner [lnasize::kit::corner $kit $name]
    set data [characterise $kit $kind $design $folder $corner $scale [file join $runs $name-$scale]]
    set drawn [drawn $kit $kind $design $corner]
    set cascade [friis $kind $drawn $data $f]
    set worst {s11_db -1e9 s22_db -1e9}
    set least 1e9
    foreach frequency [lnasize::stage1::band_points $band] {
        set figures [evaluate $kind $drawn $data $frequency]
        foreach key {s11_db s22_db} {
            dict set worst $key [expr {max([dict get $worst $key], [dict get $figures $key])}]
        }
        set least [expr {min($least, [dict get $figures s21_db])}]
    }
    set halved $drawn
    dict set halved ls1 L [expr {[dict get $drawn ls1 L] / 2.0}]
    set fault -1e9
    foreach frequency [lnasize::stage1::band_points $band] {
        set fault [expr {max($fault, [dict get [evaluate $kind $halved $data $frequency] s11_db])}]
    }
    set centre [evaluate $kind $drawn $data $f]
    set point [dict get $data point]
    return [dict create nf_db [dict get $centre nf_db] \
        s11_db [dict get $worst s11_db] s21_db $least s22_db [dict get $worst s22_db] halved_s11_db $fault \
        stages [lmap stage [dict get $cascade stages] {list [dict get $stage factor] [dict get $stage gain]}] \
        shares [dict get $centre shares] \
        currents [lmap device {m1 m2 m3} {dict get $point $device id}] \
        supply [dict get $point supply] reference [dict get $point reference]]
}

# The benches of one amplifier, written with its predictions.
proc lnasize::amplifier::benches {kit band kind predictions folder} {
    variable cells
    set cell [dict get $cells $kind]
    set corners [dict get $kit corners]
    lnasize::stage1::save $folder [deck $kind sp] [lnasize::writer::sp_bench $cell $band]
    set currents {}
    if {[llength $predictions]} {
        set rounded [dict map {name values} $predictions {
            dict map {scale figures} $values {format %.3f [dict get $figures nf_db]}
        }]
        lnasize::stage1::save $folder [deck $kind noise] [lnasize::writer::noise_bench $cell $band $rounded $corners]
        foreach stage {1 2 3} {
            dict set currents $stage [dict map {name values} $predictions {
                dict map {scale figures} $values {format %.5g [expr {[lindex [dict get $figures currents] $stage-1] * 1e3}]}
            }]
        }
    }
    lnasize::stage1::save $folder [deck $kind op] [lnasize::writer::amplifier_op_bench $kit $cell $currents $corners]
    lnasize::stage1::save $folder [deck $kind powerup] [lnasize::writer::powerup_bench $cell 5n 3u 0.1n]
    lnasize::stage1::save $folder [deck $kind powerup_slow] [lnasize::writer::powerup_bench $cell 20u 40u 0.5n]
}

# The sizes file of one amplifier.
proc lnasize::amplifier::record {kind sizes folder} {
    set lines [list "# generated by lnasize size; do not edit"]
    dict for {key value} $sizes {
        lappend lines [list $key [dict map {k v} $value {expr {[string is integer $v] || ![string is double $v] ? $v : [format %.6g $v]}}]]
    }
    lnasize::stage1::save $folder [expr {$kind eq "dualcs" ? "amplifier_sizes.tcl" : "cascode_sizes.tcl"}] [join $lines \n]
}

# Both amplifiers sized beside the input stage. The dual-CS amplifier's
# later stages get the fingers that the budget leaves after the input
# stage, at the input stage's worst power per finger, and the split among
# them is scanned; the total is then corrected from the written cell's
# worst power. The all-cascode reference keeps the input stage's M1, Lg1,
# Ls1 and Cex1, and its later stages' fingers are corrected until it draws
# the dual-CS amplifier's supply current at tt.
proc lnasize::amplifier::size {kit band stage1 budget folder runs} {
    variable splits
    variable cells
    set f [dict get $band centre]
    set tt [lnasize::kit::corner $kit tt]
    set hot [lnasize::kit::corner $kit slow_hot]
    set limit $budget
    set target [expr {$lnasize::stage1::reserve * $budget}]
    set corners [dict get $kit corners]
    set quality [dict create]
    foreach corner $corners table [lnasize::parallel::map [file join $runs quality] [list lnasize::amplifier::table $kit $f] $corners] {
        dict set quality [dict get $corner name] $table
    }
    set drawing [dict get $stage1 drawing]
    set first [dict get $stage1 worst]
    set per [expr {($first - [dict get $stage1 draws $drawing reference]) / [dict get $stage1 fingers]}]
    set total [expr {max(2, int(($target - $first) / $per))}]
    set result [dict create]
    foreach kind {dualcs cascode} {
        set cell [dict get $cells $kind]
        set start [start $kit $kind $stage1 $f]
        set options $splits
        set history {}
        for {set pass 1} {$pass <= 4} {incr pass} {
            set design [tried $kit $kind $stage1 $start $quality $total $options \
                [file join $runs $kind pass-$pass] [file join $runs $kind pass-$pass runs]]
            if {$pass == 1} {
                set scanned [dict get $design splits]
            }
            set options [list [dict get $design share]]
            set sizes [netlist $kit $kind $stage1 $design $folder]
            benches $kit $band $kind {} $folder
            if {$kind eq "dualcs"} {
                lassign [draws $kit $kind $folder [file join $runs $kind pass-$pass draws]] worst where powers later
                lappend history [list $pass $total $worst $where]
                if {$worst <= $limit && abs($worst / $target - 1) < 0.02} break
                # the later stages' power follows their fingers
                set next [expr {max(2, int(round($total * ($target - $worst + $later) / $later)))}]
            } else {
                lnasize::spice::step "$cell: supply current at tt" 1
                set values [bench $kit $kind $folder op $tt [file join $runs $kind pass-$pass tt]]
                set supply [lnasize::spice::value $values supply_ma $runs]
                set wanted [dict get $result dualcs supply]
                lappend history [list $pass $total $supply]
                set later [expr {$supply - [lnasize::spice::value $values stage1_ma $runs] - [lnasize::spice::value $values reference_ma $runs]}]
                if {abs($supply / $wanted - 1) < 0.01} break
                set next [expr {max(2, int(round($total * ($later + $wanted - $supply) / $later)))}]
            }
            if {$next == $total} break
            set total $next
        }
        if {$kind eq "dualcs"} {
            if {$worst > $limit} {
                error "the dual-CS amplifier draws [format %.3f [expr {$worst * 1e3}]] mW at $where, over the budget of [format %.3f [expr {$limit * 1e3}]] mW"
            }
            dict set design worst $worst
            dict set design budget $budget
            dict set design drawing $where
            dict set design powers $powers
            lnasize::spice::step "$cell: supply current at tt" 1
            set values [bench $kit $kind $folder op $tt [file join $runs $kind tt]]
            dict set design supply [lnasize::spice::value $values supply_ma $runs]
        } else {
            dict set design supply $supply
        }
        dict set design history $history
        dict set design splits $scanned
        dict set design sizes $sizes
        dict set design mu [least_mu $kit $kind $folder [file join $runs $kind stability]]
        set predictions [predict $kit $band $kind $design $sizes $folder [file join $runs $kind prediction]]
        dict set design predictions $predictions
        benches $kit $band $kind $predictions $folder
        record $kind $sizes $folder
        dict set result $kind $design
        set total [expr {[dict get $design fingers2] + [dict get $design fingers3]}]
    }
    return $result
}

# The later stages' noise factor at slow_hot with the reference at 0.9,
# as the dual-CS amplifier's prediction gives it: F2 + (F3 - 1) / Ga2.
proc lnasize::amplifier::later {design} {
    lassign [dict get $design predictions slow_hot 0.9 stages] - second third
    lassign $second f2 g2
    expr {$f2 + ([lindex $third 0] - 1.0) / $g2}
}

# The input stage and both amplifiers. The input stage's scan ranks its
# points with a noise factor for the later stages. Once they are sized,
# the scan is ranked again with their own, and where another point would
# win by the spirals' preference of 0.05 dB or more, the input stage and
# the amplifiers are sized again with it, once.
proc lnasize::amplifier::together {kit band budget folder runs} {
    set later {}
    set rounds {}
    for {set round 1} {$round <= 2} {incr round} {
        set stage [lnasize::stage1::size $kit $band $budget $folder [file join $runs round-$round] $later]
        set amplifiers [size $kit $band $stage $budget $folder [file join $runs round-$round amplifiers]]
        set found [later [dict get $amplifiers dualcs]]
        set chosen [dict get $stage chosen]
        set again [lnasize::stage1::ranked [dict get $stage scan] $found]
        set gain [gained [dict get $stage scan] $found $chosen $again]
        lappend rounds [list $round [dict get $stage later] $found $chosen $again $gain]
        if {$gain < $lnasize::stage1::preference} break
        set later $found
    }
    dict set stage rounds $rounds
    list $stage $amplifiers
}

# The cascaded NF in dB that the scan's point again would gain over the
# chosen one with the later stages' noise factor later.
proc lnasize::amplifier::gained {scan later chosen again} {
    set factors [lnasize::stage1::cascaded $scan $later]
    foreach point [list $chosen $again] {
        if {![dict exists $factors $point]} {
            error "the input stage's scan has no point of [lindex $point 0] fingers and [format %.0f [expr {[lindex $point 1] * 1e15}]] fF"
        }
    }
    expr {[lnasize::noise::decibels [dict get $factors $chosen]] - [lnasize::noise::decibels [dict get $factors $again]]}
}

# The least Edwards-Sinsky mu from 0.1 to 20 GHz of the written amplifier
# over the corners with the reference at 0.9 and 1.1, where it falls, from
# its sp bench in ngspice. The sizer's own model holds the devices at the
# band centre only.
proc lnasize::amplifier::least_mu {kit kind folder runs} {
    set points {}
    foreach corner [dict get $kit corners] {
        foreach scale {0.9 1.1} {
            lappend points [list $corner $scale]
        }
    }
    lnasize::spice::step "[dict get $lnasize::amplifier::cells $kind]: mu from 0.1 to 20 GHz at each corner with the reference at 0.9 and 1.1" [llength $points]
    set least {}
    foreach point $points mu [lnasize::parallel::map [file join $runs jobs] [list lnasize::amplifier::mu_at $kit $kind $folder $runs] $points] {
        lassign $point corner scale
        if {$least eq "" || $mu < [lindex $least 0]} {
            set least [list $mu [dict get $corner name] $scale]
        }
    }
    return $least
}

proc lnasize::amplifier::mu_at {kit kind folder runs point} {
    lassign $point corner scale
    set place [file join $runs [dict get $corner name]-$scale]
    lnasize::spice::value [bench $kit $kind $folder sp $corner $place [list ibias_scale $scale]] mu_min $place
}

# Lg1 and Ls1 for an input impedance of 50 ohm at f in view, by Newton
# steps on both inductances, as the input stage is matched, with the
# later stages loading M1's drain.
proc lnasize::amplifier::match {kind design view f} {
    set maker [dict get $view maker]
    set data [dict get $view data]
    set lg [dict get $design lg1_target]
    set ls [dict get $design ls1_target]
    for {set step 0} {$step < 40} {incr step} {
        set z {}
        foreach {dg ds} [list 0 0 [expr {$lg * 1e-3}] 0 0 [expr {$ls * 1e-3}]] {
            dict set design lg1 [{*}$maker lg1 [expr {$lg + $dg}]]
            dict set design ls1 [{*}$maker ls1 [expr {$ls + $ds}]]
            lappend z [lnasize::noise::impedance [whole $kind $design $data] $f in]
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
        lassign [scale [sub $zg $z0] [expr {1.0 / ($lg * 1e-3)}]] ar ai
        lassign [scale [sub $zs $z0] [expr {1.0 / ($ls * 1e-3)}]] br bi
        lassign $error er ei
        set det [expr {$ar * $bi - $ai * $br}]
        if {$det == 0} {
            error "the amplifier's input match has no Newton step"
        }
        set lg [expr {min(max($lg + (-$er * $bi + $ei * $br) / $det, $lg / 2.0), $lg * 2.0)}]
        set ls [expr {min(max($ls + (-$ar * $ei + $ai * $er) / $det, $ls / 2.0), $ls * 2.0)}]
        if {$lg < 0.1e-9 || $ls < 0.02e-9 || $lg > 40e-9 || $ls > 10e-9} {
            error "the amplifier's input match runs away: Lg1 [format %.3g $lg] H, Ls1 [format %.3g $ls] H"
        }
    }
    error "the amplifier's input match did not converge in 40 steps"
}

# The design of a written amplifier from its sizes, with its spirals as
# drawn at corner, for the small-signal model.
proc lnasize::amplifier::from_sizes {kit kind sizes corner f} {
    variable spirals
    set sheet [lnasize::kit::get $kit damping.sheet]
    set design [dict create f $f bias_resistance $lnasize::amplifier::bias_resistance \
        output_shunt [expr {$sheet * [dict get $sizes output_shunt l] / [dict get $sizes output_shunt w]}]]
    foreach part {input_block cex1 cc2 cc3 output_block tank_bypass} {
        dict set design $part [lnasize::stage1::mim_value $kit [dict get $sizes $part]]
    }
    foreach {key size} {feed1 feed_resistor feed2 feed2_resistor feed3 feed3_resistor damp1 damp1_resistor damp2 damp2_resistor} {
        if {[dict exists $sizes $size]} {
            dict set design $key [expr {$sheet * [dict get $sizes $size l] / [dict get $sizes $size w]}]
        }
    }
    foreach index {1 2 3} {
        dict set design fingers$index [dict get $sizes m$index fingers]
    }
    foreach part [dict get $spirals $kind] {
        dict set design geometries $part [dict get $sizes $part]
        dict set design $part [lnasize::stage1::drawn $kit $corner $f [dict get $sizes $part]]
    }
    return $design
}
