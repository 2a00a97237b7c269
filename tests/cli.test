source [file join [file dirname [info script]] common.tcl]

set command [list [info nameofexecutable] [file join $::home bin lnasize]]
set out [file join $::scratch cli design]

# the last line that lnasize began, which is its error where it failed
proc last {message} {
    lindex [lsearch -all -inline [split $message \n] "lnasize: *"] end
}

# the exit code, the last line and whether a design or a side folder is left
proc size {args} {
    file delete -force $::out $::out.partial
    set code [catch {exec {*}$::command size {*}$args --out $::out 2>@1} message]
    list $code [last $message] [expr {[file exists $::out] || [file exists $::out.partial]}]
}

test cli-kit-1 {an unknown kit stops and leaves no design} -body {
    size --kit nokit --band 2.4 --power 12
} -result {1 {lnasize: unknown kit 'nokit': known kits are sky130} 0}

test cli-band-1 {an unknown band stops and leaves no design} -body {
    size --kit sky130 --band 5.8 --power 12
} -result {1 {lnasize: unknown band '5.8': known bands are 2.4 (GHz)} 0}

test cli-power-1 {a budget of zero stops} -body {
    size --kit sky130 --band 2.4 --power 0
} -result {1 {lnasize: the power budget must be above zero mW, not 0} 0}

test cli-power-2 {a negative budget stops} -body {
    size --kit sky130 --band 2.4 --power -12
} -result {1 {lnasize: the power budget must be above zero mW, not -12} 0}

test cli-power-3 {a garbled budget stops} -body {
    size --kit sky130 --band 2.4 --power 12mW
} -result {1 {lnasize: the power budget '12mW' is not a number of mW} 0}

test cli-power-4 {a missing budget stops} -body {
    size --kit sky130 --band 2.4
} -result {1 {lnasize: missing --power} 0}

test cli-option-1 {an unknown option stops} -body {
    size --kit sky130 --band 2.4 --power 12 --corner tt
} -result {1 {lnasize: unknown option '--corner'} 0}

test cli-pdkroot-1 {a missing PDK_ROOT stops and leaves no design} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    size --kit sky130 --band 2.4 --power 12
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {1 {lnasize: PDK_ROOT is not set: it names the folder that holds the process kits} 0}

# ngspice that fails: the stand-in prints a log and exits as told
proc failing {log status} {
    failing_path $log $status {size --kit sky130 --band 2.4 --power 12}
}

# size of the default design with other options: exit code, last line and
# every line printed
proc exec_size {args} {
    set code [catch {exec {*}$::command size --kit sky130 --band 2.4 --power 12 {*}$args 2>@1} message]
    list $code [last $message] [split $message \n]
}

# body run with the stand-in ngspice first on the path
proc failing_path {log status body} {
    set saved $::env(PATH)
    set ::env(PATH) [file join $::home tests cases cli-ngspice]:$saved
    set ::env(CLI_NGSPICE_LOG) [file join $::home tests cases $log]
    set ::env(CLI_NGSPICE_STATUS) $status
    try {
        uplevel 1 $body
    } finally {
        set ::env(PATH) $saved
        unset ::env(CLI_NGSPICE_LOG) ::env(CLI_NGSPICE_STATUS)
    }
}

test cli-ngspice-1 {an ngspice run that errors stops with its folder named and leaves no design} -body {
    lassign [failing cli-error.out 1] code line exists
    list $code [string match "lnasize: ngspice failed in */runs/round-1/pass-1/bias/* Error: unknown subckt*" $line] $exists
} -result {1 1 0}

test cli-ngspice-2 {an ngspice run that does not converge stops even with exit status 0} -body {
    lassign [failing cli-timestep.out 0] code line exists
    list $code [string match "lnasize: ngspice failed in */runs/round-1/pass-1/bias/*" $line] $exists
} -result {1 1 0}

test cli-prove-1 {proving a design that was never sized stops} -body {
    file delete -force $out
    catch {exec {*}$command prove --kit sky130 --band 2.4 --out $out --corners tt 2>@1} message
    set message
} -match glob -result {lnasize: cannot read */lna_sky130_stage1.spice: run lnasize size first*}

test cli-power-5 {budgets that are not finite stop with the sizer's own message} -body {
    lmap budget {Inf -Inf NaN inf} {
        lrange [size --kit sky130 --band 2.4 --power $budget] 0 1
    }
} -result {{1 {lnasize: the power budget 'Inf' is not a finite number of mW}} {1 {lnasize: the power budget '-Inf' is not a finite number of mW}} {1 {lnasize: the power budget 'NaN' is not a finite number of mW}} {1 {lnasize: the power budget 'inf' is not a finite number of mW}}}

test cli-power-6 {budgets just past each end of the workable range stop before any ngspice run} -body {
    lassign [dict get $::lnasize::stage1::workable {sky130 2.4}] low high
    lmap budget [list [expr {$low * 0.99}] [expr {$high * 1.01}]] {
        failing_path cli-error.out 1 {size --kit sky130 --band 2.4 --power $budget}
    }
} -match glob -result {{1 {lnasize: a budget of * mW is too small: the workable range for kit sky130 at 2.4 GHz is * to * mW, *} 0} {1 {lnasize: a budget of * mW is too large: the workable range for kit sky130 at 2.4 GHz is * to * mW, *} 0}}

