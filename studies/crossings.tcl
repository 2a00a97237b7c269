lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lnasize

# the crossings take the passive corner that the locked corners pair with
# their process: high for ss, low for ff
set kit [lnasize::kit::load sky130]
set design [file join $lnasize::home designs sky130_2.4]
set runs [file join $lnasize::home build crossings]
file delete -force $runs
foreach {name process vdd temp res} {ss_cold ss 1.62 -40 high ss_room ss 1.62 27 high ff_hot ff 1.62 85 low} {
    set corner [dict create name $name process $process vdd $vdd temp $temp res $res cap $res]
    foreach scale {0.9 1.0 1.1} {
        set folder [file join $runs $name-$scale]
        set op [lnasize::stage1::bench $kit $design stage1_op $corner [file join $folder op] [list ibias_scale $scale]]
        set loop [lnasize::stage1::bench $kit $design stage1_loop $corner [file join $folder loop] [list ibias_scale $scale]]
        set powerup [lnasize::stage1::bench $kit $design stage1_powerup $corner [file join $folder powerup] [list ibias_scale $scale]]
        set slow [lnasize::stage1::bench $kit $design stage1_powerup_slow $corner [file join $folder slow] [list ibias_scale $scale]]
        puts [format "%-8s %4s  stage %.4f mA  headroom %.4f V  regulation %.3f mV  margin %.1f deg  settle %.0f ns  final %.4f %%  ringing %.5f mV  slow final %.5f %%" \
            $name $scale [dict get $op stage_ma] [dict get $op headroom_v] [dict get $op regulation_mv] [dict get $loop phase_margin_deg] \
            [dict get $powerup settle_ns] [dict get $powerup final_error_pct] [dict get $powerup ringing_mv] [dict get $slow final_error_pct]]
    }
}
