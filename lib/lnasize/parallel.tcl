namespace eval lnasize::parallel {
    # jobs at once; each child starts one ngspice run at a time
    variable jobs {}
}

proc lnasize::parallel::jobs {} {
    variable jobs
    if {[info exists ::env(LNASIZE_JOBS)]} {
        set count $::env(LNASIZE_JOBS)
        if {![string is integer -strict $count] || $count < 1} {
            error "LNASIZE_JOBS must be a whole number of 1 or more, not '$count'"
        }
        return $count
    }
    if {$jobs eq ""} {
        set jobs 1
        catch {
            set handle [open /proc/cpuinfo]
            set jobs [expr {max(1, [regexp -all -line {^processor\s*:} [read $handle]])}]
            close $handle
        }
    }
    return $jobs
}

# The results of command with each of arguments appended, each run in a
# child tclsh of its own in folder, in the order of arguments, or in this
# process when there is one job at a time. A child that fails stops the
# whole with its message. The result comes back as
# the child's string of it, which a double survives unchanged.
proc lnasize::parallel::map {folder command arguments} {
    # one job at a time runs in this process, where a test may stand a
    # procedure in for another
    if {[jobs] == 1} {
        return [lmap argument $arguments {{*}$command $argument}]
    }
    file mkdir $folder
    set library [file dirname $lnasize::library]
    set scripts {}
    set index 0
    foreach argument $arguments {
        set script [file join $folder job-$index.tcl]
        set result [file join $folder job-$index.result]
        file delete $result $result.error
        set handle [open $script w]
        puts $handle [list lappend auto_path $library]
        puts $handle "package require lnasize"
        puts $handle [list set command [list {*}$command $argument]]
        puts $handle [list set path $result]
        puts $handle {set failed [catch {{*}$command} result]}
        puts $handle {set handle [open [expr {$failed ? "$path.error" : $path}] w]}
        puts $handle {puts -nonewline $handle $result}
        puts $handle {close $handle}
        puts $handle {exit $failed}
        close $handle
        lappend scripts [list $script $result]
        incr index
    }
    variable failures {}
    variable running 0
    set next 0
    while {$next < [llength $scripts] || $running} {
        while {$next < [llength $scripts] && $running < [jobs]} {
            lassign [lindex $scripts $next] script result
            set pipe [open |[list [info nameofexecutable] $script 2>@1] r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list lnasize::parallel::finished $pipe $result]
            incr running
            incr next
        }
        vwait lnasize::parallel::running
    }
    if {[llength $failures]} {
        error [join [lsort $failures] "; "]
    }
    lmap entry $scripts {
        lnasize::stage1::read_file [lindex $entry 1]
    }
}

# A child's output read as it comes, its announcements passed on; at its
# end the child is closed and its failure, if any, kept.
proc lnasize::parallel::finished {pipe result} {
    variable failures
    variable running
    # the child's announcements of its steps pass on to this stderr
    while {[gets $pipe line] >= 0} {
        if {[string match "lnasize: *" $line]} {
            puts stderr $line
        }
    }
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        if {[file readable $result.error]} {
            lappend failures [lnasize::stage1::read_file $result.error]
        } else {
            lappend failures "a child tclsh failed: $message"
        }
    }
    incr running -1
}