# an output folder with what is named in it: folders end in /, files hold
# their own name
proc lay {folder entries} {
    file delete -force $folder $folder.partial
    file mkdir $folder
    foreach entry $entries {
        if {[string match */ $entry]} {
            file mkdir [file join $folder $entry]
        } else {
            set handle [open [file join $folder $entry] w]
            puts -nonewline $handle $entry
            close $handle
        }
    }
}

proc design_copy {folder} {
    file delete -force $folder
    file copy [file join $::home designs sky130_2.4] $folder
}

proc contents {folder} {
    lsort [lmap name [glob -nocomplain -tails -directory $folder * .*] {expr {$name in {. ..} ? [continue] : $name}}]
}

# prove with the given options: exit code and what it printed
proc exec_prove {args} {
    set code [catch {exec {*}$::command prove --kit sky130 --band 2.4 {*}$args 2>@1} message]
    list $code [regsub {\nchild process exited abnormally$} $message ""]
}

test cli-out-1 {a folder that is not a design is refused and left as it was} -body {
    lay $out {notes.txt bin/ .git/}
    lassign [exec_size --out $out] code line
    list $code [string match "lnasize: $out exists and is not a design written by lnasize size (it has no design.tcl *" $line] [contents $out] [file exists $out.partial]
} -result {1 1 {.git bin notes.txt} 0}

test cli-out-2 {the current folder is refused} -body {
    lay $out {bin/ lib/ .git/}
    set saved [pwd]
    cd $out
    try {
        exec_size --out .
    } finally {
        cd $saved
    }
} -match glob -result {1 {lnasize: * exists and is not a design written by lnasize size *}}

test cli-out-3 {a design that holds a file lnasize did not write is refused} -body {
    design_copy $out
    lay [file join $out extra] {}
    set handle [open [file join $out notes.txt] w]
    close $handle
    lassign [exec_size --out $out] code line
    list $code $line [file exists [file join $out notes.txt]]
} -result [list 1 "lnasize: $out holds files that lnasize did not write (extra, notes.txt); move them away before the design is replaced" 1]

test cli-out-4 {a file in place of the folder is refused} -body {
    file delete -force $out
    set handle [open $out w]
    close $handle
    lassign [exec_size --out $out] code line
    list $code [string match "lnasize: $out exists and is not a folder*" $line] [file isfile $out]
} -cleanup {
    file delete -force $out
} -result {1 1 1}

test cli-out-5 {a failed run leaves an earlier design as it was and no side folder} -body {
    design_copy $out
    set before [lmap name [contents $out] {file size [file join $out $name]}]
    lassign [failing_path cli-error.out 1 {exec_size --out $out}] code line
    list $code [string match "lnasize: ngspice failed in *" $line] [expr {[lmap name [contents $out] {file size [file join $out $name]}] eq $before}] [file exists $out.partial]
} -result {1 1 1 0}

test cli-out-6 {a side folder left by a run that was killed is removed} -body {
    lay $out.partial {owner stage1_sp.sp}
    set handle [open [file join $out.partial owner] w]
    # no process has this number
    puts $handle 2147483647
    close $handle
    file delete -force $out
    lassign [failing_path cli-error.out 1 {exec_size --out $out}] code line
    list $code [string match "lnasize: ngspice failed in $out.partial/runs/*" $line] [file exists $out.partial] [file exists $out]
} -result {1 1 0 0}

test cli-out-7 {a side folder of a run that is still going stops a second run into the same folder} -body {
    lay $out.partial {owner}
    set handle [open [file join $out.partial owner] w]
    puts $handle [pid]
    close $handle
    file delete -force $out
    lrange [exec_size --out $out] 0 1
} -cleanup {
    file delete -force $out.partial
} -result [list 1 "lnasize: another lnasize run (process [pid]) is writing $out"]

test cli-out-8 {a side folder that holds no owner file is not removed} -body {
    lay $out.partial {notes.txt}
    file delete -force $out
    lassign [exec_size --out $out] code line
    list $code [string match "lnasize: $out.partial exists and holds no owner file*" $line] [contents $out.partial]
} -cleanup {
    file delete -force $out.partial
} -result {1 1 notes.txt}

test cli-progress-1 {each step is announced on stderr with its count of ngspice runs} -body {
    file delete -force $out $out.partial
    lassign [failing_path cli-error.out 1 {exec_size --out $out}] code line lines
    lindex $lines 0
} -result {lnasize: pass 1: M1 candidates at 2.631 mA, their bias and admittances at each corner and their noise at slow_hot, 45 ngspice runs}

set proof [file join $::scratch cli proof]

test cli-prove-2 {an empty corner list stops before any run} -body {
    design_copy $proof
    file delete -force [file join $proof runs]
    lassign [exec_prove --out $proof --corners ""] code message
    list $code $message [file exists [file join $proof runs]]
} -result {1 {lnasize: --corners needs a list of corner names such as tt,slow_hot, not ''} 0}

test cli-prove-3 {an unknown corner after a known one stops before any run} -body {
    design_copy $proof
    file delete -force [file join $proof runs]
    lassign [exec_prove --out $proof --corners tt,foo] code message
    list $code $message [file exists [file join $proof runs]]
} -result {1 {lnasize: unknown corner 'foo': known corners are tt, slow_hot, fast_cold} 0}

test cli-prove-4 {a folder that is not a design is not proved and gets no run folders} -body {
    lay $proof {notes.txt}
    lassign [exec_prove --out $proof --corners tt] code message
    list $code $message [contents $proof]
} -result [list 1 "lnasize: $proof is not a design written by lnasize size: run lnasize size first" notes.txt]

cleanupTests
