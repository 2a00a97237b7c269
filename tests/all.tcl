set here [file dirname [file normalize [info script]]]
set files [lsort [glob -directory $here *.test]]
if {[llength $argv]} {
    set files [lmap name $argv {file join $here $name}]
}
set workers [expr {[info exists ::env(TEST_WORKERS)] ? $::env(TEST_WORKERS) : 2}]

set misses [dict create]
set handle [open [file join $here misses]]
foreach line [split [read $handle] \n] {
    if {[regexp {^(\S+)\s+(.+)$} [string trim $line] -> name reason] && ![string match #* $name]} {
        dict set misses $name $reason
    }
}
close $handle

set pending $files
set running [dict create]
set output [dict create]
proc start {} {
    global pending running workers
    while {[llength $pending] && [dict size $running] < $workers} {
        set pending [lassign $pending path]
        set pipe [open |[list [info nameofexecutable] $path -verbose pe 2>@1] r]
        fconfigure $pipe -blocking 0
        dict set running $pipe $path
        dict set ::output $path ""
        fileevent $pipe readable [list collect $pipe]
    }
    if {![dict size $running]} {
        set ::done 1
    }
}
proc collect {pipe} {
    global running output
    set path [dict get $running $pipe]
    dict append output $path [read $pipe]
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        if {[catch {close $pipe} message]} {
            dict append output $path "\n==== [file tail $path] FAILED: $message\n"
        }
        dict unset running $pipe
        puts -nonewline [dict get $output $path]
        flush stdout
        start
    }
}
start
vwait done

# A failing test named in tests/misses is a listed miss and does not fail
# the run; a listed test that passes, or that no file defines, does.
set passed 0
set failed 0
set listed 0
set seen {}
dict for {path text} $output {
    if {![regexp {Total\s+\d+\s+Passed} $text]} {
        puts "[file tail $path]: did not finish"
        incr failed
    }
    foreach line [split $text \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            lappend seen $name
            if {[dict exists $misses $name]} {
                puts "listed miss $name passes: remove it from tests/misses"
                incr failed
            } else {
                incr passed
            }
        } elseif {[regexp {^==== (\S+) FAILED} $line -> name]} {
            lappend seen $name
            if {[dict exists $misses $name]} {
                puts "listed miss: $name: [dict get $misses $name]"
                incr listed
            } else {
                incr failed
            }
        }
    }
}
if {![llength $argv]} {
    foreach name [dict keys $misses] {
        if {$name ni $seen} {
            puts "listed miss $name is not a test"
            incr failed
        }
    }
}
puts "$passed passed, $failed failed, $listed listed misses"
exit [expr {$failed > 0}]
