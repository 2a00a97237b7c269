source [file join [file dirname [info script]] common.tcl]
namespace import lnasize::complex::*

set kit [lnasize::kit::load sky130]
set band [lnasize::kit::band 2.4]
set design [file join $::home designs sky130_2.4]
set tt [lnasize::kit::corner $kit tt]
set runs [file join $::scratch stage1]
file delete -force $runs

proc report_value {pattern} {
    set text [lnasize::stage1::read_file [file join $::design stage1_report.txt]]
    if {![regexp -line $pattern $text -> value]} {
        error "the report has no line for $pattern"
    }
    return $value
}

# noise factors of the written stage in ngspice at several source impedances
proc measured_factors {impedances} {
    set f [dict get $::band centre]
    set omega [expr {2 * acos(-1) * $f}]
    set lines [list "* stage noise at several source impedances" [lnasize::stage1::cell $::kit $::design $::tt] \
        [lnasize::writer::supplies lna_sky130_stage1] \
        "Vsource source 0 dc 0 ac 1" "Rsource source series 50 noisy=0" "Lsource series middle 1e-15" "Csource middle in 1" \
        "Rfloat in 0 1e12 noisy=0" "Rload out 0 50 noisy=0" ".control"]
    set n 0
    foreach zs $impedances {
        lassign $zs r x
        set l [expr {$x > 0 ? $x / $omega : 1e-15}]
        set c [expr {$x < 0 ? -1.0 / ($omega * $x) : 1.0}]
        lappend lines "alter Rsource = $r" "alter Lsource = $l" "alter Csource = $c" \
            "noise v(out) Vsource lin 1 $f $f" "let factor$n = 1 + inoise_spectrum^2/(4*1.380649e-23*290*$r)" "print factor$n"
        incr n
    }
    lappend lines ".endc" ".end"
    set values [lnasize::spice::run [file join $::runs impedances] [join $lines \n]]
    set n -1
    lmap zs $impedances {lnasize::spice::value $values factor[incr n] $::runs}
}

test stage1-zopt-1 {the input network's optimum impedance against a fit of ngspice runs} -body {
    set impedances {{50 0} {30 20} {80 -30} {40 -40} {70 40} {25 -10}}
    set points {}
    foreach zs $impedances factor [measured_factors $impedances] {
        lassign [inverse $zs] gs bs
        lappend points [list $gs $bs $factor]
    }
    set fit [lnasize::noise::fit $points]
    set measured [inverse [list [dict get $fit gopt] [dict get $fit bopt]]]
    set predicted [list [report_value {optimum source impedance ([-0-9.]+) } ] [report_value {optimum source impedance [-0-9.]+ ([-+0-9.]+)j}]]
    # a factor of 2 in R or a swapped sign of X moves this by more than 25 ohm
    set distance [magnitude [sub $measured $predicted]]
    expr {$distance < 3.0 ? "ok" : "measured $measured, predicted $predicted"}
} -result ok

test stage1-nf-1 {the predicted NF at tt against the ngspice noise bench} -body {
    set values [lnasize::stage1::bench $kit $design stage1_noise $tt [file join $runs noise]]
    set predicted [report_value {^  tt +1\.0 +([0-9.]+) }]
    set measured [dict get $values nf_centre_db]
    expr {abs($measured - $predicted) < 0.15 ? "ok" : "measured $measured, predicted $predicted"}
} -result ok

foreach {name row} {slow_hot 2 fast_cold 3} {
    test stage1-nf-$row "the predicted NF at $name against the ngspice noise bench, within 0.1 dB" -body {
        set corner [lnasize::kit::corner $kit $name]
        set values [lnasize::stage1::bench $kit $design stage1_noise $corner [file join $runs noise-$name]]
        set predicted [report_value "^  $name +1\\.0 +(\[0-9.\]+) "]
        set measured [dict get $values nf_centre_db]
        expr {abs($measured - $predicted) < 0.1 ? "ok" : "measured $measured, predicted $predicted"}
    } -result ok
}

