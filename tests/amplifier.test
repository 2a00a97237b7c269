source [file join [file dirname [info script]] common.tcl]
namespace import lnasize::complex::*

set kit [lnasize::kit::load sky130]
set band [lnasize::kit::band 2.4]
set f [dict get $band centre]
set design [file join $::home designs sky130_2.4]
set tt [lnasize::kit::corner $kit tt]
set runs [file join $::scratch amplifier]
file delete -force $runs

# A device of made-up but plausible admittances and noise parameters,
# the same for every device, and spirals of fixed loss, so that the
# arithmetic is tested apart from the kit.
proc made_up {kind} {
    set y {{{0.0002 0.004} {0 -0.0004} {-0.0002 -0.0036}}
           {{0.03 -0.0004} {0.0015 0.002} {-0.0315 -0.0016}}
           {{-0.0302 -0.0036} {-0.0015 -0.0016} {0.0317 0.0052}}}
    set data [dict create kelvin 300.0]
    foreach device {m1 m1c m2 m2c m3 m4} {
        dict set data $device [dict create y $y noise {fmin 1.08 rn 25.0 gopt 0.003 bopt -0.015}]
    }
    set design [dict create input_block 5e-12 bias_resistance 10e3 cex1 50e-15 tank_bypass 10e-12 \
        feed1 22.0 feed2 22.0 feed3 22.0 cc2 2e-12 cc3 2e-12 output_block 0.6e-12 output_shunt 1000.0]
    foreach {part l} {lg1 5e-9 ls1 1e-9 ld1 6e-9 lg2 4e-9 ls2 0.5e-9 ld2 6e-9 ld3 5e-9} {
        dict set design $part [lnasize::stage1::ideal $l 6.0 2.44e9 300.0]
    }
    list $design $data
}

foreach {kind row} {dualcs 1 cascode 2} {
    test amplifier-friis-$row "the Friis cascade of the $kind stages equals the whole amplifier's noise factor" -body {
        lassign [made_up $kind] model data
        set cascade [lnasize::amplifier::friis $kind $model $data 2.44e9]
        set whole [dict get [lnasize::amplifier::evaluate $kind $model $data 2.44e9] factor]
        set gains [lmap stage [dict get $cascade stages] {dict get $stage gain}]
        list [expr {abs([dict get $cascade factor] / $whole - 1) < 1e-9}] [expr {[dict get $cascade factor] > 1.0}] \
            [expr {[lindex $gains 0] > 1.0 && [lindex $gains 1] > 1.0}]
    } -result {1 1 1}
}

test amplifier-friis-3 {the available gain, output impedance and noise factor of a resistive pad, a hand calculation} -body {
    # 25 ohm in series and 75 ohm in shunt, from 50 ohm: half the source's
    # EMF behind 37.5 ohm, so Ga = 0.25 x 50 / 37.5 = 1/3, and a passive
    # pad at 290 K has F = 1 / Ga = 3
    set pad {{R series in mid 25.0 290.0} {R shunt mid 0 75.0 290.0}}
    set result [lnasize::noise::analyse $pad 1e9 in mid]
    set zout [lnasize::noise::impedance [concat $pad {{Y source in 0 {0.02 0.0}}}] 1e9 mid]
    set gain [expr {[abs2 [dict get $result gain]] * 50.0 / [lindex $zout 0]}]
    list [format %.4f [dict get $result factor]] [format %.4f $gain] [format %.4f [lindex $zout 0]]
} -result {3.0000 0.3333 37.5000}

