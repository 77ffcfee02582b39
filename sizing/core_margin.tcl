# Start-up margin of the whole core

namespace eval sizing {}
foreach {part command} {corner_header corner_header spice_run spice_run margin margin study_procedures study_deck} {
    if {[info commands sizing::$command] eq ""} {
        source [file join [file dirname [info script]] $part.tcl]
    }
}
unset -nocomplain part command

proc sizing::core_margin {args} {
    variable root
    set usage "core_margin corner ?-band 0..4? ?-vctrl V? ?-from Hz? ?-to Hz?"
    if {[llength $args] < 1 || [llength $args] % 2 == 0} {
        return -code error -errorcode {SIZING REFUSED} "sizing: usage is $usage"
    }
    set corner [lindex $args 0]
    set locked [locked_corner [file join $root signoff vco.limits.toml] $corner]
    set options [dict create -band 4 -vctrl [dict get $locked params vctrl_lo] -from 5e8 -to 2.5e9]
    foreach {key value} [lrange $args 1 end] {
        if {![dict exists $options $key]} {
            return -code error -errorcode {SIZING REFUSED} "sizing: unknown option '$key', usage is $usage"
        }
        dict set options $key $value
    }
    set from [check_number "sweep start" [dict get $options -from] 0]
    set to [check_number "sweep end" [dict get $options -to] [format %g $from]]
    set coil [file join $root build models coil.spice]
    if {![file isfile $coil]} {
        return -code error -errorcode {SIZING REFUSED} "sizing: no coil model $coil (make build/models/coil.spice)"
    }

    # Start from the study's deck and swap its control block for an operating point and a sweep
    set bench [bench_netlist [file join $root benches startup.sp]]
    set deck [study_deck $bench $locked [dict get $options -band] [dict get $options -vctrl] \
        [list $coil [file join $root cells vco_core.spice]]]
    set deck [string range $deck 0 [string first "\n.control\n" $deck]]
    append deck "Iin outn outp DC 0 AC 1\n"

    # Sum gm and gds over each device's fingers in the core's pairs
    set pairs [dict create]
    foreach side {n p} {
        dict set pairs $side [pair_fingers [file join $root cells core_pair_$side.spice]]
    }
    lassign [finger_sums $pairs @m.xdut.x] sum_lines sums
    set control [list .control "set num_threads=1" "alter [dict get $bench source] dc = [dict get $options -vctrl]" op \
        {*}$sum_lines]
    lappend control "let idd = -i(vdd)" "let tail_v = v(xdut.tail)" \
        "let tail_vdsat = @m.xdut.xm.xtail.msky130_fd_pr__nfet_g5v0d10v5\[vdsat\]" "print idd tail_v tail_vdsat [join $sums]" \
        "ac lin [expr {int(($to - $from) / 0.5e6) + 1}] $from $to" \
        "let y = 1 / (v(outp) - v(outn))" "let y_im = imag(y)" "let y_re = real(y)" \
        "meas ac f0 when y_im=0 rise=1" "meas ac re_y find y_re when y_im=0 rise=1" .endc .end
    set values [spice_values [spice_run "[string trimright $deck \n]\n[join $control \n]\n"]]
    foreach name [list idd tail_v tail_vdsat f0 re_y {*}$sums] {
        if {![dict exists $values $name]} {
            return -code error -errorcode {SIZING SPICE} "sizing: ngspice printed no $name for the core at $corner"
        }
    }

    # Split Re(Y) into the pairs' gain and the tank's loss
    set gm [expr {([dict get $values gmn_a] + [dict get $values gmn_b] + [dict get $values gmp_a] + [dict get $values gmp_b]) / 4.0}]
    set gds [expr {([dict get $values gdsn_a] + [dict get $values gdsn_b] + [dict get $values gdsp_a] + [dict get $values gdsp_b]) / 4.0}]
    set re_y [dict get $values re_y]
    set tank [expr {$re_y + $gm - $gds}]
    if {$tank <= 0} {
        return -code error -errorcode {SIZING REFUSED} \
            "sizing: Re(Y) [format %.4g $re_y] S at $corner leaves the tank no loss, so the split is not credible"
    }
    return [dict create corner $corner band [dict get $options -band] vctrl [dict get $options -vctrl] \
        f_mhz [expr {[dict get $values f0] / 1e6}] re_y $re_y gm $gm gds $gds rp [expr {1.0 / $tank}] \
        itail [expr {[dict get $values idd] - [dict get $locked params iref]}] \
        tail_v [dict get $values tail_v] tail_vdsat [dict get $values tail_vdsat] \
        margin [expr {$gm / ($tank + $gds)}] margin_without_gds [expr {$gm / $tank}]]
}
