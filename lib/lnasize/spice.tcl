namespace eval lnasize::spice {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    # tolerances of every run, the same as signoff's [spice] options
    variable options "reltol=1e-5 abstol=1e-14 vntol=1e-8"
    variable failures {(?i)^\s*(error|fatal)\y|simulation\(s\) aborted|timestep too small|no such command|not a valid .* line|^undefined parameter|unable to open|too (few|many) parameters for subcircuit|singular matrix|gmin stepping failed|source stepping failed|no convergence}
}

# The cards of one section of a model library, with whole paths and the
# sections that it calls written out.
proc lnasize::spice::section {path name} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines [split $text \n]
    set first [lsearch -regexp $lines "^\\.lib $name\\s*\$"]
    if {$first < 0} {
        error "$path has no section $name"
    }
    set last [lsearch -start $first -regexp $lines {^\.endl}]
    set body [join [lrange $lines [expr {$first + 1}] [expr {$last - 1}]] \n]
    set cards {}
    foreach line [split $body \n] {
        set words [lmap word [regexp -all -inline {\S+} $line] {string trim $word {"'}}]
        if {[string match ".lib *" $line]} {
            lappend cards {*}[section [file join [file dirname $path] [lindex $words 1]] [lindex $words 2]]
        } elseif {[string match ".include *" $line]} {
            lappend cards ".include [file normalize [file join [file dirname $path] [lindex $words 1]]]"
        } elseif {[string match ".*" $line]} {
            lappend cards $line
        }
    }
    return $cards
}

# Model cards, temperature and supply for one corner of the specification.
# The kit pairs its passive corners with typical transistors only, so they
# are swapped in here, as signoff does.
proc lnasize::spice::header {kit corner} {
    set library [file join [dict get $kit folder] [lnasize::kit::get $kit models.library]]
    set text [join [section $library [dict get $corner process]] \n]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    if {$res ne "typ"} {
        set text [string map [list res_nom res_$res cap_nom cap_$cap res_typical__cap_typical res_${res}__cap_$cap] $text]
    }
    append text "\n.option seed=1 $lnasize::spice::options\n.temp [dict get $corner temp]\n.param vdd=[dict get $corner vdd]\n"
}

# Sizes under 1e-3 on the kit's device lines become microns, as signoff
# writes them before it simulates. The spiral model of each kit takes its
# sizes in this convention.
proc lnasize::spice::for_ngspice {kit text} {
    if {[dict get $kit name] ne "sky130"} {
        return $text
    }
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^x\S*\s.*\s(sky130_fd_pr__\w+|inductor2)(\s|$)} $line]} {
            set out {}
            foreach word [split $line " "] {
                if {[regexp -nocase {^([wl])=([-+0-9.eE]+)$} $word -> key value] && $value > 0 && $value < 1e-3} {
                    set word "$key=[format %.6g [expr {$value * 1e6}]]"
                }
                lappend out $word
            }
            set line [join $out " "]
        }
        lappend lines $line
    }
    join $lines \n
}

# Runs one deck in its own folder with one thread. Returns {name value ...}
# of the lines "name = number" that it prints. A run that errors, prints
# nothing or prints no number for a name stops with the folder named.
proc lnasize::spice::run {folder deck {extra {}}} {
    variable failures
    variable number
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10"
    close $handle
    set handle [open [file join $folder run.sp] w]
    puts $handle $deck
    close $handle
    set log [file join $folder run.log]
    set saved [pwd]
    set ::env(SPICE_USERINIT_DIR) [file normalize $folder]
    cd $folder
    set code [catch {exec ngspice -b run.sp >& run.log} message]
    cd $saved
    if {![file exists $log]} {
        error "ngspice did not run in $folder: $message"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set bad {}
    foreach line [split $text \n] {
        if {[regexp $failures $line]} {
            lappend bad [string trim $line]
        }
    }
    if {[llength $bad]} {
        error "ngspice failed in $folder: [join [lrange $bad 0 2] {; }]"
    }
    if {$code && ![regexp {ngspice-\d+ done} $text]} {
        error "ngspice failed in $folder: $message"
    }
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value] && $name ni $extra} {
            if {[regexp "^$number\$" $value]} {
                dict set values [string tolower $name] $value
            } elseif {[regexp -nocase {^(nan|inf|-inf|failed)} $value]} {
                error "ngspice in $folder printed no number for $name: $value"
            }
        }
    }
    if {![dict size $values]} {
        error "ngspice in $folder printed no figure"
    }
    return $values
}

proc lnasize::spice::value {values name folder} {
    if {![dict exists $values $name]} {
        error "ngspice in $folder did not print $name"
    }
    dict get $values $name
}

# A step of a long command, announced on stderr with the ngspice runs that
# it will start.
proc lnasize::spice::step {text runs} {
    puts stderr "lnasize: $text, $runs ngspice [expr {$runs == 1 ? {run} : {runs}}]"
    flush stderr
}
