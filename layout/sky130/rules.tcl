package require lnasize

namespace eval lnasize::layout {
    variable ruleset {}
}

# The one ruleset of every drawing procedure, read from the kit table.
# Lengths are whole nanometres and areas square nanometres, so that every
# coordinate of a drawing is exact. A name with several keys takes the
# largest of them. The spiral and the stage name some rules differently,
# and both names are kept.
proc lnasize::layout::ruleset {} {
    variable ruleset
    if {[dict size $ruleset]} {
        return $ruleset
    }
    set kit [lnasize::kit::load sky130]
    foreach {name keys} {
        grid               grid
        metal_width        met5.width.min
        metal_spacing      met5.spacing
        top_spacing        met5.spacing
        via_size           via4.size
        via4               via4.size
        via_surround       via4.met5.surround
        via_spacing        via4.spacing
        under_spacing      met4.spacing.wide
        via4_inset         via4.met5.surround
        contact_size       licon.size
        tap_surround       tap.licon.surround
        local_surround     li.licon.surround
        local_contact_size mcon.size
        contact            mcon.size
        bottom_surround    met1.mcon.surround
        contact_inset      met1.mcon.surround
        via1               via1.size
        via1_inset         via1.surround
        via2               via2.size
        via2_inset         {via2.met2.surround via2.met3.surround}
        via3               via3.size
        via3_inset         {via3.met3.surround via3.met4.surround}
        low_spacing        {met1.spacing.wide met2.spacing.wide met3.spacing.wide}
        mim_spacing        mim.metal3.spacing
    } {
        set values [lmap key $keys {expr {round([lnasize::kit::get $kit $key] * 1e9)}}]
        dict set ruleset $name [tcl::mathfunc::max {*}$values]
    }
    foreach {name key} {
        metal_area  met5.area.min
        tap_area    tap.area.min
        local_area  li.area.min
        bottom_area met1.area.min
    } {
        dict set ruleset $name [expr {round([lnasize::kit::get $kit $key] * 1e18)}]
    }
    return $ruleset
}
