# numtank loader

namespace eval numtank {
    variable home [file dirname [file normalize [info script]]]

    # Thick-oxide device kinds and their Magic types
    variable kinds {
        nfet_g5v0d10v5 {diff mvndiff contact mvndc tap mvpsd tapcontact mvpsc well {}}
        pfet_g5v0d10v5 {diff mvpdiff contact mvpdc tap mvnsd tapcontact mvnsc well nwell}
    }

    # Rule values in um, from the sky130 rules that Magic's tech file checks
    variable rule {
        grid 0.005
        w_min 0.42 l_min 0.5
        strip 0.37 cut 0.17 cut_to_gate 0.1
        poly_pad_gap 0.35 poly_pad_over 0.08
        li_min 0.17 li_space 0.17
        m1_space 0.14 m2_space 0.14 m3_space 0.3
        via1_size 0.15 via1_m1_over 0.085 via2_size 0.2 via2_over 0.085
        tap_width 0.41 tap_to_diff 0.4
        nwell_over_diff 0.33 nwell_over_tap 0.33 ptap_to_nwell 0.13 pdiff_to_ptap 0.76
    }
}

foreach part {fail snap grid_check options rect device order_check centroid_check finger_row guard_ring via_stack cross_pair mim_cap junction striped_junction comb_junction poly_resistor inverter switch_unit tail_mirror via_tower stacked_bus write_paths spiral_path spiral_outline spiral} {
    source [file join $numtank::home $part.tcl]
}
unset part

package provide numtank 0.1