test stage1-corner-1 {a noise bench run at a temperature that no corner has finds no prediction and fails its row} -body {
    set corner [dict replace $tt temp 60]
    set values [lnasize::stage1::bench $kit $design stage1_noise $corner [file join $runs noise-mislabelled]]
    expr {[dict get $values nf_error_db] > 50}
} -result 1

foreach {scale row} {0.9 2 1.1 3} {
    test stage1-corner-$row "the predicted NF at tt with the reference at $scale against the ngspice noise bench, within 0.1 dB" -body {
        set values [lnasize::stage1::bench $kit $design stage1_noise $tt [file join $runs noise-$scale] [list ibias_scale $scale]]
        set predicted [report_value "^  tt +$scale +(\[0-9.\]+) "]
        set measured [dict get $values nf_centre_db]
        list [expr {abs($measured - $predicted) < 0.1 ? "ok" : "measured $measured, predicted $predicted"}] [expr {[dict get $values nf_error_db] < 0.1}]
    } -result {ok 1}
}

test stage1-corner-4 {a noise bench run at a reference current that no prediction has fails its row} -body {
    set values [lnasize::stage1::bench $kit $design stage1_noise $tt [file join $runs noise-scaled] {ibias_scale 1.05}]
    expr {[dict get $values nf_error_db] > 50}
} -result 1

test stage1-s11-1 {the predicted S11 at tt against the ngspice sp bench} -body {
    set values [lnasize::stage1::bench $kit $design stage1_sp $tt [file join $runs sp]]
    set predicted [report_value {^  tt +1\.0 +[0-9.]+ +([-0-9.]+) }]
    set measured [dict get $values s11_max_db]
    # compared as reflection magnitudes, which a swapped band edge or a lost match moves
    set gap [expr {abs(10 ** ($measured / 20.0) - 10 ** ($predicted / 20.0))}]
    expr {$gap < 0.02 ? "ok" : "measured $measured dB, predicted $predicted dB"}
} -result ok

# Ls1 as its lumped model at tt, written out with ideal elements, with its
# inductance scaled, in place of its inductor2 line
proc lumped {scale} {
    edited $::design [file join $::runs lumped-$scale] lna_sky130_stage1.spice [list apply {{scale text} {
        if {![regexp -line {^XLs1 (\S+) (\S+) (\S+) inductor2 w=(\S+) s=(\S+) d=(\S+) nr_r=(\S+)(?: (shield|stack)=1)?$} $text line p1 p2 bulk w s d n kind]} {
            error "the schematic has no Ls1 line"
        }
        set kind [expr {$kind eq "" ? "plain" : $kind}]
        set model [lnasize::spiral::model $::kit $::tt $n $w $s $d [dict get $::band centre] $kind]
        set elements [list \
            "RLs1 $p1 ls1_series [dict get $model Rac]" \
            "LLs1 ls1_series $p2 [expr {[dict get $model L] * $scale}]" \
            "CLs1 $p1 $p2 [dict get $model Cs]" \
            "COx1 $p1 ls1_substrate [dict get $model Cox]" \
            "COx2 $p2 ls1_substrate [dict get $model Cox]" \
            "RSub ls1_substrate $bulk [dict get $model Rsub]"]
        if {[dict get $model Csub] > 0} {
            lappend elements "CSub ls1_substrate $bulk [dict get $model Csub]"
        }
        set elements [join $elements \n]
        string map [list $line $elements] $text
    }} $scale]
}

test stage1-halved-1 {the predicted S11 of the copy with Ls1 halved against ngspice at tt} -body {
    set whole [dict get [lnasize::stage1::bench $kit [lumped 1.0] stage1_sp $tt [file join $runs lumped-whole]] s11_max_db]
    set measured [dict get [lnasize::stage1::bench $kit [lumped 0.5] stage1_sp $tt [file join $runs lumped-halved]] s11_max_db]
    set predicted [report_value {^  tt +1\.0 +[0-9.]+ +[-0-9.]+ +[-0-9.]+ +[0-9.]+ +[0-9.]+ +([-0-9.]+)$}]
    # the lumped Ls1 reproduces the drawn one first, then the halved copy is compared
    set drawn [report_value {^  tt +1\.0 +[0-9.]+ +([-0-9.]+) }]
    set gaps [lmap {a b} [list $whole $drawn $measured $predicted] {expr {abs(10 ** ($a / 20.0) - 10 ** ($b / 20.0))}}]
    expr {[tcl::mathfunc::max {*}$gaps] < 0.02 ? "ok" : "lumped $whole against $drawn dB, halved $measured against $predicted dB"}
} -result ok

