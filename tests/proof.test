source [file join [file dirname [info script]] common.tcl]

set kit [lnasize::kit::load sky130]
set band [lnasize::kit::band 2.4]
set cases [file join $::home tests cases proof]
set design [file join $::home designs sky130_2.4]
set runs [file join $::scratch proof]
file delete -force $runs

proc rows_of {name} {
    lnasize::proof::rows [file join $::cases $name] lna_sky130_stage1
}

test proof-rows-1 {the stage's rows are read from the project's signoff configuration} -body {
    lmap row [lnasize::proof::rows [file join $::home signoff lna_sky130.toml] lna_sky130_stage1] {
        list [dict get $row name] [dict get $row bench] [dict get $row stretch]
    }
} -result {{stage1_s11 stage1_sp false} {stage1_nf_prediction stage1_noise false} {stage1_nf stage1_noise false} {stage1_nf_centre stage1_noise true} {stage1_gain stage1_sp true} {stage1_power stage1_op true} {stage1_supply_s11 stage1_supply false} {stage1_supply_mu stage1_supply false} {stage1_supply_gain stage1_supply false} {stage1_supply_nf stage1_supply_noise false} {stage1_ringing stage1_powerup false} {stage1_powerup stage1_powerup false} {stage1_powerup_slow stage1_powerup_slow false} {stage1_headroom stage1_op false} {stage1_budget stage1_op false} {stage1_regulation stage1_op false} {stage1_phase_margin stage1_loop false} {stage1_loop_closure stage1_loop false} {stage1_current stage1_op false}}

test proof-rows-2 {a line that does not parse stops the proof with its line number} -body {
    rows_of garbled.toml
} -returnCodes error -match glob -result {*garbled.toml line 6: cannot read the value *ibias_scale*}

test proof-rows-3 {an unknown key stops the proof} -body {
    rows_of unknown_key.toml
} -returnCodes error -match glob -result {*unknown_key.toml line 6: unknown key 'limit'}

test proof-rows-4 {a row with neither min nor max stops the proof} -body {
    rows_of no_limit.toml
} -returnCodes error -match glob -result {*no_limit.toml line 1: row stage1_s11 has neither min nor max}

test proof-rows-5 {a figure that names no bench stops the proof} -body {
    rows_of bad_figure.toml
} -returnCodes error -match glob -result {*: figure 's11_max_db' is not BENCH.NAME}

test proof-rows-6 {a limit that is not a number stops the proof} -body {
    rows_of bad_number.toml
} -returnCodes error -match glob -result {*: max of row stage1_s11 is not a number}

test proof-rows-7 {a configuration without a row for the cell stops the proof} -body {
    rows_of other_cell.toml
} -returnCodes error -match glob -result {*other_cell.toml has no row for cell lna_sky130_stage1}

