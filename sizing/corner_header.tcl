# Corner model header

namespace eval sizing {
    variable corners {
        tt {fet tt passive nom rescap res_typical__cap_typical temp 27 vdd 3.3}
        ss {fet ss passive high rescap res_high__cap_high temp 85 vdd 3.0}
        ff {fet ff passive low rescap res_low__cap_low temp -40 vdd 3.6}
        ss_cold {fet ss passive high rescap res_high__cap_high temp -40 vdd 3.0}
        ff_hot {fet ff passive low rescap res_low__cap_low temp 85 vdd 3.0}
        ss_low {fet ss passive low rescap res_low__cap_low temp 85 vdd 3.0}
        ff_high {fet ff passive high rescap res_high__cap_high temp -40 vdd 3.6}
    }
}

# Looks up one value of a corner, refusing an unknown corner
proc sizing::corner_value {corner key} {
    variable corners
    if {![dict exists $corners $corner]} {
        return -code error -errorcode {SIZING REFUSED} \
            "sizing: unknown corner '$corner', use one of [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $corner $key]
}

proc sizing::corner_header {args} {
    if {[llength $args] != 1} {
        return -code error -errorcode {SIZING REFUSED} "sizing: corner_header needs one corner name (tt, ss or ff)"
    }
    set corner [lindex $args 0]
    foreach key {fet passive rescap temp vdd} {
        set $key [corner_value $corner $key]
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return -code error -errorcode {SIZING REFUSED} "sizing: PDK_ROOT is not set, so the kit's models cannot be found"
    }
    set combined [file join $::env(PDK_ROOT) sky130A libs.tech combined]

    # List the kit's files in the order of its own corner section
    set files [list \
        continuous/parameters_fet_$fet.spice \
        continuous/parameters_res_$passive.spice \
        continuous/parameters_cap_$passive.spice \
        continuous/models_global.spice \
        continuous/models_fet.spice \
        continuous/models_bjt.spice \
        continuous/models_diodes.spice \
        continuous/models_resistors.spice \
        continuous/models_capacitors.spice \
        corners/$fet.spice \
        corners/$fet/specialized_cells.spice \
        rescap/$rescap.spice \
        rescap/${rescap}__lin.spice]

    # Write the switches, the includes, the temperature and the supply
    set lines {}
    foreach parameter {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
        lappend lines ".param $parameter"
    }
    foreach name $files {
        set path [file join $combined $name]
        if {![file isfile $path]} {
            return -code error -errorcode {SIZING REFUSED} "sizing: the kit has no model file $path for corner $corner"
        }
        lappend lines ".include $path"
    }
    lappend lines ".temp $temp" ".param vdd=$vdd"
    return "[join $lines \n]\n"
}