test stage1-bias-1 {the bias resistor's noise share against |Zs|^2 / (Rb Rs) at its temperature} -body {
    # at the port side of Lg1 the source is close to 50 ohm, so dF = Rs/Rb T/T0
    set share [report_value {bias resistor adds ([0-9.]+) to the noise factor}]
    set hand [expr {50.0 / 10e3 * 300.15 / 290.0}]
    expr {abs($share / $hand - 1) < 0.15 ? "ok" : "share $share, hand $hand"}
} -result ok

test stage1-current-1 {the replica sets the stage current at tt: the op bench's stage current against the report's M1 current, the loop's own few tens of uA apart} -body {
    set values [lnasize::stage1::bench $kit $design stage1_op $tt [file join $runs op]]
    set reported [report_value {^  tt +1\.0 +[0-9.]+ +[-0-9.]+ +[-0-9.]+ +[0-9.]+ +([0-9.]+) }]
    set measured [dict get $values stage_ma]
    expr {$measured > $reported && $measured - $reported < 0.05 ? "ok" : "measured $measured mA, reported $reported mA"}
} -result ok

test stage1-read-1 {a design that was never sized stops the proof with a clear message} -body {
    lnasize::stage1::bench $kit [file join $runs nothing] stage1_op $tt [file join $runs nothing-op]
} -returnCodes error -match glob -result {cannot read *lna_sky130_stage1.spice: run lnasize size first}

