namespace eval lnasize::proof {
    variable keys {name figure min max unit about cell stretch at corners reason samples statistic out_of_reach}
}

# A value of the signoff configuration's [[spec]] tables: a quoted string,
# a number, true or false, a list such as ["tt"], or an inline table of
# lists such as {ibias_scale = [0.9, 1.1]}, which becomes a dict of lists.
proc lnasize::proof::value {text where} {
    set number $lnasize::spice::number
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> inner]} {
        return $inner
    }
    if {[regexp "^$number\$" $text] || $text in {true false}} {
        return $text
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        return [items $inner $text $where]
    }
    if {[regexp {^\{(.*)\}$} $text -> inner]} {
        set result [dict create]
        set rest [string trim $inner]
        while {$rest ne ""} {
            if {![regexp {^(\w+)\s*=\s*\[([^\]]*)\]\s*(?:,\s*(.*))?$} $rest -> key items rest]} {
                error "$where: cannot read '$text'"
            }
            set list [items $items $text $where]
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

# The quoted strings and numbers of a list's inside, split at commas.
proc lnasize::proof::items {inside text where} {
    set list {}
    if {[string trim $inside] eq ""} {
        return $list
    }
    foreach item [split $inside ,] {
        set item [string trim $item]
        if {[regexp {^"([^"]*)"$} $item -> inner]} {
            lappend list $inner
        } elseif {[regexp "^$lnasize::spice::number\$" $item]} {
            lappend list $item
        } else {
            error "$where: cannot read '$item' in '$text'"
        }
    }
    return $list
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

# The sizer's predicted figures of one amplifier, from its report: corner,
# reference and NF, S11, S21 and S22 in dB.
proc lnasize::proof::predicted {path} {
    set text [lnasize::stage1::read_file $path]
    set number $lnasize::spice::number
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp "^  (\\w+) +($number) +($number) +($number) +($number) +($number) " $line -> name scale nf s11 s21 s22]} {
            dict set result $name $scale [dict create nf_max_db $nf s11_max_db $s11 s21_min_db $s21 s22_max_db $s22]
        }
    }
    if {![dict size $result]} {
        error "$path holds no prediction table"
    }
    return $result
}

# The rows of the amplifier: the locked rows that one run judges and the
# project's own rows of the cell. The mismatch rows and the power-up rows,
# whose transients are the longest runs, are signoff's alone.
proc lnasize::proof::amplifier_rows {kit} {
    set name [dict get $kit name]
    set rows [rows [file join $lnasize::home signoff lna_$name.limits.toml] lna_$name]
    if {![catch {rows [file join $lnasize::home signoff lna_$name.toml] lna_$name} own]} {
        lappend rows {*}$own
    }
    lmap row $rows {expr {[dict exists $row samples] || [string match powerup* [dict get $row bench]] ? [continue] : $row}}
}

