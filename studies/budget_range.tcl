lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lnasize

# the sizing alone, without the command's range check
lassign $argv budget folder
set kit [lnasize::kit::load sky130]
set band [lnasize::kit::band 2.4]
file delete -force $folder
file mkdir $folder
if {[catch {lnasize::stage1::size $kit $band [expr {$budget * 1e-3}] $folder [file join $folder runs]} result]} {
    puts "budget $budget mW: fails: [lindex [split $result \n] 0]"
    exit
}
set least 1e9
dict for {name scales} [dict get $result predictions] {
    dict for {scale values} $scales {
        set least [expr {min($least, [dict get $values s21_db])}]
    }
}
puts [format "budget %s mW: sized in %d passes, M1 %d fingers, %.3f mA at tt, worst-case power %.3f mW at %s, share %.3f mW, least S21 %.2f dB, NF at slow_hot %.2f dB" \
    $budget [dict get $result passes] [dict get $result fingers] [expr {[dict get $result current] * 1e3}] \
    [expr {[dict get $result worst] * 1e3}] [dict get $result drawing] [expr {[dict get $result limit] * 1e3}] $least \
    [dict get $result predictions slow_hot 1.0 nf_db]]
