namespace eval lnasize::device {
    variable columns {vgs id gm gds cgs cgd cdb}
    variable boltzmann 1.380649e-23
    variable reference 290.0
    # Small-signal values come from Y parameters at this frequency, where
    # the model is still quasi-static.
    variable quasistatic 1e6
    # The ideal DC blocks and chokes of the noise bench, in farads and
    # henries. A block far larger than this makes the circuit matrix badly
    # scaled at the band and costs digits in the noise figures.
    variable block 1e-6
    variable choke 1.0
    # One device line stays narrower than this, in metres. Device lines
    # carry w in metres, signoff and spice::for_ngspice rewrite it into
    # microns only below this width, and ngspice finds no model bin for a
    # line left in metres.
    variable widest 1e-3
}

proc lnasize::device::finite {value} {
    expr {[regexp "^$lnasize::spice::number\$" $value] && abs($value) < 1e300}
}

proc lnasize::device::positive {what value} {
    if {![finite $value]} {
        error "$what '$value' is not a number"
    }
    if {$value <= 0} {
        error "$what must be above zero, not $value"
    }
    return $value
}

proc lnasize::device::whole {what value} {
    positive $what $value
    if {$value != int($value)} {
        error "$what must be a whole number, not $value"
    }
    expr {int($value)}
}

# The fewest copies of a device, a divisor of its finger count, that leave
# each copy narrower than widest in total.
proc lnasize::device::copies {fingers width} {
    variable widest
    set fingers [whole "finger count" $fingers]
    positive "finger width" $width
    for {set copies 1} {$copies <= $fingers} {incr copies} {
        # the width as the device line writes it
        if {$fingers % $copies == 0 && [format %.10g [expr {$fingers / $copies * $width}]] < $widest} {
            return $copies
        }
    }
    error "a finger of [format %.6g [expr {$width * 1e6}]] um is [format %.6g [expr {$widest * 1e3}]] mm or wider, so no copy of the device is under that"
}

# Instance parameters for fingers of one width. Drain and source diffusions
# follow the rule of the kit's schematic symbol: strips of the kit's
# diffusion length beside each finger, drains on the inner strips, unless
# the strip counts are given. Areas and perimeters are written in the
# model's own scale, because signoff and spice::for_ngspice rewrite only w
# and l. A device as wide as widest or wider is written as m copies of a
# narrower one, with the width, strips, areas and perimeters of one copy.
proc lnasize::device::parameters {kit fingers width {drains {}} {sources {}}} {
    set copies [copies $fingers $width]
    set fingers [expr {[whole "finger count" $fingers] / $copies}]
    if {$drains eq ""} {
        set drains [expr {($fingers + 1) / 2}]
        set sources [expr {($fingers + 2) / 2}]
    }
    set length [lnasize::kit::get $kit nmos.diffusion]
    set scale [lnasize::kit::get $kit models.scale]
    set area [expr {$width * $length / ($scale * $scale)}]
    set perimeter [expr {2.0 * ($width + $length) / $scale}]
    set text [format "w=%.10g l=%.10g nf=%d ad=%.10g as=%.10g pd=%.10g ps=%.10g" \
        [expr {$fingers * $width}] [lnasize::kit::get $kit nmos.length] $fingers \
        [expr {$drains * $area}] [expr {$sources * $area}] \
        [expr {$drains * $perimeter}] [expr {$sources * $perimeter}]]
    if {$copies > 1} {
        append text " m=$copies"
    }
    return $text
}

proc lnasize::device::instance {kit name drain gate source bulk fingers width} {
    join [list $name $drain $gate $source $bulk [lnasize::kit::get $kit nmos.model] [parameters $kit $fingers $width]]
}

# Two copies of the device at one bias, one driven at the gate and one at
# the drain, for the terminal Y parameters with source and bulk at ground.
proc lnasize::device::pair {kit parameters vgs vds} {
    set model [lnasize::kit::get $kit nmos.model]
    return "xprobegate probegd probegg 0 0 $model $parameters
vprobegg probegg 0 dc $vgs ac 1
vprobegd probegd 0 dc $vds
xprobedrain probedd probedg 0 0 $model $parameters
vprobedg probedg 0 dc $vgs
vprobedd probedd 0 dc $vds ac 1"
}

