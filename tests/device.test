source [file join [file dirname [info script]] common.tcl]

set kit [lnasize::kit::load sky130]
set tt [lnasize::kit::corner $kit tt]
set cases [file join $::home tests cases]
set band 2.44175e9
set width 5e-6
file delete -force [file join $::scratch device]

proc folder {name} {
    file join $::scratch device $name
}

proc near {value wanted tolerance} {
    expr {abs($value - $wanted) <= $tolerance * abs($wanted)}
}

# 2.7 mA in 120 um, the first stage's share of the current
proc stagebias {} {
    if {![info exists ::stagebias]} {
        set ::stagebias [lnasize::device::bias $::kit $::tt [folder stagebias] 24 $::width 2.7e-3 1.8]
    }
    return $::stagebias
}

proc noiseof {fingers} {
    if {![info exists ::noiseof($fingers)]} {
        set ::noiseof($fingers) [lnasize::device::noise $::kit $::tt [folder noise$fingers] $fingers $::width [stagebias] 1.8 $::band]
    }
    return $::noiseof($fingers)
}

# Runs body with the stand-in ngspice first on the path, printing log and
# leaving table (if any) as the sweep's output.
proc fake {log table body} {
    set bin [folder fakebin]
    file mkdir $bin
    file copy -force [file join $::cases device-fake-ngspice] [file join $bin ngspice]
    file attributes [file join $bin ngspice] -permissions 0755
    set saved $::env(PATH)
    set ::env(PATH) $bin:$saved
    set ::env(DEVICE_FAKE_LOG) [file join $::cases $log]
    set ::env(DEVICE_FAKE_TABLE) [expr {$table eq "" ? "" : [file join $::cases $table]}]
    set code [catch {uplevel 1 $body} result]
    set ::env(PATH) $saved
    unset ::env(DEVICE_FAKE_LOG) ::env(DEVICE_FAKE_TABLE)
    return -code $code $result
}

test device-sweep-1 {gm of the sweep is the slope of its drain current} -body {
    set table [lnasize::device::sweep $kit $tt [folder sweep1] -from 0.77 -to 0.79 -step 0.005]
    set id [dict get $table id]
    set slope [expr {([lindex $id 3] - [lindex $id 1]) / 0.01}]
    # the model's internal gm is about 2 % higher, so 0.5 % tells them apart
    list [llength $id] [near [lindex [dict get $table gm] 2] $slope 0.005]
} -result {5 1}

test device-sweep-2 {capacitances of the sweep against the model's charge derivatives with overlaps} -body {
    set table [lnasize::device::sweep $kit $tt [folder sweep2] -from 0.8 -to 0.81 -step 0.01]
    set parameters [lnasize::device::parameters $kit 1 $width 0.5 0.5]
    set name @m.xm1.msky130_fd_pr__nfet_01v8
    set deck "* charge derivatives\n[lnasize::spice::header $kit $tt]
xm1 d g 0 0 [lnasize::kit::get $kit nmos.model] $parameters
vg g 0 dc 0.8
vd d 0 dc 1.8
.control
op
let cgg = ${name}\[cgg\] + ${name}\[cgso\] + ${name}\[cgdo\] + ${name}\[cgbo\]
let cgd = ${name}\[cgdo\] - ${name}\[cgd\]
print cgg cgd
.endc
.end"
    set values [lnasize::spice::run [folder sweep2op] [lnasize::spice::for_ngspice $kit $deck]]
    set cgd [dict get $values cgd]
    set cgs [expr {[dict get $values cgg] - $cgd}]
    # the diffusion resistance moves the terminal values by about 1 %
    list [near [lindex [dict get $table cgs] 0] $cgs 0.03] [near [lindex [dict get $table cgd] 0] $cgd 0.03]
} -result {1 1}

test device-sweep-3 {a unit finger scales to 24 fingers at tt} -body {
    set table [lnasize::device::sweep $kit $tt [folder sweep3] -from 0.78 -to 0.79 -step 0.01]
    set whole [lnasize::device::smallsignal $kit $tt [folder sweep3whole] 24 $width 0.78 1.8]
    lmap name {id gm cgs cgd} {
        near [expr {24 * [lindex [dict get $table $name] 0]}] [dict get $whole $name] 0.01
    }
} -result {1 1 1 1}

test device-sweep-4 {-fingers gives the figures of that many fingers, each} -body {
    set table [lnasize::device::sweep $kit $tt [folder sweep4] -fingers 24 -from 0.78 -to 0.79 -step 0.01]
    set whole [lnasize::device::smallsignal $kit $tt [folder sweep4whole] 24 $width 0.78 1.8]
    lmap name {id gm gds cgs cgd cdb} {
        near [expr {24 * [lindex [dict get $table $name] 0]}] [dict get $whole $name] 1e-6
    }
} -result {1 1 1 1 1 1}

