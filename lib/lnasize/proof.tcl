namespace eval lnasize::proof {
    variable keys {name figure min max unit about cell stretch at corners reason samples statistic out_of_reach}
}

# A value of the signoff configuration's [[spec]] tables: a quoted string,
# a number, true or false, or an inline table of lists such as
# {ibias_scale = [0.9, 1.1]}, which becomes a dict of lists.
proc lnasize::proof::value {text where} {
    set number $lnasize::spice::number
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> inner]} {
        return $inner
    }
    if {[regexp "^$number\$" $text] || $text in {true false}} {
        return $text
    }
    if {[regexp {^\{(.*)\}$} $text -> inner]} {
        set result [dict create]
        set rest [string trim $inner]
        while {$rest ne ""} {
            if {![regexp {^(\w+)\s*=\s*\[([^\]]*)\]\s*(?:,\s*(.*))?$} $rest -> key items rest]} {
                error "$where: cannot read '$text'"
            }
            set list {}
            foreach item [split $items ,] {
                set item [string trim $item]
                if {[regexp {^"([^"]*)"$} $item -> inner]} {
                    lappend list $inner
                } elseif {[regexp "^$number\$" $item]} {
                    lappend list $item
                } else {
                    error "$where: cannot read '$item' in '$text'"
                }
            }
            if {![llength $list]} {
                error "$where: $key has no values"
            }
            dict set result $key $list
            set rest [string trim $rest]
        }
        return $result
    }
    error "$where: cannot read the value '$text'"
}

# The rows of one cell in a signoff configuration, each a dict with name,
# bench, figure, min and/or max, unit, stretch and at. Only [[spec]] tables
# are read, and every line in them must parse.
proc lnasize::proof::rows {path cell} {
    variable keys
    if {![file readable $path]} {
        error "cannot read the stage's rows: $path is missing"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set rows {}
    set row {}
    set inside 0
    set number 0
    foreach line [concat $lines {{[end]}}] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend rows [check $row $path]
            }
            set inside [expr {$line eq {[[spec]]}}]
            set row [dict create line $number]
            continue
        }
        if {!$inside} continue
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key text]} {
            error "$path line $number: cannot read '$line'"
        }
        if {$key ni $keys} {
            error "$path line $number: unknown key '$key'"
        }
        dict set row $key [value [regsub {\s+#[^"]*$} $text ""] "$path line $number"]
    }
    set found [lmap row $rows {expr {[dict exists $row cell] && [dict get $row cell] eq $cell ? $row : [continue]}}]
    if {![llength $found]} {
        error "$path has no row for cell $cell"
    }
    return $found
}

proc lnasize::proof::check {row path} {
    set where "$path line [dict get $row line]"
    foreach key {name figure} {
        if {![dict exists $row $key]} {
            error "$where: the row has no $key"
        }
    }
    if {![regexp {^(\w+)\.(\w+)$} [dict get $row figure] -> bench figure]} {
        error "$where: figure '[dict get $row figure]' is not BENCH.NAME"
    }
    if {![dict exists $row min] && ![dict exists $row max]} {
        error "$where: row [dict get $row name] has neither min nor max"
    }
    foreach key {min max} {
        if {[dict exists $row $key] && ![regexp "^$lnasize::spice::number\$" [dict get $row $key]]} {
            error "$where: $key of row [dict get $row name] is not a number"
        }
    }
    dict set row bench $bench
    dict set row figure $figure
    foreach {key default} {unit "" stretch false at {}} {
        if {![dict exists $row $key]} {
            dict set row $key $default
        }
    }
    return $row
}

# The points at which prove judges a row: every combination of its at
# values, each at every reference current of scales.
proc lnasize::proof::points {row scales} {
    set points [list [dict create]]
    set at [dict remove [dict get $row at] ibias_scale]
    dict for {key values} $at {
        set grown {}
        foreach point $points {
            foreach value $values {
                lappend grown [dict merge $point [dict create $key $value]]
            }
        }
        set points $grown
    }
    set result {}
    foreach scale $scales {
        foreach point $points {
            lappend result [dict merge [dict create ibias_scale $scale] $point]
        }
    }
    return $result
}

# met, missed, or missed for a stretch row; a value that is no number fails.
proc lnasize::proof::judge {row value} {
    if {![regexp "^$lnasize::spice::number\$" $value]} {
        error "row [dict get $row name]: '$value' is not a number"
    }
    set met 1
    if {[dict exists $row min] && $value < [dict get $row min]} {
        set met 0
    }
    if {[dict exists $row max] && $value > [dict get $row max]} {
        set met 0
    }
    if {$met} {
        return met
    }
    expr {[dict get $row stretch] eq "true" ? "missed (stretch)" : "MISSED"}
}

proc lnasize::proof::limit {row} {
    set parts {}
    foreach key {min max} {
        if {[dict exists $row $key]} {
            lappend parts "$key [dict get $row $key]"
        }
    }
    join $parts ", "
}

# Every row of the stage at every named corner, every reference current
# and every at point, each bench run once for each corner and point.
# Returns the printed table and the count of binding rows missed.
proc lnasize::proof::prove {kit band design_folder runs corners rows {scales {0.9 1.0 1.1}}} {
    set lines [list "Input stage in ngspice ([dict get $kit name], [dict get $band name] GHz band), every row of the stage at 0.9, 1.0 and 1.1 times the reference" ""]
    lappend lines [format "%-10s %-9s %-27s %-20s %10s %-5s %-14s %s" corner reference point row value unit limit verdict]
    set missed 0
    set stretched 0
    set judged 0
    set results [dict create]
    foreach name $corners {
        set corner [lnasize::kit::corner $kit $name]
        foreach row $rows {
            foreach point [points $row $scales] {
                set bench [dict get $row bench]
                set key [list $bench $point]
                set folder [file join $runs $name [join [concat $bench {*}[dict values $point]] -]]
                if {![dict exists $results $key]} {
                    dict set results $key [lnasize::stage1::bench $kit $design_folder $bench $corner $folder $point]
                }
                set value [lnasize::spice::value [dict get $results $key] [dict get $row figure] $folder]
                set verdict [judge $row $value]
                incr judged
                if {$verdict eq "MISSED"} {
                    incr missed
                } elseif {$verdict ne "met"} {
                    incr stretched
                }
                set rest [join [lmap {k v} [dict remove $point ibias_scale] {string cat $k=$v}] " "]
                lappend lines [format "%-10s %-9s %-27s %-20s %10.4f %-5s %-14s %s" $name [dict get $point ibias_scale] $rest \
                    [dict get $row name] $value [dict get $row unit] [limit $row] $verdict]
            }
        }
        set results [dict create]
    }
    lappend lines ""
    if {!$missed && !$stretched} {
        lappend lines "every row met at $judged points"
    } else {
        lappend lines "$missed binding rows missed and $stretched stretch rows missed, of $judged points"
    }
    dict create text [join $lines \n] missed $missed stretched $stretched judged $judged
}
