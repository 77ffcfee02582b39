# Sizing procedure tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
foreach name {corner_header spice_run amplitude margin kvco bank_tiling study_procedures core_margin} {
    source [file join $::project sizing $name.tcl]
}

set sizing_dir [file join $::scratch sizing]
file delete -force $sizing_dir
file mkdir $sizing_dir
set pair_includes ".include $::project/cells/pair_n.spice\n.include $::project/cells/pair_p.spice"

# Give refused for one error line that starts with sizing: and matches the pattern
proc sizing_refusal {command pattern} {
    set status [catch {uplevel 1 $command} message]
    if {$status != 1} { return "accepted: $message" }
    if {![string match "sizing: *" $message] || [string first \n $message] >= 0} { return "bad line: $message" }
    if {![string match $pattern $message]} { return "wrong reason: $message" }
    return refused
}

# Print value against target and give 1 when it lies within percent
proc sizing_within {label value target percent} {
    set error [expr {100.0 * ($value - $target) / $target}]
    puts [format "sizing %s: %.6g against %.6g, %+.2f %% (limit %g %%)" $label $value $target $error $percent]
    return [expr {abs($error) <= $percent}]
}

# Run a deck body on a corner's header and give its printed values
proc sizing_deck {corner body} {
    set deck "* sizing test at $corner\n[sizing::corner_header $corner]$body\n.end\n"
    return [sizing::spice_values [sizing::spice_run $deck]]
}