test device-sweep-5 {an unknown option stops with the known ones} -body {
    lnasize::device::sweep $kit $tt [folder sweep5] -length 1e-6
} -returnCodes error -result {unknown option '-length': known options are -width, -fingers, -vds, -from, -to, -step}

test device-sweep-6 {a negative finger width stops} -body {
    lnasize::device::sweep $kit $tt [folder sweep6] -width -5e-6
} -returnCodes error -result {finger width must be above zero, not -5e-6}

test device-sweep-7 {an option without a value stops} -body {
    lnasize::device::sweep $kit $tt [folder sweep7] -from 0.3 -to
} -returnCodes error -result {option '-to' has no value}

test device-table-1 {a table reads back as written} -body {
    set table [lnasize::device::sweep $kit $tt [folder table1] -from 0.5 -to 0.6 -step 0.05]
    set path [lnasize::device::write $table [file join [folder table1] written.table]]
    set back [lnasize::device::read $path]
    set same 1
    foreach name {vgs id gm gds cgs cgd cdb} {
        foreach a [dict get $table $name] b [dict get $back $name] {
            set same [expr {$same && [near $b $a 1e-9]}]
        }
    }
    list [llength [dict get $back vgs]] $same
} -result {3 1}

test device-table-2 {a table cut inside its last number fails to read} -body {
    lnasize::device::read [file join $cases device-cut.table]
} -returnCodes error -match glob -result {device table */device-cut.table does not end in a newline: it is cut short}

test device-table-3 {a number broken in two fails to read} -body {
    lnasize::device::read [file join $cases device-split.table]
} -returnCodes error -match glob -result {device table */device-split.table line 4 has 8 fields, not 7}

test device-table-4 {nan fails to read} -body {
    lnasize::device::read [file join $cases device-nan.table]
} -returnCodes error -match glob -result {device table */device-nan.table line 5 has 'nan' for gds}

test device-table-5 {a missing column fails to read} -body {
    lnasize::device::read [file join $cases device-no-cdb.table]
} -returnCodes error -match glob -result {device table */device-no-cdb.table has no column cdb}

test device-table-6 {a missing file fails to read} -body {
    lnasize::device::read [file join $cases device-none.table]
} -returnCodes error -match glob -result {cannot read device table */device-none.table}

test device-table-7 {rows out of order fail to read} -body {
    lnasize::device::read [file join $cases device-unsorted.table]
} -returnCodes error -match glob -result {device table */device-unsorted.table: vgs does not rise at 7.8*}

test device-table-8 {a header without rows fails to read} -body {
    lnasize::device::read [file join $cases device-header-only.table]
} -returnCodes error -match glob -result {device table */device-header-only.table has no rows}

test device-run-1 {an unknown model stops with the run folder named} -body {
    set other $kit
    dict set other values nmos.model nokit_nfet
    lnasize::device::sweep $other $tt [folder run1] -from 0.7 -to 0.8
} -returnCodes error -match glob -result "ngspice failed in [folder run1]:*"

test device-run-2 {a missing model include stops with the run folder named} -body {
    set other $kit
    dict set other folder $cases
    dict set other values models.library device-missing-include.lib.spice
    lnasize::device::sweep $other $tt [folder run2] -from 0.7 -to 0.8
} -returnCodes error -match glob -result "ngspice failed in [folder run2]:*"

test device-run-7 {the message of a failed run quotes the error that ngspice printed} -body {
    set other $kit
    dict set other folder $cases
    dict set other values models.library device-missing-include.lib.spice
    lnasize::device::sweep $other $tt [folder run7] -from 0.7 -to 0.8
} -returnCodes error -match glob -result "ngspice failed in [folder run7]: *device-no-such-models.spice*"

test device-run-3 {an aborted operating point stops with the run folder named} -body {
    fake device-aborted.out device-skipped.table {
        lnasize::device::sweep $kit $tt [folder run3] -from 0.76 -to 0.8 -step 0.005
    }
} -returnCodes error -match glob -result "ngspice failed in [folder run3]: *aborted*"

test device-run-4 {a point left at zero without a message is not read as a zero} -body {
    fake device-finished.out device-skipped.table {
        lnasize::device::sweep $kit $tt [folder run4] -from 0.76 -to 0.8 -step 0.005
    }
} -returnCodes error -match glob -result "[folder run4]/sweep.txt has id = 0.0* at vgs = 7.8*"

