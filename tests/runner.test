source [file join [file dirname [info script]] common.tcl]

set runs [file join $::scratch runner]

# a copy of the runner beside test files of its own
proc runner {tests misses} {
    file delete -force $::runs
    file mkdir $::runs
    file copy [file join $::home tests all.tcl] $::runs
    dict for {name body} $tests {
        set handle [open [file join $::runs $name.test] w]
        puts $handle "package require tcltest 2.5\nnamespace import ::tcltest::*\nconfigure {*}\$argv\n$body\ncleanupTests"
        close $handle
    }
    set handle [open [file join $::runs misses] w]
    puts $handle $misses
    close $handle
    set code [catch {exec [info nameofexecutable] [file join $::runs all.tcl] 2>@1} output]
    set output [regsub {\nchild process exited abnormally$} $output ""]
    list $code [lindex [split $output \n] end]
}

set passing {test good-1 {passes} -body {expr 1} -result 1}
set failing {test bad-1 {fails} -body {expr 1} -result 2}
set missing {test known-1 {fails and is listed} -body {expr 1} -result 2}

test runner-summary-1 {the last line counts passes, failures and listed misses} -body {
    runner [dict create good $passing bad $failing known $missing] "known-1 a known weakness"
} -result {1 {1 passed, 1 failed, 1 listed misses}}

test runner-summary-2 {a listed miss alone does not fail the run} -body {
    runner [dict create good $passing known $missing] "known-1 a known weakness"
} -result {0 {1 passed, 0 failed, 1 listed misses}}

test runner-summary-3 {a listed miss that passes fails the run} -body {
    runner [dict create good $passing] "good-1 listed although it passes"
} -result {1 {0 passed, 1 failed, 0 listed misses}}

test runner-summary-4 {a listed miss that no file defines fails the run} -body {
    runner [dict create good $passing] "gone-1 no test has this name"
} -result {1 {1 passed, 1 failed, 0 listed misses}}

cleanupTests