test proof-rows-8 {a missing configuration stops the proof} -body {
    rows_of nothing.toml
} -returnCodes error -match glob -result {cannot read the stage's rows: *nothing.toml is missing}

test proof-options-1 {signoff's simulator options are the sizer's own} -body {
    set text [lnasize::stage1::read_file [file join $::home signoff lna_sky130.toml]]
    if {![regexp -line {^options = "([^"]*)"$} $text -> options]} {
        error "signoff/lna_sky130.toml sets no simulator options"
    }
    expr {$options eq $lnasize::spice::options ? "ok" : "signoff '$options', sizer '$lnasize::spice::options'"}
} -result ok

set maximum [dict create name s11 max -10 stretch false]
set minimum [dict create name gain min 0 stretch false]
set stretch [dict create name nf max 4 stretch true]

test proof-judge-1 {a figure just over a max misses and one just under meets} -body {
    list [lnasize::proof::judge $maximum -9.999] [lnasize::proof::judge $maximum -10.001] [lnasize::proof::judge $maximum -10]
} -result {MISSED met met}

test proof-judge-2 {a figure just under a min misses and one just over meets} -body {
    list [lnasize::proof::judge $minimum -0.001] [lnasize::proof::judge $minimum 0.001] [lnasize::proof::judge $minimum 0]
} -result {MISSED met met}

test proof-judge-3 {a stretch row that misses is printed as such} -body {
    list [lnasize::proof::judge $stretch 4.001] [lnasize::proof::judge $stretch 3.999]
} -result {{missed (stretch)} met}

test proof-judge-4 {a value that is not a number fails} -body {
    lnasize::proof::judge $maximum nan
} -returnCodes error -result {row s11: 'nan' is not a number}

test proof-points-1 {a row is judged at every reference current and every other at value} -body {
    lnasize::proof::points [dict create at {ibias_scale {0.9 1.1} supply_inductance {0.2n 1n}}] {0.9 1.0 1.1}
} -result {{ibias_scale 0.9 supply_inductance 0.2n} {ibias_scale 0.9 supply_inductance 1n} {ibias_scale 1.0 supply_inductance 0.2n} {ibias_scale 1.0 supply_inductance 1n} {ibias_scale 1.1 supply_inductance 0.2n} {ibias_scale 1.1 supply_inductance 1n}}

test proof-prove-1 {a binding row that misses is counted, a stretch row that misses is printed, and the rest meet} -body {
    set verdict [lnasize::proof::prove $kit $band $design [file join $runs missed] {tt} [rows_of missed.toml] {1.0}]
    set lines [split [dict get $verdict text] \n]
    list [dict get $verdict missed] [dict get $verdict stretched] [dict get $verdict judged] \
        [llength [lsearch -all -regexp $lines {gain_binding .* min 100 +MISSED$}]] \
        [llength [lsearch -all -regexp $lines {gain_stretch .* min 100 +missed \(stretch\)$}]] \
        [llength [lsearch -all -regexp $lines {s11 .* max -10 +met$}]] [lindex $lines end]
} -result {1 1 3 1 1 1 {1 binding rows missed and 1 stretch rows missed, of 3 points}}

test proof-prove-2 {the figure that prove prints is the bench's own} -body {
    set verdict [lnasize::proof::prove $kit $band $design [file join $runs figure] {tt} [rows_of missed.toml] {1.0}]
    regexp -line {^tt +1.0 +s11 +([-0-9.]+) } [dict get $verdict text] -> printed
    set values [lnasize::stage1::bench $kit $design stage1_sp [lnasize::kit::corner $kit tt] [file join $runs direct] {ibias_scale 1.0}]
    expr {abs($printed - [dict get $values s11_max_db]) < 1e-3}
} -result 1



test proof-amplifier-1 {the amplifier's rows are the locked ones that one run judges and the project's own} -body {
    lmap row [lnasize::proof::amplifier_rows $kit] {dict get $row name}
} -result {s11 gain nf power nf_prediction stability s22 amplifier_stage1_current amplifier_stage2_current amplifier_stage3_current amplifier_headroom}

# The comparison with each bench's figures given by a table of the
# amplifier and the corner, in place of ngspice, and made-up reports.
proc compared {noise} {
    set folder [file join $::runs compared]
    file mkdir $folder
    foreach name {amplifier_report.txt cascode_report.txt} {
        set handle [open [file join $folder $name] w]
        foreach scale {0.9 1.0 1.1} {
            puts $handle "  tt               $scale    2.500   -20.00    25.00   -15.00   1.600   10.00"
        }
        close $handle
    }
    set ::noise_table $noise
    rename lnasize::amplifier::bench saved_bench
    proc lnasize::amplifier::bench {kit kind folder bench corner runs {parameters {}}} {
        set values [dict create s11_max_db -15 s21_min_db 20 s22_max_db -12 mu_min 1.2 nf_error_db 0.1 \
            power_mw 9 supply_ma 5 headroom_v 0.35 final_error_pct 0.1 stage1_error_pct 0 stage2_error_pct 0 stage3_error_pct 0 nf_centre_db 2.6]
        dict set values nf_max_db [dict get $::noise_table $kind-[dict get $corner name]]
        return $values
    }
    set ::env(LNASIZE_JOBS) 1
    try {
        set text [dict get [lnasize::proof::amplifiers $::kit $::band $folder [file join $::runs compared-runs] {tt}] text]
    } finally {
        unset ::env(LNASIZE_JOBS)
        rename lnasize::amplifier::bench {}
        rename saved_bench lnasize::amplifier::bench
    }
    lmap line [split $text \n] {expr {[string match "  tt *reference*" $line] ? [regsub {.*: } $line ""] : [continue]}}
}

test proof-amplifier-2 {the comparison says which amplifier has the lower NF and by how much, in either order} -body {
    list [compared {dualcs-tt 3.90 cascode-tt 4.15}] [compared {dualcs-tt 4.15 cascode-tt 3.90}]
} -result {{{the dual-CS amplifier beats the reference by 0.250 dB} {the dual-CS amplifier beats the reference by 0.250 dB}} {{the dual-CS amplifier loses to the reference by 0.250 dB} {the dual-CS amplifier loses to the reference by 0.250 dB}}}

test proof-value-1 {a list of corners reads, and an empty item in a list or an inline table stops} -body {
    list [lnasize::proof::value {["tt", "slow_hot"]} here] \
        [catch {lnasize::proof::value {[0.9, , 1.1]} here}] [catch {lnasize::proof::value {{ibias_scale = [0.9,,1.1]}} here}]
} -result {{tt slow_hot} 1 1}
cleanupTests
