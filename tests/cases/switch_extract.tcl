# Switch cell extraction case

lappend auto_path [file normalize [file join [file dirname [info script]] .. .. numtank]]
package require numtank
if {[info commands numtank::switch_unit] eq ""} {
    source [file join $numtank::home switch_unit.tcl]
}
cd $env(SWITCH_OUT)

# Draw the case in a fresh cell
cellname rename (UNNAMED) trial
load trial
set status [catch {{*}$env(SWITCH_CASE)} drawn]
puts "DRAWN [expr {$status ? "refused" : "ok"}] [expr {$status ? $drawn : ""}]"

# Count the layers painted
box values -500um -500um 500um 500um
select area
puts "PAINTED [llength [lindex [what -list] 0]]"
select clear

# Label the pins that the drawing returns
foreach pin {in out vdd vss} {
    if {$status || ![dict exists $drawn $pin]} { continue }
    lassign [dict get $drawn $pin] x0 y0 x1 y1
    set x [numtank::snap [expr {($x0 + $x1) / 2.0}]]
    set y [numtank::snap [expr {($y0 + $y1) / 2.0}]]
    box values ${x}um ${y}um ${x}um ${y}um
    label $pin c [dict get $drawn layers $pin]
}

# Extract devices before the full DRC style, which changes what the extractor reads
extract do local
ext2spice lvs
extract all
ext2spice -o trial.spice
puts "EXTRACTED"

# Count Magic's full-rule errors
drc euclidean on
drc style drc(full)
select top cell
box grow c 10um
drc check
drc catchup
puts "DRC [drc list count total]"
quit -noprompt