# Both amplifiers at every corner at each row's reference currents, every
# figure beside its limit and the sizer's prediction, and at each corner
# and reference current whether the dual-CS amplifier beats the cascode
# reference on NF. Returns the text and the dual-CS amplifier's binding
# rows missed.
proc lnasize::proof::amplifiers {kit band folder runs corners} {
    set rows [amplifier_rows $kit]
    set lines {}
    set noise [dict create]
    set supply [dict create]
    set missed 0
    # every bench run that the rows need, in child processes
    set jobs {}
    foreach kind {dualcs cascode} {
        foreach name $corners {
            foreach row $rows {
                if {[dict exists $row corners] && $name ni [dict get $row corners]} continue
                foreach scale [expr {[dict exists $row at ibias_scale] ? [dict get $row at ibias_scale] : {1.0}}] {
                    set job [list $kind $name [dict get $row bench] $scale]
                    if {$job ni $jobs} {
                        lappend jobs $job
                    }
                }
            }
        }
    }
    set cache [dict create]
    foreach job $jobs values [lnasize::parallel::map [file join $runs jobs] [list lnasize::proof::bench $kit $folder $runs] $jobs] {
        dict set cache $job $values
    }
    foreach kind {dualcs cascode} report {amplifier_report.txt cascode_report.txt} {
        set cell [dict get $lnasize::amplifier::cells $kind]
        set predictions [predicted [file join $folder $report]]
        lappend lines "" "$cell in ngspice ([dict get $kit name], [dict get $band name] GHz band)" "" \
            [format "%-10s %-9s %-24s %10s %-5s %-14s %-17s %s" corner reference row value unit limit verdict predicted]
        foreach name $corners {
            foreach row $rows {
                if {[dict exists $row corners] && $name ni [dict get $row corners]} continue
                set scales [expr {[dict exists $row at ibias_scale] ? [dict get $row at ibias_scale] : {1.0}}]
                foreach scale $scales {
                    set bench [dict get $row bench]
                    set results [dict get $cache [list $kind $name $bench $scale]]
                    set place [file join $runs $kind $name $bench-$scale]
                    set value [lnasize::spice::value $results [dict get $row figure] $place]
                    set verdict [judge $row $value]
                    if {$kind eq "dualcs" && $verdict eq "MISSED"} {
                        incr missed
                    }
                    if {[dict get $row figure] eq "nf_max_db"} {
                        dict set noise $kind $name $scale $value
                    }
                    if {$bench eq "op"} {
                        dict set supply $kind $name $scale [lnasize::spice::value $results supply_ma $place]
                    }
                    set expected ""
                    if {[dict exists $predictions $name $scale [dict get $row figure]]} {
                        set expected [format %.2f [dict get $predictions $name $scale [dict get $row figure]]]
                        if {[dict get $row figure] eq "nf_max_db"} {
                            append expected " at the centre"
                        }
                    }
                    lappend lines [format "%-10s %-9s %-24s %10.4f %-5s %-14s %-17s %s" $name $scale [dict get $row name] \
                        $value [dict get $row unit] [limit $row] $verdict $expected]
                }
            }
        }
    }
    lappend lines "" "The Friis prediction against ngspice at the band centre (NF in dB)" \
        [format "  %-20s %-10s %-9s %9s %9s %9s" amplifier corner reference predicted ngspice distance]
    foreach kind {dualcs cascode} {
        foreach job $jobs {
            lassign $job owner name bench scale
            if {$owner ne $kind || $bench ne "noise"} continue
            set values [dict get $cache $job]
            set place [file join $runs $kind $name $bench-$scale]
            set measured [lnasize::spice::value $values nf_centre_db $place]
            set distance [lnasize::spice::value $values nf_error_db $place]
            # the bench reads -100 dB where it holds no prediction
            if {$distance > 50} continue
            lappend lines [format "  %-20s %-10s %-9s %9.3f %9.3f %9.3f" [dict get $lnasize::amplifier::cells $kind] $name $scale \
                [dict get [predicted [file join $folder [expr {$kind eq "dualcs" ? "amplifier_report.txt" : "cascode_report.txt"}]]] $name $scale nf_max_db] \
                $measured $distance]
        }
    }
    lappend lines "" "Dual-CS against the all-cascode reference at equal current (NF worst over the band, supply current in mA)"
    foreach name $corners {
        foreach scale [lsort -real [dict keys [dict get $noise dualcs $name]]] {
            set dual [dict get $noise dualcs $name $scale]
            set cascode [dict get $noise cascode $name $scale]
            set difference [expr {$cascode - $dual}]
            set word [expr {$difference > 0 ? "beats the reference by" : "loses to the reference by"}]
            set currents ""
            if {[dict exists $supply dualcs $name $scale] && [dict exists $supply cascode $name $scale]} {
                set currents [format " (%.3f and %.3f mA)" [dict get $supply dualcs $name $scale] [dict get $supply cascode $name $scale]]
            }
            lappend lines [format "  %-10s reference %-4s dual-CS %.3f dB, all-cascode %.3f dB%s: the dual-CS amplifier %s %.3f dB" \
                $name $scale $dual $cascode $currents $word [expr {abs($difference)}]]
        }
    }
    dict create text [join $lines \n] missed $missed
}

# One bench run of the proof: the amplifier, the corner, the bench and
# the reference current.
proc lnasize::proof::bench {kit folder runs job} {
    lassign $job kind name bench scale
    set corner [lnasize::kit::corner $kit $name]
    lnasize::amplifier::bench $kit $kind $folder $bench $corner [file join $runs $kind $name $bench-$scale] [list ibias_scale $scale]
}