# Control lines that set gm, gds, cgs, cgd and cdb of the pair into the
# vectors that target names, %s standing for each name. The model's own
# operating-point values (@m[gm], @m[cgs] and so on) are not used: they
# belong to the internal nodes behind the diffusion resistance rsh * nrd,
# which takes about 2 % off the terminal gm of a 5 um finger, and BSIM4
# gives its capacitances as charge derivatives without the overlap parts.
# From the Y parameters, cgs = Im(Y11 + Y12) / w holds gate to source and
# bulk, cgd = -Im(Y12) / w, and cdb = Im(Y22 + Y12) / w holds drain to
# source and bulk.
proc lnasize::device::probe {{target %s}} {
    variable quasistatic
    set lines [list "ac lin 1 $quasistatic $quasistatic" "let omega = 2 * pi * $quasistatic"]
    foreach {name expression} {
        gm {real(-i(vprobegd))}
        gds {real(-i(vprobedd))}
        cgs {imag(-i(vprobegg) - i(vprobedg)) / omega}
        cgd {imag(i(vprobedg)) / omega}
        cdb {imag(-i(vprobedd) - i(vprobedg)) / omega}
    } {
        lappend lines "let [format $target $name] = $expression"
    }
    join $lines \n
}

proc lnasize::device::deck {kit corner title body} {
    lnasize::spice::for_ngspice $kit "* $title\n[lnasize::spice::header $kit $corner]\n$body\n.end"
}

proc lnasize::device::supply {corner} {
    positive "supply of corner [dict get $corner name]" [dict get $corner vdd]
}

# One finger of the given width at a fixed drain voltage over a grid of
# gate voltages. The finger has the diffusion share of a finger inside a
# long array (half of each strip beside it), so that the table scales with
# the finger count; with -fingers N, the figures are those of N fingers
# divided by N. Returns a dict of columns: vgs, id, gm, gds, cgs, cgd and
# cdb, in volts, amperes, siemens and farads.
proc lnasize::device::sweep {kit corner folder args} {
    set options [dict create -width 5e-6 -fingers 1 -vds [supply $corner] -from 0.3 -to 1.2 -step 0.01]
    if {[llength $args] % 2} {
        error "option '[lindex $args end]' has no value"
    }
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            error "unknown option '$name': known options are [join [dict keys $options] {, }]"
        }
        dict set options $name $value
    }
    dict with options {}
    positive "finger width" ${-width}
    set fingers [whole "finger count" ${-fingers}]
    positive "drain voltage" ${-vds}
    positive "gate step" ${-step}
    foreach name {-from -to} {
        if {![finite [dict get $options $name]]} {
            error "gate voltage $name '[dict get $options $name]' is not a number"
        }
    }
    set points [expr {int(round((${-to} - ${-from}) / ${-step})) + 1}]
    if {$points < 2 || $points > 2000} {
        error "gate sweep from ${-from} to ${-to} V in steps of ${-step} V has $points points: it needs 2 to 2000"
    }
    if {$fingers == 1} {
        set parameters [parameters $kit 1 ${-width} 0.5 0.5]
    } else {
        set parameters [parameters $kit $fingers ${-width}]
    }
    set body "[pair $kit $parameters ${-from} ${-vds}]
.control
let vgs = ${-from} + ${-step} * vector($points)
let id = vgs * 0
let gm = vgs * 0
let gds = vgs * 0
let cgs = vgs * 0
let cgd = vgs * 0
let cdb = vgs * 0
let point = 0
while point < $points
alter vprobegg dc = vgs\[point\]
alter vprobedg dc = vgs\[point\]
op
let const.id\[point\] = -i(vprobegd)
[probe {const.%s[point]}]
let point = point + 1
end
setplot const
setscale vgs
set wr_singlescale
set wr_vecnames
wrdata sweep.txt id gm gds cgs cgd cdb
print point
.endc"
    set values [lnasize::spice::run $folder [deck $kit $corner "finger sweep" $body]]
    set done [lnasize::spice::value $values point $folder]
    if {$done != $points} {
        error "ngspice in $folder swept $done of $points gate voltages"
    }
    set table [read [file join $folder sweep.txt]]
    set found [llength [dict get $table vgs]]
    if {$found != $points} {
        error "[file join $folder sweep.txt] holds $found rows, not $points"
    }
    set row 0
    foreach vgs [dict get $table vgs] {
        set wanted [expr {${-from} + $row * ${-step}}]
        if {abs($vgs - $wanted) > 1e-9} {
            error "[file join $folder sweep.txt] row [expr {$row + 1}] is at vgs = $vgs, not $wanted"
        }
        incr row
    }
    # a point that ngspice skipped would stay at the zero it was filled with
    foreach name {id gm cgs cgd} {
        set row 0
        foreach value [dict get $table $name] {
            if {$value <= 0} {
                error "[file join $folder sweep.txt] has $name = $value at vgs = [lindex [dict get $table vgs] $row]"
            }
            incr row
        }
    }
    if {$fingers > 1} {
        foreach name {id gm gds cgs cgd cdb} {
            dict set table $name [lmap value [dict get $table $name] {expr {$value / $fingers}}]
        }
    }
    return $table
}