test amplifier-gain-1 {the available gain of the written input stage against |S21|^2 / (1 - |S22|^2) from ngspice at tt} -body {
    # the stage cell from 50 ohm into out, its drawn spirals and its devices
    # at the operating point of the written netlist
    set stage [dict create f $f]
    set sizes [dict create]
    set handle [open [file join $design stage1_sizes.tcl]]
    foreach line [split [read $handle] \n] {
        if {$line eq "" || [string match #* $line]} continue
        dict set sizes [lindex $line 0] [lindex $line 1]
    }
    close $handle
    foreach {key value} {input_block 0 cex1 0 output_block 0 tank_bypass 0} {
        dict set stage $key [lnasize::stage1::mim_value $kit [dict get $sizes $key]]
    }
    dict set stage bias_resistance $lnasize::stage1::bias_resistance
    dict set stage output_shunt $lnasize::stage1::output_shunt
    dict set stage feed_resistance [lnasize::stage1::feed_resistance [dict get [lnasize::stage1::drawn $kit $tt $f [dict get $sizes ld1]] L]]
    foreach part {lg1 ls1 ld1} {
        dict set stage $part [lnasize::stage1::drawn $kit $tt $f [dict get $sizes $part]]
    }
    lassign [lnasize::stage1::corner_design $kit $stage $sizes $tt 1.0 $design [file join $runs gain]] drawn data
    set elements [lnasize::stage1::without [lnasize::stage1::circuit $drawn $data] load]
    set result [lnasize::noise::analyse $elements $f in out]
    set zout [lnasize::noise::impedance [concat $elements {{Y source in 0 {0.02 0.0}}}] $f out]
    set model [expr {10 * log10([abs2 [dict get $result gain]] * 50.0 / [lindex $zout 0])}]
    set lines [list "* available gain of the stage" [lnasize::stage1::cell $kit $design $tt] [lnasize::writer::supplies lna_sky130_stage1] \
        [lnasize::writer::ports] ".control" "sp lin 1 $f $f 0" \
        "let available_db = 10*log10(mag(s_2_1)^2/(1 - mag(s_2_2)^2))" "print available_db" ".endc" ".end"]
    set measured [dict get [lnasize::spice::run [file join $runs gain ngspice] [join $lines \n]] available_db]
    # a factor of 2 is 3 dB
    expr {abs($model - $measured) < 0.5 ? "ok" : "model $model dB, ngspice $measured dB"}
} -result ok

proc trial {share nf gain} {
    dict create share $share figures [dict create factor [expr {10 ** ($nf / 10.0)}] nf_db $nf s21_db $gain]
}

test amplifier-choose-1 {of the splits that reach the gain, the least NF, in either order} -body {
    set a [trial 0.4 4.10 19.0]
    set b [trial 0.5 4.05 18.5]
    list [dict get [lnasize::amplifier::choose [list $a $b]] share] [dict get [lnasize::amplifier::choose [list $b $a]] share]
} -result {0.5 0.5}

test amplifier-choose-2 {a split just under the gain target loses to one over it with more noise} -body {
    set a [trial 0.4 4.10 18.01]
    set b [trial 0.5 3.90 17.99]
    list [dict get [lnasize::amplifier::choose [list $a $b]] share] [dict get [lnasize::amplifier::choose [list $b $a]] share]
} -result {0.4 0.4}

test amplifier-choose-3 {where no split reaches the gain, the highest gain, in either order} -body {
    set a [trial 0.4 4.10 16.0]
    set b [trial 0.5 3.90 17.0]
    list [dict get [lnasize::amplifier::choose [list $a $b]] share] [dict get [lnasize::amplifier::choose [list $b $a]] share]
} -result {0.5 0.5}

test amplifier-later-1 {the later stages' noise factor is F2 + (F3 - 1) / Ga2, a hand calculation} -body {
    set sized [dict create predictions [dict create slow_hot [dict create 0.9 [dict create stages {{2.2 6.0} {3.0 4.0} {2.2 7.0}}]]]]
    format %.4f [lnasize::amplifier::later $sized]
} -result 3.3000

test amplifier-ranked-1 {the scan ranked again picks the least cascade and skips the unusable, in either order} -body {
    # 2.0 + (3 - 1)/5 = 2.4 against 2.1 + (3 - 1)/8 = 2.35
    set a {24 50e-15 text {factor 2.0 gain 5.0 usable 1}}
    set b {32 100e-15 text {factor 2.1 gain 8.0 usable 1}}
    set c {48 100e-15 text {factor 1.5 gain 20.0 usable 0}}
    list [lnasize::stage1::ranked [list $a $b $c] 3.0] [lnasize::stage1::ranked [list $c $b $a] 3.0] \
        [lnasize::stage1::ranked [list $a $b] 1.0]
} -result {{32 100e-15} {32 100e-15} {24 50e-15}}

test amplifier-gained-1 {the NF that another point of the scan gains, a hand calculation, and a point that the scan lacks} -body {
    # 2.1 + 2/8 = 2.35 against 2.0 + 2/5 = 2.4: 10 log10(2.4/2.35) = 0.0914 dB
    set scan {{24 50e-15 text {factor 2.0 gain 5.0 usable 1}} {32 100e-15 text {factor 2.1 gain 8.0 usable 1}}}
    list [format %.4f [lnasize::amplifier::gained $scan 3.0 {24 50e-15} {32 100e-15}]] \
        [format %.4f [lnasize::amplifier::gained $scan 3.0 {32 100e-15} {24 50e-15}]] \
        [catch {lnasize::amplifier::gained $scan 3.0 {24 50e-15} {48 50e-15}}]
} -result {0.0914 -0.0914 1}

test amplifier-predicted-1 {a report with no prediction table stops the proof} -setup {
    file mkdir $runs
    set path [file join $runs garbled_report.txt]
    set handle [open $path w]
    puts $handle "Prediction\n  tt 1.0 four.1 -12 20 -15"
    close $handle
} -body {
    lnasize::proof::predicted $path
} -returnCodes error -match glob -result {*holds no prediction table}

test amplifier-predicted-2 {a missing report stops the proof} -body {
    lnasize::proof::predicted [file join $runs no_report.txt]
} -returnCodes error -match glob -result {cannot read *}

test amplifier-parallel-1 {children's results come back in order, and a failing child stops the whole with its message} -body {
    set good [lnasize::parallel::map [file join $runs parallel] {::tcl::mathop::* 2} {3 1.5 7}]
    set code [catch {lnasize::parallel::map [file join $runs parallel] {error} {first second}} message]
    list $good $code $message
} -result {{6 3.0 14} 1 {first; second}}

test amplifier-parallel-2 {a garbled job count stops} -setup {
    set ::env(LNASIZE_JOBS) two
} -body {
    lnasize::parallel::jobs
} -cleanup {
    unset ::env(LNASIZE_JOBS)
} -returnCodes error -match glob -result {*whole number*}

foreach {kind row} {dualcs 1 cascode 2} {
    test amplifier-netlist-$row "the $kind cell holds kit devices and inductor2 lines only" -body {
        set cell [dict get $lnasize::amplifier::cells $kind]
        set text [lnasize::stage1::read_file [file join $design $cell.spice]]
        set bad {}
        foreach line [split $text \n] {
            if {$line eq "" || [string match {[*.]*} $line]} continue
            if {![regexp {^X\S+ .* (sky130_fd_pr__\w+|inductor2) } "$line "]} {
                lappend bad $line
            }
        }
        set bad
    } -result {}
}

foreach {kind row} {dualcs 1 cascode 2} {
    test amplifier-current-$row "the $kind op bench's stage currents against the supply's, a second measurement" -body {
        # the stages draw all of the supply current less the reference and
        # the bias network's few tens of microamperes
        set values [lnasize::amplifier::bench $kit $kind $design op $tt [file join $runs current-$kind]]
        set stages [expr {[dict get $values stage1_ma] + [dict get $values stage2_ma] + [dict get $values stage3_ma]}]
        set rest [expr {[dict get $values supply_ma] - [dict get $values reference_ma] - $stages}]
        expr {$rest > 0 && $rest < 0.2 ? "ok" : "stages $stages mA, the rest $rest mA"}
    } -result ok
}

test amplifier-moved-1 {a device moved to twice the frequency keeps its conductances and doubles its susceptances} -body {
    set data [dict create kelvin 300.0 m1 [dict create y {{{0.001 0.004} {0 -0.0004}} {{0.03 -0.0004} {0.0015 0.002}}} noise {}]]
    dict get [lnasize::amplifier::moved $data 2e9 4e9] m1 y
} -result {{{0.001 0.008} {0 -0.0008}} {{0.03 -0.0008} {0.0015 0.004}}}

# the written amplifier's sizes, as the writer took them
proc written_sizes {kind} {
    set sizes [dict create]
    set handle [open [file join $::design [expr {$kind eq "dualcs" ? "amplifier_sizes.tcl" : "cascode_sizes.tcl"}]]]
    foreach line [split [read $handle] \n] {
        if {$line eq "" || [string match #* $line]} continue
        dict set sizes [lindex $line 0] [lindex $line 1]
    }
    close $handle
    return $sizes
}

test amplifier-stability-1 {the model's S11 below the band against the dual-CS amplifier's sp bench at fast_cold with the reference at 1.1} -body {
    set corner [lnasize::kit::corner $kit fast_cold]
    set model [lnasize::amplifier::from_sizes $kit dualcs [written_sizes dualcs] $corner $f]
    set data [lnasize::amplifier::characterise $kit dualcs $model $::design $corner 1.1 [file join $runs stability] 0]
    set gaps {}
    foreach fraction {0.55 0.65 0.75} {
        set frequency [expr {$f * $fraction}]
        set moved [lnasize::amplifier::moved $data $f $frequency]
        dict for {device values} $moved {
            if {[dict exists $values y]} {
                dict set moved $device noise {fmin 1.1 rn 20.0 gopt 0.004 bopt -0.02}
            }
        }
        set z [lnasize::noise::impedance [lnasize::amplifier::whole dualcs $model $moved] $frequency in]
        set predicted [magnitude [lnasize::noise::reflection $z]]
        set lines [list "* S11 below the band" [lnasize::amplifier::cell $kit $::design lna_sky130 $corner] \
            [lnasize::writer::supplies lna_sky130] ".param ibias_scale=1.1" [lnasize::writer::ports] ".control" \
            "sp lin 1 $frequency $frequency 0" "let reflection = mag(s_1_1)" "print reflection" ".endc" ".end"]
        set measured [dict get [lnasize::spice::run [file join $runs stability-$fraction] [join $lines \n]] reflection]
        lappend gaps [expr {abs($predicted - $measured)}]
    }
    # the model reads within 0.006 of ngspice here, and with the devices'
    # susceptances left at their band-centre values it misses by 0.04
    expr {[tcl::mathfunc::max {*}$gaps] < 0.02 ? "ok" : "gaps $gaps"}
} -result ok

foreach {kind row} {dualcs 1 cascode 2} {
    test amplifier-nf-$row "the predicted NF of the $kind amplifier at tt against its ngspice noise bench" -body {
        set values [lnasize::amplifier::bench $kit $kind $design noise $tt [file join $runs noise-$kind]]
        set predicted [dict get [lnasize::proof::predicted [file join $design [expr {$kind eq "dualcs" ? "amplifier_report.txt" : "cascode_report.txt"}]]] tt 1.0 nf_max_db]
        set measured [dict get $values nf_centre_db]
        expr {abs($measured - $predicted) < 0.15 ? "ok" : "measured $measured, predicted $predicted"}
    } -result ok
}

cleanupTests