test device-run-5 {a sweep output cut short stops} -body {
    fake device-finished.out device-cut.table {
        lnasize::device::sweep $kit $tt [folder run5] -from 0.76 -to 0.8 -step 0.005
    }
} -returnCodes error -match glob -result "device table [folder run5]/sweep.txt does not end in a newline*"

test device-run-6 {a run that writes no sweep output stops} -body {
    fake device-finished.out {} {
        lnasize::device::sweep $kit $tt [folder run6] -from 0.76 -to 0.8 -step 0.005
    }
} -returnCodes error -match glob -result "cannot read device table [folder run6]/sweep.txt"

test device-noise-1 {noise factors at two further source impedances agree with the fitted parameters} -body {
    set parameters [noiseof 24]
    dict with parameters {}
    set off [list [expr {1.5 * $gopt}] [expr {$bopt + 2.0 * $gopt}]]
    set impedances [list {50.0 0.0} [lindex [lnasize::device::impedances [list $off]] 0]]
    set admittances [list {0.02 0.0} $off]
    set index 0
    lmap impedance $impedances admittance $admittances {
        set run [lnasize::device::factors $kit $tt [folder noise1-[incr index]] 24 $width [stagebias] 1.8 $band [list $impedance]]
        set simulated [lindex [dict get $run factors] 0]
        set predicted [lnasize::device::factor $parameters {*}$admittance]
        # 0.5 % of F: a factor of 2 in Rn moves F at 50 ohm by about 50 %,
        # and in Fmin - 1 moves F near the optimum by about 3 %
        near $simulated $predicted 0.005
    }
} -result {1 1}

test device-noise-2 {Fmin is at least 1 and the fit leaves a small residual} -body {
    set parameters [noiseof 24]
    # the design review measured 0.05 to 0.2 dB
    list [expr {[dict get $parameters fmin] >= 1.0 && [dict get $parameters fmin] < 1.1}] \
        [expr {[dict get $parameters residual] < 1e-6}]
} -result {1 1}

test device-noise-3 {Rn scales as 1/W and Bopt as W at the same current density} -body {
    set small [noiseof 12]
    set large [noiseof 24]
    list [near [expr {[dict get $small rn] / 2.0}] [dict get $large rn] 0.03] \
        [near [expr {[dict get $small bopt] * 2.0}] [dict get $large bopt] 0.03] \
        [near [expr {[dict get $small id] * 2.0}] [dict get $large id] 0.01]
} -result {1 1 1}

test device-noise-4 {Gopt scales as W at the same current density} -body {
    set small [noiseof 12]
    set large [noiseof 24]
    near [expr {[dict get $small gopt] * 2.0}] [dict get $large gopt] 0.03
} -result 1

test device-noise-5 {a zero frequency stops} -body {
    lnasize::device::noise $kit $tt [folder noise5] 24 $width 0.78 1.8 0
} -returnCodes error -result {frequency must be above zero, not 0}

test device-noise-6 {a source impedance without reactance stops} -body {
    lnasize::device::factors $kit $tt [folder noise6] 24 $width 0.78 1.8 $band {50}
} -returnCodes error -result {source impedance '50' is not {resistance reactance}}

test device-bias-1 {the gate voltage found gives the drain current asked for} -body {
    set point [lnasize::device::smallsignal $kit $tt [folder bias1] 24 $width [stagebias] 1.8]
    near [dict get $point id] 2.7e-3 0.001
} -result 1

test device-bias-2 {a current just past the most at vgs = vdd stops, and one just under is found} -body {
    set most [dict get [lnasize::device::smallsignal $kit $tt [folder bias2most] 1 $width 1.8 1.8] id]
    set under [lnasize::device::bias $kit $tt [folder bias2under] 1 $width [expr {0.999 * $most}] 1.8]
    list [expr {$under > 1.7 && $under <= 1.8}] \
        [catch {lnasize::device::bias $kit $tt [folder bias2over] 1 $width [expr {1.001 * $most}] 1.8} message] \
        [string match {drain current * A is out of reach of 1 fingers of 5 um at vds = 1.8 V: the most, at vgs = 1.8* V, is * A} $message]
} -result {1 1 1}

test device-bias-3 {a garbled current stops} -body {
    lnasize::device::bias $kit $tt [folder bias3] 24 $width 2.7mA 1.8
} -returnCodes error -result {drain current '2.7mA' is not a number}

test device-bias-4 {a zero current stops} -body {
    lnasize::device::bias $kit $tt [folder bias4] 24 $width 0 1.8
} -returnCodes error -result {drain current must be above zero, not 0}

cleanupTests