proc lnasize::device::write {table path} {
    variable columns
    foreach name $columns {
        if {![dict exists $table $name]} {
            error "device table has no column $name"
        }
    }
    set count [llength [dict get $table vgs]]
    foreach name $columns {
        if {[llength [dict get $table $name]] != $count} {
            error "device table column $name has [llength [dict get $table $name]] rows, vgs has $count"
        }
    }
    set lines [list [join $columns " "]]
    for {set row 0} {$row < $count} {incr row} {
        lappend lines [join [lmap name $columns {format %.10g [lindex [dict get $table $name] $row]}] " "]
    }
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

proc lnasize::device::read {path} {
    variable columns
    set table [parse $path $columns "device table"]
    set previous {}
    foreach vgs [dict get $table vgs] {
        if {$previous ne "" && $vgs <= $previous} {
            error "device table $path: vgs does not rise at $vgs"
        }
        set previous $vgs
    }
    return $table
}

# A table of whitespace-separated numbers under one line of column names,
# as write and ngspice's wrdata leave it. Every line must parse and the
# file must end in a newline, so that a file cut short inside its last line
# does not read as a shorter number.
proc lnasize::device::parse {path required what} {
    if {![file readable $path]} {
        error "cannot read $what $path"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    if {![string match *\n $text]} {
        error "$what $path does not end in a newline: it is cut short"
    }
    set lines [lmap line [split [string trimright $text \n] \n] {string trim $line}]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $required {
        if {$name ni $names} {
            error "$what $path has no column $name"
        }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$what $path names a column twice"
    }
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$what $path line $number has [llength $fields] fields, not [llength $names]"
        }
        foreach name $names value $fields {
            if {![finite $value]} {
                error "$what $path line $number has '$value' for $name"
            }
            dict lappend table $name $value
        }
    }
    if {[llength $lines] < 2} {
        error "$what $path has no rows"
    }
    return $table
}

# Drain current and terminal small-signal values of fingers at one bias.
proc lnasize::device::smallsignal {kit corner folder fingers width vgs vds} {
    positive "gate voltage" $vgs
    positive "drain voltage" $vds
    set body "[pair $kit [parameters $kit $fingers $width] $vgs $vds]
.control
op
let id = -i(vprobegd)
print id
[probe]
print gm gds cgs cgd cdb
.endc"
    set values [lnasize::spice::run $folder [deck $kit $corner "device at one bias" $body]]
    set result [dict create]
    foreach name {id gm gds cgs cgd cdb} {
        dict set result $name [lnasize::spice::value $values $name $folder]
    }
    foreach name {id gm cgs} {
        if {[dict get $result $name] <= 0} {
            error "ngspice in $folder gives $name = [dict get $result $name]"
        }
    }
    return $result
}