test stage1-report-1 {the report marks the chosen point of the scan and says which NF is which} -body {
    set text [lnasize::stage1::read_file [file join $design stage1_report.txt]]
    set marked [regexp -all -inline -line {^\* +(\d+) +(\d+) } $text]
    regexp -line {W1 [0-9.]+ um in (\d+) fingers} $text -> fingers
    regexp -line {Cex1 ([0-9.]+) fF} $text -> cex1
    # M1 may move from the scan's count to one that a whole replica gives
    set named [expr {[lindex $marked 1] == $fingers || [regexp -line "^Scan .*M1 moved to $fingers fingers" $text]}]
    list [expr {[llength $marked] / 3}] $named [expr {abs([lindex $marked 2] - $cex1) < 1}] \
        [regexp -line {^Scan .*NF is the cascade's} $text] [regexp -line {^Prediction of the stage alone} $text]
} -result {1 1 1 1 1}

test stage1-report-2 {the report's worst-case power against the op bench at every corner, and within the stage's share} -body {
    set most 0.0
    foreach corner [dict get $kit corners] {
        set values [lnasize::stage1::bench $kit $design stage1_op $corner [file join $runs power-[dict get $corner name]] {ibias_scale 1.1}]
        if {[dict get $values power_mw] > $most} {
            set most [dict get $values power_mw]
            set drawing [dict get $corner name]
        }
    }
    set reported [report_value {worst-case power ([0-9.]+) mW}]
    set place [report_value {worst-case power [0-9.]+ mW at (\w+)}]
    set share [report_value {stage's share of ([0-9.]+) mW}]
    list [expr {abs($reported / $most - 1) < 0.002 ? "ok" : "reported $reported, measured $most"}] [expr {$place eq $drawing}] \
        [expr {$most <= $share}] [expr {abs($share - 0.519 * 12) < 1e-3}]
} -result {ok 1 1 1}

# The choice of kind with the stage's figures given by a table of the
# kinds in place, in place of the tuning and the noise analysis.
proc chosen_with {table {excluded {}}} {
    set ::figure_table $table
    rename lnasize::stage1::tuned saved_tuned
    proc lnasize::stage1::tuned {kit f design data low geometries} {
        set key [join [lmap part {lg1 ls1 ld1} {dict get $geometries $part kind}] -]
        set value [expr {[dict exists $::figure_table $key] ? [dict get $::figure_table $key] : 9.0}]
        if {$value eq "mismatched"} {
            return [dict create nf 1.0 s11 -8.0 gain 5.0 problem "S11 -8.0 dB"]
        }
        dict create nf $value s11 -20.0 gain 5.0
    }
    set options [dict create]
    foreach part {lg1 ls1 ld1} {
        foreach kind {plain shield stack} {
            dict set options $part $kind [dict create kind $kind]
        }
    }
    set ::env(LNASIZE_JOBS) 1
    try {
        lindex [lnasize::stage1::choose {} 0 {} {} {} $options {lg1 plain ls1 plain ld1 plain} $excluded [file join $::runs choice]] 0
    } finally {
        unset ::env(LNASIZE_JOBS)
        rename lnasize::stage1::tuned {}
        rename saved_tuned lnasize::stage1::tuned
    }
}

test stage1-choice-1 {each spiral takes the kind of least NF, whichever kind is least} -body {
    list [chosen_with {plain-plain-plain 3.0 shield-plain-plain 2.9 stack-plain-plain 3.1 shield-shield-plain 2.95 shield-stack-plain 2.95 shield-plain-shield 2.8 shield-plain-stack 2.85}] \
         [chosen_with {plain-plain-plain 3.0 shield-plain-plain 3.1 stack-plain-plain 2.9 stack-shield-plain 2.8 stack-stack-plain 2.85 stack-shield-shield 2.9 stack-shield-stack 2.7}]
} -result {{lg1 shield ls1 plain ld1 shield} {lg1 stack ls1 shield ld1 stack}}

test stage1-choice-2 {plain stays unless another kind lowers the NF by 0.05 dB, just past the margin and just inside it} -body {
    list [chosen_with {plain-plain-plain 3.0 shield-plain-plain 2.949 stack-plain-plain 3.1}] \
         [chosen_with {plain-plain-plain 3.0 shield-plain-plain 2.951 stack-plain-plain 3.1}]
} -result {{lg1 shield ls1 plain ld1 plain} {lg1 plain ls1 plain ld1 plain}}

test stage1-choice-3 {a kind that loses the match is not chosen, however low its NF} -body {
    chosen_with {plain-plain-plain 3.0 shield-plain-plain mismatched stack-plain-plain 2.9}
} -result {lg1 stack ls1 plain ld1 plain}

test stage1-choice-4 {no kind that keeps the match stops the sizer with each kind's reason} -body {
    chosen_with {plain-plain-plain mismatched shield-plain-plain mismatched stack-plain-plain mismatched}
} -returnCodes error -result {no kind of Lg1 keeps the match and the gain: plain S11 -8.0 dB, shield S11 -8.0 dB, stack S11 -8.0 dB}

test stage1-choice-6 {an excluded kind is passed over for the next, in either order} -body {
    list [chosen_with {plain-plain-plain 3.0 shield-plain-plain 2.8 stack-plain-plain 2.9} {lg1 {shield unstable}}] \
         [chosen_with {plain-plain-plain 3.0 shield-plain-plain 2.9 stack-plain-plain 2.8} {lg1 {stack unstable}}] \
         [chosen_with {plain-plain-plain 3.0 shield-plain-plain 2.9 stack-plain-plain 2.8} {lg1 {stack unstable shield unstable}}]
} -result {{lg1 stack ls1 plain ld1 plain} {lg1 shield ls1 plain ld1 plain} {lg1 plain ls1 plain ld1 plain}}

test stage1-blame-1 {an unstable stage gives up the kind whose next best costs the least NF, in either order} -body {
    set figures {
        lg1 {plain {nf 3.3} shield {nf 3.0} stack {nf 3.1}}
        ls1 {plain {nf 3.05} shield {nf 3.0} stack {nf 3.2}}
        ld1 {plain {nf 3.0} shield {nf 3.1} stack {nf 3.2}}
    }
    set swapped [dict replace $figures lg1 {plain {nf 3.3} shield {nf 3.0} stack {nf 3.02}}]
    list [lnasize::stage1::blame {lg1 shield ls1 shield ld1 plain} $figures] \
         [lnasize::stage1::blame {lg1 shield ls1 shield ld1 plain} $swapped] \
         [lnasize::stage1::blame {lg1 plain ls1 plain ld1 plain} $figures]
} -result {ls1 lg1 {}}

test stage1-blame-2 {a kind whose others are all rejected is given up last} -body {
    set figures {
        lg1 {plain {nf 3.3 problem {S11 -8 dB}} shield {nf 3.0} stack {nf 3.1 problem {S11 -9 dB}}}
        ls1 {plain {nf 3.5} shield {nf 3.0} stack {nf 3.2}}
        ld1 {plain {nf 3.0} shield {nf 3.1} stack {nf 3.2}}
    }
    lnasize::stage1::blame {lg1 shield ls1 shield ld1 plain} $figures
} -result ls1

test stage1-choice-5 {the report lists three candidates of each spiral, marks one of each, and that one is the choice the rule gives} -body {
    set text [lnasize::stage1::read_file [file join $design stage1_report.txt]]
    set result {}
    foreach part {Lg1 Ls1 Ld1} {
        set rows [regexp -all -inline -line "^(\\*| ) $part +(plain|shield|stack) +\\S+ +\\d+ +\\S+ +\\S+ +\\S+ +\\S+ +\\S+ +\\S+ +(\\S+) +\\S+ +\\S+(  rejected: .*)?$" $text]
        set marked {}
        set valid {}
        foreach {- mark kind nf rejected} $rows {
            if {$mark eq "*"} {
                lappend marked $kind
            }
            if {$rejected eq ""} {
                dict set valid $kind $nf
            }
        }
        set best [lindex [lsort -real -stride 2 -index 1 $valid] 0]
        if {$best ne "plain" && [dict exists $valid plain] && [dict get $valid $best] > [dict get $valid plain] - 0.05} {
            set best plain
        }
        lappend result $part [expr {[llength $rows] / 5}] [llength $marked] [expr {$marked eq $best}]
    }
    set result
} -result {Lg1 3 1 1 Ls1 3 1 1 Ld1 3 1 1}

# least_mu with the sp bench's mu given by a table of corner and scale
proc least_with {table} {
    set ::mu_table $table
    rename lnasize::stage1::bench saved_bench
    proc lnasize::stage1::bench {kit design_folder bench corner folder parameters} {
        list mu_min [dict get $::mu_table [dict get $corner name]-[dict get $parameters ibias_scale]]
    }
    set ::env(LNASIZE_JOBS) 1
    try {
        lnasize::stage1::least_mu $::kit {} [file join $::runs least] test
    } finally {
        unset ::env(LNASIZE_JOBS)
        rename lnasize::stage1::bench {}
        rename saved_bench lnasize::stage1::bench
    }
}

test stage1-mu-1 {the least mu over the corners and reference currents, wherever it falls} -body {
    list [least_with {tt-0.9 1.3 tt-1.1 1.2 slow_hot-0.9 1.4 slow_hot-1.1 1.5 fast_cold-0.9 1.1 fast_cold-1.1 1.05}] \
         [least_with {tt-0.9 0.95 tt-1.1 1.2 slow_hot-0.9 1.4 slow_hot-1.1 1.5 fast_cold-0.9 1.1 fast_cold-1.1 1.05}]
} -result {{1.05 fast_cold 1.1} {0.95 tt 0.9}}

test stage1-mu-2 {the report's least mu against the sp bench at the corner and reference it names} -body {
    set text [lnasize::stage1::read_file [file join $design stage1_report.txt]]
    if {![regexp -line {least mu from 0.1 to 20 GHz in ngspice ([0-9.]+), at (\w+) with the reference at ([0-9.]+)$} $text -> mu name scale]} {
        error "the report has no least mu"
    }
    set values [lnasize::stage1::bench $kit $design stage1_sp [lnasize::kit::corner $kit $name] [file join $runs mu] [list ibias_scale $scale]]
    list [expr {abs([dict get $values mu_min] - $mu) < 1e-3}] [expr {$mu >= 1}]
} -result {1 1}

cleanupTests
