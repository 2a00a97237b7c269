source [file join [file dirname [info script]] common.tcl]

test kit-sources-1 {every kit entry names a kit file that holds its text} -body {
    set missing {}
    foreach name [lnasize::kit::known] {
        set kit [lnasize::kit::load $name]
        dict for {key source} [dict get $kit sources] {
            lassign $source file text
            set path [file join [dict get $kit folder] $file]
            if {![file readable $path]} {
                lappend missing "$name $key: no file $file"
                continue
            }
            set handle [open $path]
            set body [read $handle]
            close $handle
            if {[string first $text $body] < 0} {
                lappend missing "$name $key: $file does not hold '$text'"
            }
        }
    }
    set missing
} -result {}

test kit-unknown-1 {an unknown kit stops with the known ones} -body {
    lnasize::kit::load nokit
} -returnCodes error -result {unknown kit 'nokit': known kits are sky130}

test kit-band-1 {an unknown band stops with the known ones} -body {
    lnasize::kit::band 5.8
} -returnCodes error -match glob -result {unknown band '5.8': known bands are 2.4*}

test kit-pdkroot-1 {a missing PDK_ROOT stops} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    lnasize::kit::load sky130
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {PDK_ROOT is not set*}

test kit-corners-1 {the corners are the locked specification's} -body {
    lmap corner [dict get [lnasize::kit::load sky130] corners] {
        dict get $corner name
    }
} -result {tt slow_hot fast_cold}

test kit-band-2 {a band is matched by its value} -body {
    lmap text {2.40 2.4e0 2.400} {dict get [lnasize::kit::band $text] name}
} -result {2.4 2.4 2.4}

test kit-band-3 {a value near a band but not on it, or garbled, is refused} -body {
    lmap text {2.41 2.4GHz {}} {
        catch {lnasize::kit::band $text} message
        set message
    }
} -result {{unknown band '2.41': known bands are 2.4 (GHz)} {unknown band '2.4GHz': known bands are 2.4 (GHz)} {unknown band '': known bands are 2.4 (GHz)}}

cleanupTests