# Write a scratch file and give its path
proc sizing_write {name text} {
    set path [file join $::sizing_dir $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Test the corner header

test sizing-header-ss-text {the ss header holds the sign-off tool's lines, then vdd} -body {
    set reference {.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.temp 85
.param vdd=3.0
}
    string equal [sizing::corner_header ss] [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $reference]
} -result 1

# Rebuild a header from the kit's library section with the passive corner swapped in
proc sizing_kit_header {process passive temp vdd} {
    set combined [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set handle [open [file join $combined sky130.lib.spice] r]
    set text [read $handle]
    close $handle
    set start [expr {[string first "\n.lib $process\n" $text] + [string length ".lib $process"] + 2}]
    set section [string range $text $start [string first "\n.endl" $text $start]]
    set section [string map [list res_nom res_$passive cap_nom cap_$passive res_typical__cap_typical \
        [expr {$passive eq "nom" ? "res_typical__cap_typical" : "res_${passive}__cap_$passive"}]] $section]
    set lines {}
    foreach line [split $section \n] {
        if {[regexp {^\.include\s+(\S+)} $line - name]} {
            lappend lines ".include [file join $combined $name]"
        } elseif {[string match .* $line]} {
            lappend lines $line
        }
    }
    return "[join [list {*}$lines ".temp $temp" ".param vdd=$vdd"] \n]\n"
}

foreach {corner fet passive temp vdd} {tt tt nom 27 3.3 ss ss high 85 3.0 ff ff low -40 3.6
        ss_cold ss high -40 3.0 ff_hot ff low 85 3.0 ss_low ss low 85 3.0 ff_high ff high -40 3.6} {
    test sizing-header-kit-$corner "the $corner header is the kit's $fet section with $passive passives" -body {
        string equal [sizing::corner_header $corner] [sizing_kit_header $fet $passive $temp $vdd]
    } -result 1
}

# Compute the kit's MIM capacitance from its area and edge parameters
proc sizing_mim {passive w l} {
    set handle [open [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous parameters_cap_$passive.spice] r]
    set text [read $handle]
    close $handle
    foreach name {ca dw} {
        regexp "sw_cap_mim_$name = \\{(\\S+)\\+corner_factor\\*(\\S+)\\}" $text - base shift
        set $name [expr {$base + $shift}]
    }
    return [expr {$ca * ($w + $dw * 1e6) * ($l + $dw * 1e6)}]
}

test sizing-header-spice {each header runs in ngspice at its temperature and supply, with its corner's MIM} -body {
    set found {}
    foreach corner {tt ss ff} temp {27 85 -40} vdd {3.3 3.0 3.6} passive {nom high low} {
        set deck "* header check\n[sizing::corner_header $corner]Vdd vdd 0 {vdd}\nVt top 0 DC 0 AC 1\n"
        append deck "Xc top 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20\n"
        append deck ".control\nset num_threads=1\nop\nprint v(vdd)\nac lin 1 1e6 1e6\nlet cmim = imag(-i(vt)) / (2 * pi * 1e6)\nprint cmim\n.endc\n.end\n"
        set output [sizing::spice_run $deck]
        set values [sizing::spice_values $output]
        regexp {analysis at TEMP = (\S+)} $output - used
        puts [format "sizing header %s: TEMP %.2f C, vdd %.3f V, MIM 20 x 20 um %.4g F" $corner $used [dict get $values v(vdd)] [dict get $values cmim]]
        lappend found [expr {abs($used - $temp) < 0.01}] [expr {abs([dict get $values v(vdd)] - $vdd) < 1e-6}] \
            [sizing_within "MIM at $corner against cap_$passive" [dict get $values cmim] [sizing_mim $passive 20 20] 1]
    }
    set found
} -result {1 1 1 1 1 1 1 1 1}

test sizing-header-refusals {an unknown corner, no corner, two corners and no PDK_ROOT are refused} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set without [sizing_refusal {sizing::corner_header tt} {*PDK_ROOT*}]
    set ::env(PDK_ROOT) $saved
    list [sizing_refusal {sizing::corner_header nokit} {*unknown corner 'nokit'*}] \
        [sizing_refusal {sizing::corner_header} {*one corner*}] \
        [sizing_refusal {sizing::corner_header tt ss} {*one corner*}] $without
} -result {refused refused refused refused}

# Test the ngspice run

test sizing-run-divider {a divider and an RC pole come back as the hand values} -body {
    set output [sizing::spice_run "* divider\nVin in 0 DC 3 AC 1\nR1 in mid 2k\nR2 mid 0 1k\nC1 mid 0 1p\n.control\nset num_threads=1\nop\nprint v(mid)\nac dec 200 1e6 1e11\nmeas ac f3db when vdb(mid)=-12.5424\n.endc\n.end\n"]
    set values [sizing::spice_values $output]
    # Expect the pole of 2k and 1k in parallel with 1 pF at 238.73 MHz, 3 dB under the divider's -9.5424 dB
    list [sizing_within "divider" [dict get $values v(mid)] 1.0 0.01] \
        [sizing_within "RC pole" [dict get $values f3db] [expr {1 / (2 * acos(-1) * 2e3 / 3 * 1e-12)}] 1]
} -result {1 1}

test sizing-run-scratch {a good run leaves no folder behind and a failed one keeps its deck} -body {
    set before [glob -nocomplain -directory [file join $::project build sizing] run_[pid]_*]
    sizing::spice_run "* quiet\nR1 a 0 1k\nI1 0 a 1m\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    set clean [expr {[llength [glob -nocomplain -directory [file join $::project build sizing] run_[pid]_*]] == [llength $before]}]
    catch {sizing::spice_run "* broken\nX1 a 0 no_such_model\n.control\nset num_threads=1\nop\n.endc\n.end\n"} message
    regexp {see (\S+)$} $message - kept
    set found [list $clean [file isfile $kept]]
    file delete -force [file dirname $kept]
    set found
} -result {1 1}

test sizing-run-refusals {no deck, an empty deck, no control block, no thread setting and ngspice errors are refused} -body {
    set control ".control\nset num_threads=1"
    list [sizing_refusal {sizing::spice_run} {*one deck*}] \
        [sizing_refusal {sizing::spice_run "  "} {*one deck*}] \
        [sizing_refusal {sizing::spice_run "* none\nR1 a 0 1k\n.op\n.end\n"} {*no .control*}] \
        [sizing_refusal {sizing::spice_run "* none\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"} {*num_threads=1*}] \
        [sizing_refusal {sizing::spice_run "* bad\nX1 a 0 no_such_model\n$control\nop\n.endc\n.end\n"} {*Error: unknown subckt*}] \
        [sizing_refusal {sizing::spice_run "* bad\nR1 a 0 1k\n$control\nop\nnosuchcommand\n.endc\n.end\n"} {*no such command*}] \
        [sizing_refusal {sizing::spice_run "* bad\nR1 a 0 1k\n$control\nop\nprint v(nowhere)\n.endc\n.end\n"} {*not available*}] \
        [sizing_refusal {sizing::spice_run "* bad\nR1 a 0 1k\nI1 0 a 1m\n$control\ntran 1n 10n\nmeas tran t1 when v(a)=5\n.endc\n.end\n"} {*Error: measure*}]
} -cleanup {
    foreach folder [glob -nocomplain -directory [file join $::project build sizing] run_[pid]_*] { file delete -force $folder }
} -result {refused refused refused refused refused refused refused refused}

# Test the amplitude

test sizing-amplitude-formula {2 mA into 200 ohm gives (4/pi) 0.4 V} -body {
    format %.6f [sizing::amplitude 2e-3 200]
} -result 0.509296

test sizing-amplitude-spice {a kit pair in an ideal 200 ohm tank swings within 10 % of the formula, current-limited} -body {
    # Load the formula's R_p with the pair's output conductance, which the tank sees too
    set pair [sizing::margin tt 200 -itail 2e-3]
    set rp [expr {1.0 / (1.0 / 200 + ([dict get $pair gdsn] + [dict get $pair gdsp]) / 2.0)}]
    set values [sizing_deck tt [join [list $::pair_includes \
        "Vdd vdd 0 {vdd}" "Xn outp outn tail 0 pair_n" "Xp outp outn vdd 0 pair_p" "Itail tail 0 2m" \
        "Lt outp outn 5n" "Ct outp outn 4.5p" "Rt outp outn 200" "Ik outn outp DC 0 PULSE(0 1m 1n 10p 10p 100p)" \
        .control "set num_threads=1" op \
        "let vthn = @m.xn.xa1.msky130_fd_pr__nfet_g5v0d10v5\[vth\]" \
        "let vthp = @m.xp.xa1.msky130_fd_pr__pfet_g5v0d10v5\[vth\]" "print vthn vthp" \
        "tran 20p 60n 0 20p" "let vd = v(outp) - v(outn)" \
        "meas tran peak_hi max vd from=50n to=60n" "meas tran peak_lo min vd from=50n to=60n" \
        "meas tran early_hi max vd from=40n to=50n" \
        "meas tran t_first when vd=0 rise=40" "meas tran t_last when vd=0 rise=50" .endc] \n]]
    set peak [expr {([dict get $values peak_hi] - [dict get $values peak_lo]) / 2.0}]
    set threshold [expr {min(abs([dict get $values vthn]), abs([dict get $values vthp]))}]
    puts [format "sizing amplitude: %.4f V peak at %.1f MHz, threshold %.3f V, R_p with the pair's gds %.1f ohm" \
        $peak [expr {10 / ([dict get $values t_last] - [dict get $values t_first]) / 1e6}] $threshold $rp]
    puts [format "sizing amplitude against (4/pi) I R_p at 200 ohm alone: %+.2f %%" [expr {100 * ($peak / [sizing::amplitude 2e-3 200] - 1)}]]
    # Call the swing current-limited while no device reaches triode, which takes a differential peak above a threshold
    list [sizing_within "amplitude against (4/pi) I R_p" $peak [sizing::amplitude 2e-3 $rp] 10] \
        [sizing_within "settling, 40 to 50 ns against 50 to 60 ns" [dict get $values early_hi] [dict get $values peak_hi] 1] \
        [expr {$peak < $threshold}]
} -result {1 1 1}

test sizing-amplitude-refusals {a missing, non-numeric or non-physical input is refused, a tiny one accepted} -body {
    list [sizing_refusal {sizing::amplitude 2e-3} {*needs itail*}] \
        [sizing_refusal {sizing::amplitude "" 200} {*itail is missing*}] \
        [sizing_refusal {sizing::amplitude 2e-3 abc} {*rp 'abc' is not a number*}] \
        [sizing_refusal {sizing::amplitude 2e-3 Inf} {*not a number*}] \
        [sizing_refusal {sizing::amplitude 0 200} {*itail 0 must be above 0*}] \
        [sizing_refusal {sizing::amplitude 2e-3 -5} {*rp -5 must be above 0*}] \
        [expr {[sizing::amplitude 1e-12 200] > 0}]
} -result {refused refused refused refused refused refused 1}

# Test the start-up margin

test sizing-margin-spice {Re(Y) across outp and outn at 10 MHz is -(gmn + gmp)/2 + (gdsn + gdsp)/2 within 15 % at ss} -body {
    set pair [sizing::margin ss 150]
    set values [sizing_deck ss [join [list $::pair_includes \
        "Vdd vdd 0 {vdd}" "Xn outp outn tail 0 pair_n" "Xp outp outn vdd 0 pair_p" "Itail tail 0 5m" \
        "Ltie outp outn 1" "Iin outn outp DC 0 AC 1" \
        .control "set num_threads=1" op "let v_op_tail = v(tail)" "print v_op_tail" \
        "ac lin 1 10e6 10e6" "let y = 1 / (v(outp) - v(outn))" "let g = real(y)" "print g" .endc] \n]]
    set expected [expr {-([dict get $pair gmn] + [dict get $pair gmp]) / 2.0 + ([dict get $pair gdsn] + [dict get $pair gdsp]) / 2.0}]
    puts [format "sizing margin ss: gmn %.4g S, gmp %.4g S, gdsn %.4g S, gdsp %.4g S, tail %.3f V, margin %.3f at 150 ohm" \
        [dict get $pair gmn] [dict get $pair gmp] [dict get $pair gdsn] [dict get $pair gdsp] [dict get $pair v_tail] [dict get $pair margin]]
    set gm [expr {([dict get $pair gmn] + [dict get $pair gmp]) / 2.0}]
    set gds [expr {([dict get $pair gdsn] + [dict get $pair gdsp]) / 2.0}]
    puts [format "sizing margin ss: %.3f without the output conductance" [dict get $pair margin_without_gds]]
    list [sizing_within "Re(Y) at 10 MHz" [dict get $values g] $expected 15] \
        [sizing_within "tail voltage, .ac deck against margin" [dict get $values v_op_tail] [dict get $pair v_tail] 1] \
        [expr {abs([dict get $pair margin] - $gm / (1 / 150.0 + $gds)) < 1e-9 && abs([dict get $pair margin_without_gds] - $gm * 150) < 1e-9}] \
        [expr {abs([dict get $pair gmn_a] / [dict get $pair gmn_b] - 1) < 1e-3 && [dict get $pair width_n] == 120 && [dict get $pair width_p] == 240}]
} -result {1 1 1 1}

test sizing-margin-sign {a margin 2 % over 1 gives Re(Y) < 0 with R_p across the ss pair, and 2 % under it Re(Y) > 0} -body {
    # Find the R_p of a margin of exactly 1, where gm / 2 = 1 / R_p + gds / 2
    set pair [sizing::margin ss 150]
    set gm [expr {([dict get $pair gmn] + [dict get $pair gmp]) / 2.0}]
    set gds [expr {([dict get $pair gdsn] + [dict get $pair gdsp]) / 2.0}]
    set unity [expr {1.0 / ($gm - $gds)}]
    set above [dict get [sizing::margin ss [expr {$unity * 1.02}]] margin]
    set below [dict get [sizing::margin ss [expr {$unity / 1.02}]] margin]
    set body [list $::pair_includes "Vdd vdd 0 {vdd}"]
    foreach side {above below} rp [list [expr {$unity * 1.02}] [expr {$unity / 1.02}]] {
        lappend body "Xn_$side p_$side n_$side t_$side 0 pair_n" "Xp_$side p_$side n_$side vdd 0 pair_p" "It_$side t_$side 0 5m" \
            "Lt_$side p_$side n_$side 1" "Rp_$side p_$side n_$side $rp" "Iin_$side n_$side p_$side DC 0 AC 1"
    }
    lappend body .control "set num_threads=1" "ac lin 1 10e6 10e6"
    foreach side {above below} {
        lappend body "let g_$side = real(1 / (v(p_$side) - v(n_$side)))" "print g_$side"
    }
    lappend body .endc
    set values [sizing_deck ss [join $body \n]]
    puts [format "sizing margin sign ss: R_p %.2f ohm for 1, margin %.4f with Re(Y) %.4g S, margin %.4f with Re(Y) %.4g S" \
        $unity $above [dict get $values g_above] $below [dict get $values g_below]]
    list [expr {$above > 1}] [expr {[dict get $values g_above] < 0}] [expr {$below < 1}] [expr {[dict get $values g_below] > 0}]
} -result {1 1 1 1}

test sizing-core-margin {the core's Re(Y) at ss gives the pair procedure's margin at the same R_p and tail current within 1 %} -body {
    set core [sizing::core_margin ss]
    set pair [sizing::margin ss [dict get $core rp] -itail [dict get $core itail] \
        -nfile [file join $::project cells core_pair_n.spice] -pfile [file join $::project cells core_pair_p.spice]]
    puts [format "sizing core margin ss: %.1f MHz, Re(Y) %.4g S, R_p %.1f ohm, tail %.3f mA, margin %.3f (%.3f without the output conductance)" \
        [dict get $core f_mhz] [dict get $core re_y] [dict get $core rp] [expr {[dict get $core itail] * 1e3}] \
        [dict get $core margin] [dict get $core margin_without_gds]]
    list [sizing_within "core margin against the pair's" [dict get $core margin] [dict get $pair margin] 1] \
        [expr {([dict get $core re_y] < 0) == ([dict get $core margin] > 1)}] \
        [expr {[dict get $core margin_without_gds] > [dict get $core margin]}]
} -result {1 1 1}

test sizing-core-margin-refusals {an unknown corner or option, a bad sub-band and an empty sweep are refused} -body {
    list [sizing_refusal {sizing::core_margin} {*usage*}] \
        [sizing_refusal {sizing::core_margin nokit} {*unknown corner 'nokit'*}] \
        [sizing_refusal {sizing::core_margin ss -band} {*usage*}] \
        [sizing_refusal {sizing::core_margin ss -width 2} {*unknown option*}] \
        [sizing_refusal {sizing::core_margin ss -band 5} {*sub-band '5'*}] \
        [sizing_refusal {sizing::core_margin ss -to 4e8} {*sweep end 4e8 must be above 5e+08*}] \
        [sizing_refusal {sizing::core_margin ss -vctrl x} {*control voltage 'x' is not a number*}]
} -result {refused refused refused refused refused refused refused}

test sizing-margin-narrow {the W/3 pair at ss is printed against the full pair at 3 mA} -body {
    set full [sizing::margin ss 150 -itail 3e-3]
    set narrow [sizing::margin ss 150 -itail 3e-3 -narrow 1]
    puts [format "sizing margin ss 3 mA 150 ohm: full %.3f (tail %.3f V), W/3 %.3f (tail %.3f V, %g and %g um in %d and %d fingers)" \
        [dict get $full margin] [dict get $full v_tail] [dict get $narrow margin] [dict get $narrow v_tail] \
        [dict get $narrow width_n] [dict get $narrow width_p] [dict get $narrow fingers_n] [dict get $narrow fingers_p]]
    set ratio [expr {[dict get $narrow margin] / [dict get $full margin]}]
    list [expr {abs([dict get $narrow width_n] - 40) < 1e-3 && abs([dict get $narrow width_p] - 80) < 1e-3}] \
        [dict get $narrow fingers_n] [dict get $narrow fingers_p] [expr {$ratio > 1 / 3.0 && $ratio < 1}]
} -result {1 3 5 1}

test sizing-margin-tail-limit {the W/3 pair at ss carries 3.1 mA above ground and is refused at 3.3 mA} -body {
    set inside [dict get [sizing::margin ss 150 -itail 3.1e-3 -narrow 1] v_tail]
    list [expr {$inside > 0}] [sizing_refusal {sizing::margin ss 150 -itail 3.3e-3 -narrow 1} {*tail sits at*cannot carry*}]
} -result {1 refused}

test sizing-margin-refusals {missing, non-numeric and non-physical inputs are refused, a tiny rp accepted} -body {
    set uneven [sizing_write uneven.spice ".subckt pair_n outp outn tail vss\nXA1 outp outn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5\nXA2 outp outn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5\nXB1 outn outp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5\n.ends\n"]
    list [sizing_refusal {sizing::margin ss} {*usage*}] \
        [sizing_refusal {sizing::margin nokit 150} {*unknown corner 'nokit'*}] \
        [sizing_refusal {sizing::margin ss abc} {*rp 'abc' is not a number*}] \
        [sizing_refusal {sizing::margin ss 0} {*rp 0 must be above 0*}] \
        [sizing_refusal {sizing::margin ss 150 -itail -1e-3} {*itail -1e-3 must be above 0*}] \
        [sizing_refusal {sizing::margin ss 150 -itail} {*usage*}] \
        [sizing_refusal {sizing::margin ss 150 -width 2} {*unknown option*}] \
        [sizing_refusal {sizing::margin ss 150 -narrow 2} {*-narrow*}] \
        [sizing_refusal {sizing::margin ss 150 -nfile /nonexistent/pair.spice} {*no schematic file*}] \
        [sizing_refusal [list sizing::margin ss 150 -nfile $uneven] {*equal finger counts*}] \
        [expr {[dict get [sizing::margin ss 1e-6] margin] > 0}]
} -result {refused refused refused refused refused refused refused refused refused refused 1}

# Test Kvco

# Find the resonances of ideal L and C_other with the kit branch on each side
proc sizing_tank_kvco {corner l c_other vctrl} {
    set body {}
    foreach side {lo hi} bias [list [expr {$vctrl - 0.1}] [expr {$vctrl + 0.1}]] {
        lappend body "L_$side p_$side n_$side $l" "C_$side p_$side n_$side $c_other" \
            "Vb_$side b_$side 0 DC $bias" "Iin_$side n_$side p_$side DC 0 AC 1"
        foreach node [list p_$side n_$side] {
            lappend body "Xc_$node $node k_$node sky130_fd_pr__cap_mim_m3_1 w=30 l=30" \
                "Xd_$node 0 k_$node sky130_fd_pr__diode_pw2nd_05v5 area=900 perim=120" \
                "Rb_$node k_$node b_$side 1e6" "Rg_$node $node 0 1e9"
        }
    }
    lappend body .control "set num_threads=1" "ac dec 4000 3e8 3e9"
    foreach side {lo hi} {
        lappend body "let im_$side = imag(1 / (v(p_$side) - v(n_$side)))" "meas ac f_$side when im_$side=0 cross=1"
    }
    lappend body .endc
    return [sizing_deck $corner [join $body \n]]
}

test sizing-kvco-spice {the tank's resonance at mid-control plus and minus 0.1 V at ff gives the procedure's Kvco within 10 %} -body {
    set result [sizing::kvco ff 4.75e-9 2e-12 1.8]
    set values [sizing_tank_kvco ff 4.75e-9 2e-12 1.8]
    set kvco [expr {([dict get $values f_hi] - [dict get $values f_lo]) / 0.2 / 1e6}]
    puts [format "sizing kvco ff: C_branch %.4g and %.4g F, dC/dV %.4g F/V" {*}[dict get $result c_branch] [dict get $result dcdv]]
    list [sizing_within "f at vctrl - 0.1" [expr {[dict get $values f_lo] / 1e6}] [lindex [dict get $result f_mhz] 0] 1] \
        [sizing_within "f at vctrl + 0.1" [expr {[dict get $values f_hi] / 1e6}] [lindex [dict get $result f_mhz] 1] 1] \
        [sizing_within "Kvco MHz/V" $kvco [dict get $result kvco_mhz_per_v] 10]
} -result {1 1 1}

test sizing-kvco-limits {vctrl is accepted just inside 0.1 V and VDD - 0.1 V and refused just outside} -body {
    list [dict exists [sizing::kvco tt 4.75e-9 2e-12 0.1001] kvco_mhz_per_v] \
        [sizing_refusal {sizing::kvco tt 4.75e-9 2e-12 0.0999} {*at least 0.1 V*}] \
        [dict exists [sizing::kvco tt 4.75e-9 2e-12 3.1999] kvco_mhz_per_v] \
        [sizing_refusal {sizing::kvco tt 4.75e-9 2e-12 3.2001} {*at most 3.2 V*}]
} -result {1 refused 1 refused}

test sizing-kvco-floor {a floor 0.1 % under the Kvco passes and one 0.1 % over it is refused} -body {
    set kvco [dict get [sizing::kvco ff 4.75e-9 2e-12 1.8] kvco_mhz_per_v]
    set below [expr {$kvco * 0.999}]
    set above [expr {$kvco * 1.001}]
    puts [format "sizing kvco floor: %.4f MHz/V against floors of %.4f and %.4f" $kvco $below $above]
    list [dict exists [sizing::kvco ff 4.75e-9 2e-12 1.8 -floor $below] kvco_mhz_per_v] \
        [sizing_refusal {sizing::kvco ff 4.75e-9 2e-12 1.8 -floor $above} {*under the floor*}] \
        [sizing_refusal {sizing::kvco ff 4.75e-9 2e-12 1.8 -floor -1} {*floor -1 must be at least 0*}]
} -result {1 refused refused}

test sizing-kvco-refusals {missing, non-numeric and non-physical inputs are refused} -body {
    list [sizing_refusal {sizing::kvco tt 4.75e-9 2e-12} {*usage*}] \
        [sizing_refusal {sizing::kvco nokit 4.75e-9 2e-12 1.65} {*unknown corner 'nokit'*}] \
        [sizing_refusal {sizing::kvco tt 4.75nH 2e-12 1.65} {*l '4.75nH' is not a number*}] \
        [sizing_refusal {sizing::kvco tt 0 2e-12 1.65} {*l 0 must be above 0*}] \
        [sizing_refusal {sizing::kvco tt 4.75e-9 -1e-12 1.65} {*c_other -1e-12 must be at least 0*}] \
        [sizing_refusal {sizing::kvco tt 4.75e-9 2e-12 ""} {*vctrl is missing*}] \
        [sizing_refusal {sizing::kvco tt 4.75e-9 2e-12 1.65 -area 0} {*area 0 must be above 0*}] \
        [sizing_refusal {sizing::kvco tt 4.75e-9 2e-12 1.65 -mim_w x} {*mim_w 'x' is not a number*}] \
        [sizing_refusal {sizing::kvco tt 4.75e-9 2e-12 1.65 -w 30} {*unknown option*}]
} -result {refused refused refused refused refused refused refused refused refused}

# Test the bank tiling

set bank_corners {
    tt {l 4.75e-9 c_fixed 1.2e-12 c_var_lo 1.6e-12 c_var_hi 1.0e-12 ratio 4}
    ss {l 4.75e-9 c_fixed 1.25e-12 c_var_lo 1.7e-12 c_var_hi 1.08e-12 ratio 3.8}
    ff {l 4.75e-9 c_fixed 1.15e-12 c_var_lo 1.5e-12 c_var_hi 0.95e-12 ratio 4.2}
}

test sizing-bank-spice {ideal tanks of the five tt sub-bands resonate within 1 % of the procedure} -body {
    set result [sizing::bank_tiling $bank_corners]
    set corner [dict get $bank_corners tt]
    set body {}
    for {set n 0} {$n <= 4} {incr n} {
        foreach side {lo hi} {
            set tank ${n}_$side
            lappend body "L_$tank p_$tank n_$tank [dict get $corner l]" "Cf_$tank p_$tank n_$tank [dict get $corner c_fixed]" \
                "Cv_$tank p_$tank n_$tank [dict get $corner c_var_$side]" "Iin_$tank n_$tank p_$tank DC 0 AC 1" \
                "Rgp_$tank p_$tank 0 1e9" "Rgn_$tank n_$tank 0 1e9"
            set unit 0
            foreach con [dict get $result c_on] {
                incr unit
                lappend body "Cu${unit}_$tank p_$tank n_$tank [expr {$unit <= $n ? $con : $con / [dict get $corner ratio]}]"
            }
        }
    }
    lappend body .control "set num_threads=1" "ac dec 4000 3e8 3e9"
    for {set n 0} {$n <= 4} {incr n} {
        foreach side {lo hi} {
            lappend body "let im_${n}_$side = imag(1 / (v(p_${n}_$side) - v(n_${n}_$side)))" "meas ac f_${n}_$side when im_${n}_$side=0 cross=1"
        }
    }
    lappend body .endc
    set values [sizing_deck tt [join $body \n]]
    puts [format "sizing bank: units %.4g %.4g %.4g %.4g F, range %.2f %% at tt" {*}[dict get $result c_on] [dict get $result corners tt range_pct]]
    set found {}
    for {set n 0} {$n <= 4} {incr n} {
        lappend found [sizing_within "sub-band $n bottom (MHz)" [expr {[dict get $values f_${n}_lo] / 1e6}] [lindex [dict get $result corners tt f_bottom_mhz] $n] 1] \
            [sizing_within "sub-band $n top (MHz)" [expr {[dict get $values f_${n}_hi] / 1e6}] [lindex [dict get $result corners tt f_top_mhz] $n] 1]
    }
    set found
} -result {1 1 1 1 1 1 1 1 1 1}

test sizing-bank-rules {every corner overlaps by at least 15 MHz and steps by at least 40 MHz, one corner exactly at the overlap} -body {
    set result [sizing::bank_tiling $bank_corners]
    set tight 0
    set rules 1
    dict for {name corner} [dict get $result corners] {
        puts [format "sizing bank %s: %.1f to %.1f MHz, %.2f %%, overlaps %s MHz, steps %s MHz" $name [dict get $corner fmin_mhz] [dict get $corner fmax_mhz] \
            [dict get $corner range_pct] [lmap value [dict get $corner overlap_mhz] {format %.1f $value}] [lmap value [dict get $corner step_mhz] {format %.1f $value}]]
        foreach overlap [dict get $corner overlap_mhz] step [dict get $corner step_mhz] {
            if {$overlap < 15 - 1e-6 || $step < 40 - 1e-6} { set rules 0 }
            if {abs($overlap - 15) < 1e-6} { incr tight }
        }
    }
    list $rules [expr {$tight >= 1}]
} -result {1 1}

test sizing-bank-order {unequal corners in either order give the same units and figures} -body {
    set forward [sizing::bank_tiling $bank_corners]
    set reverse [sizing::bank_tiling [dict create ff [dict get $bank_corners ff] ss [dict get $bank_corners ss] tt [dict get $bank_corners tt]]]
    list [expr {[dict get $forward c_on] eq [dict get $reverse c_on]}] \
        [expr {[dict get $forward corners ss] eq [dict get $reverse corners ss]}]
} -result {1 1}

# Compute the least step of a chain that overlaps by exactly 15 MHz, with no off-capacitance
proc sizing_chain_step {l c_fixed c_var_lo c_var_hi} {
    set pi [expr {acos(-1)}]
    set c_hi [expr {$c_fixed + $c_var_hi}]
    set least Inf
    for {set k 0} {$k < 4} {incr k} {
        set top [expr {1 / (2 * $pi * sqrt($l * $c_hi))}]
        set next [expr {1 / (2 * $pi * sqrt($l * ($c_hi + $c_var_lo - $c_var_hi))) + 15e6}]
        set least [expr {min($least, $top - $next)}]
        set c_hi [expr {1 / ($l * (2 * $pi * $next) ** 2)}]
    }
    return $least
}

test sizing-bank-swing-limit {a swing 0.1 % short of a 40 MHz step with 15 MHz of overlap is refused, 0.1 % over accepted} -body {
    # Find the varactor swing that leaves exactly 40 MHz for the least step
    set low 1e-14
    set high 2e-12
    for {set count 0} {$count < 80} {incr count} {
        set middle [expr {($low + $high) / 2}]
        if {[sizing_chain_step 4.75e-9 1.2e-12 [expr {1e-12 + $middle}] 1e-12] < 40e6} { set low $middle } else { set high $middle }
    }
    set swing $high
    puts [format "sizing bank limit: swing %.5g F from 1 pF at 4.75 nH with 1.2 pF fixed" $swing]
    set short [dict create tt [dict create l 4.75e-9 c_fixed 1.2e-12 c_var_lo [expr {1e-12 + 0.999 * $swing}] c_var_hi 1e-12 ratio 1e6]]
    set over [dict create tt [dict create l 4.75e-9 c_fixed 1.2e-12 c_var_lo [expr {1e-12 + 1.001 * $swing}] c_var_hi 1e-12 ratio 1e6]]
    set accepted [sizing::bank_tiling $over]
    list [sizing_refusal {sizing::bank_tiling $short} {*varactor swing*40.0 MHz is needed*}] \
        [expr {[lindex [dict get $accepted corners tt step_mhz] end] >= 40}]
} -result {refused 1}

test sizing-bank-refusals {missing, non-numeric and non-physical inputs and a swing under the overlap are refused} -body {
    set good {l 4.75e-9 c_fixed 1.2e-12 c_var_lo 1.6e-12 c_var_hi 1.0e-12 ratio 4}
    list [sizing_refusal {sizing::bank_tiling} {*usage*}] \
        [sizing_refusal {sizing::bank_tiling {}} {*corners must be a dict*}] \
        [sizing_refusal {sizing::bank_tiling {tt {l 4.75e-9 c_fixed 1.2e-12 c_var_lo 1.6e-12 c_var_hi 1.0e-12}}} {*corner tt has no ratio*}] \
        [sizing_refusal {sizing::bank_tiling [list tt [dict replace $good l 4.75nH]]} {*l of corner tt '4.75nH' is not a number*}] \
        [sizing_refusal {sizing::bank_tiling [list tt [dict replace $good c_fixed 0]]} {*c_fixed of corner tt 0 must be above 0*}] \
        [sizing_refusal {sizing::bank_tiling [list tt [dict replace $good ratio 1]]} {*ratio of corner tt 1 must be above 1*}] \
        [sizing_refusal {sizing::bank_tiling [list tt [dict replace $good c_var_lo 0.9e-12]]} {*must be above its c_var_hi*}] \
        [sizing_refusal {sizing::bank_tiling [list tt $good] -overlap_mhz -1} {*overlap_mhz -1 must be at least 0*}] \
        [sizing_refusal {sizing::bank_tiling [list tt $good] -margin 5} {*unknown option*}] \
        [sizing_refusal {sizing::bank_tiling [list tt [dict replace $good c_var_lo 1.002e-12]]} {*cannot overlap*}]
} -result {refused refused refused refused refused refused refused refused refused refused}

# Test the study's procedures

set study_cases [file join $::project tests cases sizing_study]

test sizing-study-extreme {the least and the greatest of unequal values come back in either order} -body {
    list [sizing::extreme min {0.873 0.985}] [sizing::extreme min {0.985 0.873}] \
        [sizing::extreme max {53.0 46.9}] [sizing::extreme max {46.9 53.0}] \
        [sizing::extreme min {1.2 -0.5 0.7}] [sizing::extreme max {4.788 5.194 5.460}]
} -result {0.873 0.873 53.0 53.0 -0.5 5.460}

test sizing-study-extreme-refusals {a missing, dashed or garbled value, no values and an unknown pick are refused} -body {
    list [sizing_refusal {sizing::extreme min {0.873 {} 0.985}} {*1 of 3 values not measured*}] \
        [sizing_refusal {sizing::extreme max {53.0 - 46.9}} {*1 of 3 values not measured*}] \
        [sizing_refusal {sizing::extreme max {{} 46.9}} {*1 of 2 values not measured*}] \
        [sizing_refusal {sizing::extreme min {0.873 0.9V}} {*'0.9V' is not a number*}] \
        [sizing_refusal {sizing::extreme min {0.873 NaN}} {*'NaN' is not a number*}] \
        [sizing_refusal {sizing::extreme min {}} {*no values*}] \
        [sizing_refusal {sizing::extreme mean {1 2}} {*min or max*}]
} -result {refused refused refused refused refused refused refused}

test sizing-study-kvco {Kvco comes from the control voltages that ran, not from a step} -body {
    list [format %.3f [sizing::study_kvco 946.7 1.4 952.7 1.6]] [format %.3f [sizing::study_kvco 946.7 1.45 952.7 1.6]] \
        [sizing_refusal {sizing::study_kvco 946.7 1.6 952.7 1.4} {*1.4 V is not above 1.6 V*}] \
        [sizing_refusal {sizing::study_kvco 946.7 1.5 952.7 1.5} {*1.5 V is not above 1.5 V*}] \
        [sizing_refusal {sizing::study_kvco 946.7 {} 952.7 1.6} {*vctrl_below is missing*}] \
        [sizing_refusal {sizing::study_kvco {} 1.4 952.7 1.6} {*f_below is missing*}]
} -result {30.000 40.000 refused refused refused refused}

test sizing-study-locked {tt, ss and ff take their own locked params and each crossing those of its supply} -body {
    set limits [file join $::project signoff vco.limits.toml]
    set found {}
    foreach corner {tt ss ff ss_cold ff_hot ss_low ff_high} {
        set locked [sizing::locked_corner $limits $corner]
        puts "sizing study $corner: [dict get $locked source], [dict get $locked params]"
        lappend found [dict get $locked source] [dict get $locked params vctrl_mid]
    }
    set ss [dict get [sizing::locked_corner $limits ss] params]
    set equal 1
    foreach {key value} {vctrl_lo 0.3 vctrl_mid 1.5 vctrl_hi 2.7 iref 50e-6 cload 50e-15 ramp 10e-9 kick 1e-16} {
        if {[dict get $ss $key] != $value} { set equal 0 }
    }
    lappend found $equal [dict size $ss]
    set case [sizing::locked_corner [file join $study_cases limits_good.toml] ff_hot]
    lappend found [dict get $case source] [dict get $case params kick] [dict get $case params ramp]
} -result {tt 1.65 ss 1.5 ff 1.8 ss 1.5 ss 1.5 ss 1.5 ff 1.8 1 7 ss 3e-16 1.1e-8}

test sizing-study-locked-refusals {a missing file or key, garbled values, a repeated key, a wrong corner and an unclear supply are refused} -body {
    set case [list apply {{name corner} { sizing::locked_corner [file join $::study_cases $name] $corner }}]
    list [sizing_refusal [list {*}$case none.toml ss] {*no TOML file*}] \
        [sizing_refusal [list {*}$case limits_no_kick.toml ss] {*params of corner ss*has no kick*}] \
        [sizing_refusal [list {*}$case limits_no_kick.toml ss_low] {*params of corner ss*has no kick*}] \
        [sizing_refusal [list {*}$case limits_garbled_value.toml tt] {*line 14 has 'V' after its value*}] \
        [sizing_refusal [list {*}$case limits_garbled_table.toml tt] {*line 18: an inline table needs a bare key*}] \
        [sizing_refusal [list {*}$case limits_twice.toml tt] {*gives key temp twice*}] \
        [sizing_refusal [list {*}$case limits_wrong_temp.toml ss] {*has temp 27.0, but the study's corner table has 85*}] \
        [sizing_refusal [list {*}$case limits_two_supplies.toml ff_hot] {*found 2*}] \
        [sizing_refusal [list {*}$case limits_good.toml nokit] {*unknown corner 'nokit'*}] \
        [expr {[dict get [{*}$case limits_two_supplies.toml ss] source] eq "ss"}]
} -result {refused refused refused refused refused refused refused refused refused 1}

test sizing-study-kvco-step {the step comes from the Kvco bench's one '.param step' line} -body {
    set step [sizing::kvco_step [file join $::project benches kvco.sp]]
    puts "sizing study: the kvco bench steps $step V"
    list [expr {$step > 0}] [sizing::kvco_step [file join $study_cases kvco_good.sp]]
} -result {1 0.15}

test sizing-study-kvco-step-refusals {a missing, garbled, doubled, zero or shared step line is refused} -body {
    set case [list apply {{name} { sizing::kvco_step [file join $::study_cases $name] }}]
    list [sizing_refusal [list {*}$case none.sp] {*no Kvco bench*}] \
        [sizing_refusal [list {*}$case kvco_missing.sp] {*found 0*}] \
        [sizing_refusal [list {*}$case kvco_garbled.sp] {*'0.15v' is not a number*}] \
        [sizing_refusal [list {*}$case kvco_twice.sp] {*found 2*}] \
        [sizing_refusal [list {*}$case kvco_zero.sp] {*0 must be above 0*}] \
        [sizing_refusal [list {*}$case kvco_shared.sp] {*is not '.param step = value'*}]
} -result {refused refused refused refused refused refused}

test sizing-study-deck {a deck holds the start-up bench's netlist and transient, the locked params, its sub-band and its control voltage} -body {
    set bench [sizing::bench_netlist [file join $::project benches startup.sp]]
    set locked [sizing::locked_corner [file join $::project signoff vco.limits.toml] ss_cold]
    set lines [split [sizing::study_deck $bench $locked 2 1.6 {/study/coil.spice /study/core.spice}] \n]
    set control [lrange $lines [lsearch $lines .control] end]
    puts "sizing study deck: '[dict get $bench tran]', '[dict get $bench idd]'"
    set elements [lsearch -all -inline -not -regexp [dict get $bench lines] {^\s*(\*|$|Xdut\s)}]
    set found [list [llength $elements] [llength [lmap line $elements { if {$line in $lines} { set line } else continue }]]]
    lappend found [lsearch -inline -regexp $lines {^Xdut}] [expr {".param vctrl_mid=1.5" in $lines && ".param kick=1e-16" in $lines}] \
        [expr {"alter [dict get $bench source] dc = 1.6" in $control}] [expr {[dict get $bench tran] in $control && [dict get $bench idd] in $control}] \
        [expr {[lsearch -regexp $control alterparam] < 0}] \
        [lsearch -inline -regexp [split [sizing::study_deck $bench $locked 0 0.3 {}] \n] {^Xdut}] \
        [lsearch -inline -regexp [split [sizing::study_deck $bench $locked 4 0.3 {}] \n] {^Xdut}]
    set case [sizing::bench_netlist [file join $study_cases startup_good.sp]]
    lappend found [dict get $case source] [dict get $case control] [dict get $case tran] [format %.3g [dict get $case stop]] [dict get $case window]
} -result {9 9 {Xdut vdd 0 outp outn vc 0 0 band band ibias vco_core} 1 1 1 1 {Xdut vdd 0 outp outn vc 0 0 0 0 ibias vco_core} {Xdut vdd 0 outp outn vc band band band band ibias vco_core} vcontrol ctl {tran 20p 150n} 1.5e-07 {from=130n to=150n}}

test sizing-study-deck-refusals {a bench without a control block, with split bits, two control sources, its own include, a short core or an unclear transient is refused} -body {
    set case [list apply {{name} { sizing::bench_netlist [file join $::study_cases $name] }}]
    set bench [{*}$case startup_good.sp]
    set locked [sizing::locked_corner [file join $::project signoff vco.limits.toml] tt]
    list [sizing_refusal [list {*}$case none.sp] {*no start-up bench*}] \
        [sizing_refusal [list {*}$case startup_no_control.sp] {*no .control block*}] \
        [sizing_refusal [list {*}$case startup_bits.sp] {*band bits are not all on node band*}] \
        [sizing_refusal [list {*}$case startup_two_sources.sp] {*one source from ctl to ground, found 2*}] \
        [sizing_refusal [list {*}$case startup_include.sp] {*supplies its own '.include coil.spice'*}] \
        [sizing_refusal [list {*}$case startup_short.sp] {*ten ports*}] \
        [sizing_refusal [list {*}$case startup_two_lengths.sp] {*one form of its 'tran' line, found 2*}] \
        [sizing_refusal [list {*}$case startup_window.sp] {*do not end one window at the stop time*}] \
        [sizing_refusal [list {*}$case startup_garbled_time.sp] {*'150x' is not a time*}] \
        [sizing_refusal {sizing::study_deck $bench $locked 5 1.6 {}} {*sub-band '5'*}] \
        [sizing_refusal {sizing::study_deck $bench $locked 2 {} {}} {*control voltage is missing*}]
} -result {refused refused refused refused refused refused refused refused refused refused refused}

test sizing-study-run-failure {a non-zero exit, an error on the log's first or a later line and a missing log or wave fail a run} -body {
    set found {}
    foreach {name status} {good 0 good 1 good {killed by SIGKILL} first_line 0 later_line 0 no_wave 0 no_log 0} {
        set folder [file join $::sizing_dir run_$name]
        file delete -force $folder
        file mkdir $folder
        foreach {from to} {log.txt run.log wave.txt wave.txt} {
            set source [file join $study_cases runs $name $from]
            if {[file exists $source]} { file copy $source [file join $folder $to] }
        }
        set reason [sizing::run_failure $folder $status]
        puts "sizing study run $name, exit $status: [expr {$reason eq "" ? "good" : $reason}]"
        lappend found [expr {$reason eq "" ? "good" : [lindex [split $reason '] 0]}]
    }
    set found
} -result {good {ngspice exit 1} {ngspice exit killed by SIGKILL} {ngspice reported } {ngspice reported } {no wave.txt} {no run.log}}

file delete -force $sizing_dir
cleanupTests
