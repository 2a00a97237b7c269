source [file join [file dirname [info script]] common.tcl]

set kit [lnasize::kit::load sky130]
set command [list [info nameofexecutable] [file join $::home bin lnasize]]
set base [file join $::scratch runs]
file delete -force $base
file mkdir $base

# Two size runs at 12 mW started together into one folder, each with its
# stderr in a file of its own, beside the input stage sized alone at 40 mW
# in a process of its own.
set started {}
foreach {name power out} {first 12 default second 12 default} {
    set log [file join $base $name.log]
    set pipe [open |[list {*}$command size --kit sky130 --band 2.4 --power $power --out [file join $base $out] 2> $log] r]
    lappend started $name $pipe $log
}
set script [file join $base high.tcl]
set handle [open $script w]
puts $handle [list lappend auto_path [file join $::home lib]]
puts $handle "package require lnasize"
puts $handle [list lnasize::stage1::size [lnasize::kit::load sky130] [lnasize::kit::band 2.4] 40e-3 [file join $base high] [file join $base high runs]]
close $handle
file mkdir [file join $base high]
lappend started high [open |[list [info nameofexecutable] $script 2> [file join $base high.log]] r] [file join $base high.log]
set finished [dict create]
foreach {name pipe log} $started {
    set printed [read $pipe]
    set code [catch {close $pipe}]
    set handle [open $log]
    set messages [split [string trimright [read $handle] \n] \n]
    close $handle
    dict set finished $name [dict create code $code printed $printed messages $messages]
}

proc lines_of {folder} {
    lmap path [lsort [glob -directory $folder *.*]] {
        set handle [open $path]
        set text [read $handle]
        close $handle
        list [file tail $path] $text
    }
}

set codes [lmap name {first second} {dict get $finished $name code}]
set winner [expr {[lindex $codes 0] ? "second" : "first"}]
set loser [expr {$winner eq "first" ? "second" : "first"}]

test runs-together-1 {of two runs into one folder one writes it and the other stops and names it} -body {
    list [lsort $codes] [string match "lnasize: another lnasize run (process *) is writing [file join $base default]" \
        [lindex [dict get $finished $loser messages] end]]
} -result {{0 1} 1}

test runs-together-2 {a run beside two others writes the committed design} -body {
    list [dict get $finished $winner code] [expr {[lines_of [file join $base default]] eq [lines_of [file join $::home designs sky130_2.4]]}]
} -result {0 1}

test runs-together-3 {each run keeps its ngspice folders under its own output} -body {
    list [file isdirectory [file join $base default runs]] [file isdirectory [file join $base high runs]] \
        [file exists [file join $::home build runs]] [glob -nocomplain -directory $base *.partial]
} -result {1 1 0 {}}

test runs-progress-1 {the announced ngspice runs add up to the runs made, and the design folder is named last} -body {
    set messages [dict get $finished $winner messages]
    set announced 0
    foreach line $messages {
        if {[regexp {, (\d+) ngspice runs?$} $line -> count]} {
            incr announced $count
        }
    }
    set made [llength [split [exec find [file join $base default runs] -name run.sp] \n]]
    list [expr {$announced == $made ? "ok" : "announced $announced, made $made"}] [lindex $messages end]
} -result [list ok "lnasize: design written to [file join $base default]"]

test runs-budget-1 {at 40 mW the stage's worst-case power in ngspice is within its share of the budget} -body {
    if {[dict get $finished high code]} {
        error "the stage at 40 mW was not sized: [join [dict get $finished high messages] \n]"
    }
    set folder [file join $base high]
    set most 0.0
    foreach corner [dict get $kit corners] {
        set values [lnasize::stage1::bench $kit $folder stage1_op $corner [file join $base power-[dict get $corner name]] {ibias_scale 1.1}]
        set most [expr {max($most, [dict get $values power_mw])}]
    }
    expr {$most <= 0.519 * 40 ? "ok" : "$most mW at worst, over [expr {0.519 * 40}] mW"}
} -result ok

cleanupTests