# Noise factors of the common-source device at frequency f for series
# source impedances {R X} (ohm). The source resistor is noiseless, so the
# input-referred noise gives F = 1 + inoise^2 / (4 k 290 R) at any circuit
# temperature. Each reactance is one inductor and one DC block in series,
# both set exactly; the first impedance is written into the deck and the
# rest are reached by alter.
proc lnasize::device::factors {kit corner folder fingers width vgs vds f impedances} {
    variable block
    variable choke
    variable boltzmann
    variable reference
    positive "gate voltage" $vgs
    positive "drain voltage" $vds
    positive frequency $f
    if {![llength $impedances]} {
        error "noise factors need at least one source impedance"
    }
    set omega [expr {2.0 * acos(-1) * $f}]
    set elements {}
    foreach impedance $impedances {
        if {[llength $impedance] != 2} {
            error "source impedance '$impedance' is not {resistance reactance}"
        }
        lassign $impedance resistance reactance
        positive "source resistance" $resistance
        if {![finite $reactance]} {
            error "source reactance '$reactance' is not a number"
        }
        if {$reactance > 0} {
            set capacitance $block
            set inductance [expr {($reactance + 1.0 / ($omega * $capacitance)) / $omega}]
        } else {
            set inductance 1e-12
            set capacitance [expr {1.0 / ($omega * ($omega * $inductance - $reactance))}]
        }
        lappend elements [list $resistance $inductance $capacitance]
    }
    lassign [lindex $elements 0] resistance inductance capacitance
    set parameters [parameters $kit $fingers $width]
    set body "vsource source 0 dc 0 ac 1
rsource source series r=$resistance noisy=0
lsource series block $inductance
csource block gate $capacitance
lgate gate bias $choke
vgate bias 0 dc $vgs
[instance $kit xdevice drain gate 0 0 $fingers $width]
ldrain drain supply $choke
vdrain supply 0 dc $vds
cload drain out $block
rload out 0 r=50 noisy=0
[pair $kit $parameters $vgs $vds]
.control
op
let id = -i(vdrain)
print id
[probe]
print gm cgs cgd"
    set index 0
    foreach element $elements {
        lassign $element resistance inductance capacitance
        if {$index} {
            append body "\nalter rsource = $resistance\nalter lsource = $inductance\nalter csource = $capacitance"
        }
        append body "\nnoise v(out) vsource lin 1 $f $f\nlet noise_$index = inoise_spectrum\nprint noise_$index"
        incr index
    }
    append body "\n.endc"
    set values [lnasize::spice::run $folder [deck $kit $corner "device noise" $body]]
    set result [dict create]
    foreach name {id gm cgs cgd} {
        dict set result $name [lnasize::spice::value $values $name $folder]
    }
    set list {}
    set index 0
    foreach impedance $impedances {
        set density [lnasize::spice::value $values noise_$index $folder]
        if {$density <= 0} {
            error "ngspice in $folder gives input noise $density for source impedance $impedance"
        }
        lappend list [expr {1.0 + $density * $density / (4.0 * $boltzmann * $reference * [lindex $impedance 0])}]
        incr index
    }
    dict set result factors $list
    return $result
}

# Source admittances on a 3 x 3 grid around g + jb: conductances g/spread,
# g and g*spread, susceptances b - g*reach, b and b + g*reach.
proc lnasize::device::grid {g b spread reach} {
    set points {}
    foreach gs [list [expr {$g / $spread}] $g [expr {$g * $spread}]] {
        foreach bs [list [expr {$b - $g * $reach}] $b [expr {$b + $g * $reach}]] {
            lappend points [list $gs $bs]
        }
    }
    return $points
}

proc lnasize::device::impedances {admittances} {
    lmap admittance $admittances {
        lassign $admittance g b
        set square [expr {$g * $g + $b * $b}]
        list [expr {$g / $square}] [expr {-$b / $square}]
    }
}

# Fit of the noise parameters to factors at the given source admittances.
# The admittances are taken about the grid centre gc + jbc and divided by
# gc before the fit, so that its four unknowns are of one size; F does not
# change under that shift and scaling when Rn and Yopt follow them.
proc lnasize::device::fit {admittances factors gc bc} {
    set points {}
    foreach admittance $admittances factor $factors {
        lassign $admittance gs bs
        lappend points [list [expr {$gs / $gc}] [expr {($bs - $bc) / $gc}] $factor]
    }
    set scaled [lnasize::noise::fit $points]
    dict create \
        fmin [dict get $scaled fmin] \
        rn [expr {[dict get $scaled rn] / $gc}] \
        gopt [expr {[dict get $scaled gopt] * $gc}] \
        bopt [expr {[dict get $scaled bopt] * $gc + $bc}] \
        residual [dict get $scaled residual]
}

