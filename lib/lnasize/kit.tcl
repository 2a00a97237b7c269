namespace eval lnasize::kit {
    # band name: low edge, high edge (Hz)
    variable bands {2.4 {2400e6 2483.5e6}}
}

proc lnasize::kit::known {} {
    lmap path [lsort [glob -nocomplain -directory [file join $lnasize::home kits] *.tcl]] {
        file rootname [file tail $path]
    }
}

# A band is named by its value in GHz, so 2.40 names the 2.4 band.
proc lnasize::kit::band {text} {
    variable bands
    set name ""
    if {[regexp "^$lnasize::spice::number\$" $text]} {
        foreach known [dict keys $bands] {
            if {abs($text - $known) < 1e-9} {
                set name $known
            }
        }
    }
    if {$name eq ""} {
        error "unknown band '$text': known bands are [join [dict keys $bands] {, }] (GHz)"
    }
    lassign [dict get $bands $name] low high
    dict create name $name low $low high $high centre [expr {($low + $high) / 2.0}]
}

proc lnasize::kit::load {name} {
    if {$name ni [known]} {
        error "unknown kit '$name': known kits are [join [known] {, }]"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set: it names the folder that holds the process kits"
    }
    set entries [apply {{path} {source $path; return $entries}} [file join $lnasize::home kits $name.tcl]]
    set values [dict create]
    set sources [dict create]
    foreach {key value file text} $entries {
        dict set values $key $value
        dict set sources $key [list $file $text]
    }
    set folder [file join $::env(PDK_ROOT) [dict get $values kit.folder]]
    if {![file isdirectory $folder]} {
        error "kit $name needs $folder, which does not exist under PDK_ROOT"
    }
    dict create name $name folder $folder values $values sources $sources corners [corners $name]
}

proc lnasize::kit::get {kit key} {
    if {![dict exists $kit values $key]} {
        error "kit [dict get $kit name] has no entry $key"
    }
    dict get $kit values $key
}

# The corners are the locked specification's, read from its copy under signoff/.
proc lnasize::kit::corners {name} {
    set path [file join $lnasize::home signoff lna_$name.limits.toml]
    if {![file readable $path]} {
        error "cannot read the corners of kit $name: $path is missing"
    }
    set found {}
    set corner {}
    set inside 0
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    foreach line [concat $lines {{[end]}}] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                foreach key {name process vdd temp} {
                    if {![dict exists $corner $key]} {
                        error "$path: a corner has no $key"
                    }
                }
                lappend found $corner
            }
            set inside [expr {$line eq {[[corner]]}}]
            set corner [dict create res typ cap typ]
            continue
        }
        if {$inside && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set corner $key $value
        }
    }
    if {![llength $found]} {
        error "$path holds no corner"
    }
    return $found
}

proc lnasize::kit::corner {kit name} {
    foreach corner [dict get $kit corners] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "kit [dict get $kit name] has no corner $name"
}