# The four noise parameters of the common-source device at frequency f,
# from the kit model's own noise sources: Fmin (a factor), Rn (ohm), Gopt
# and Bopt (siemens), with the drain current, gm and cgs at that bias and
# the fit's largest relative misfit of F. The first fit takes a wide grid
# around Yopt = w Cgg (0.1 - j), where a device with little loss has its
# optimum; the second takes a narrow grid around the first fit's optimum.
proc lnasize::device::noise {kit corner folder fingers width vgs vds f} {
    positive frequency $f
    set omega [expr {2.0 * acos(-1) * $f}]
    set bare [smallsignal $kit $corner [file join $folder smallsignal] $fingers $width $vgs $vds]
    set cgg [expr {[dict get $bare cgs] + [dict get $bare cgd]}]
    set gc [expr {0.1 * $omega * $cgg}]
    set bc [expr {-$omega * $cgg}]
    set admittances [grid $gc $bc 3.0 3.0]
    set coarse [factors $kit $corner [file join $folder coarse] $fingers $width $vgs $vds $f [impedances $admittances]]
    set first [fit $admittances [dict get $coarse factors] $gc $bc]
    set gc [dict get $first gopt]
    set bc [dict get $first bopt]
    set admittances [grid $gc $bc 2.0 1.0]
    set fine [factors $kit $corner [file join $folder fine] $fingers $width $vgs $vds $f [impedances $admittances]]
    set result [fit $admittances [dict get $fine factors] $gc $bc]
    if {[dict get $result fmin] < 1.0} {
        error "noise fit in [file join $folder fine] gives Fmin = [dict get $result fmin], under 1"
    }
    set lines [list "gs bs factor"]
    foreach admittance $admittances factor [dict get $fine factors] {
        lappend lines [format "%.10g %.10g %.10g" {*}$admittance $factor]
    }
    lappend lines "residual [format %.3g [dict get $result residual]]"
    set handle [open [file join $folder fine fit.txt] w]
    puts $handle [join $lines \n]
    close $handle
    foreach name {id gm cgs} {
        dict set result $name [dict get $fine $name]
    }
    return $result
}

# The noise factor from the noise parameters at source admittance gs + jbs.
proc lnasize::device::factor {parameters gs bs} {
    dict with parameters {}
    expr {$fmin + $rn / $gs * (($gs - $gopt) ** 2 + ($bs - $bopt) ** 2)}
}

# The gate voltage at which fingers draw drain current id at drain voltage
# vds, from a DC sweep of the gate from 0 to the corner's supply in 1 mV
# steps, read between the two nearest points.
proc lnasize::device::bias {kit corner folder fingers width id vds} {
    positive "drain current" $id
    positive "drain voltage" $vds
    set vdd [supply $corner]
    set body "[instance $kit xdevice drain gate 0 0 $fingers $width]
vgate gate 0 dc 0
vdrain drain 0 dc $vds
.control
dc vgate 0 $vdd 1e-3
let gate = v(gate)
let current = -i(vdrain)
setscale gate
set wr_singlescale
set wr_vecnames
wrdata bias.txt current
let points = length(current)
print points
.endc"
    set values [lnasize::spice::run $folder [deck $kit $corner "gate voltage for a drain current" $body]]
    set path [file join $folder bias.txt]
    set table [parse $path {gate current} "ngspice table"]
    set gates [dict get $table gate]
    set currents [dict get $table current]
    if {[llength $gates] != [lnasize::spice::value $values points $folder] || [llength $gates] < 2} {
        error "$path holds [llength $gates] rows, not the [lnasize::spice::value $values points $folder] that ngspice swept"
    }
    set what "[whole {finger count} $fingers] fingers of [format %.4g [expr {$width * 1e6}]] um at vds = $vds V"
    if {$id > [lindex $currents end]} {
        error "drain current $id A is out of reach of $what: the most, at vgs = [lindex $gates end] V, is [format %.4g [lindex $currents end]] A"
    }
    if {$id < [lindex $currents 0]} {
        error "drain current $id A is under the leakage of $what, [format %.4g [lindex $currents 0]] A"
    }
    for {set row 1} {$row < [llength $currents]} {incr row} {
        set high [lindex $currents $row]
        if {$high >= $id} {
            set low [lindex $currents $row-1]
            set start [lindex $gates $row-1]
            if {$high <= $low} {
                error "$path: drain current does not rise at vgs = [lindex $gates $row] V"
            }
            return [expr {$start + ([lindex $gates $row] - $start) * ($id - $low) / ($high - $low)}]
        }
    }
}
