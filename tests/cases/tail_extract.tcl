# Tail mirror extraction case

lappend auto_path [file normalize [file join [file dirname [info script]] .. .. numtank]]
package require numtank
if {[info commands numtank::tail_mirror] eq ""} {
    source [file join $numtank::home tail_mirror.tcl]
}
cd $env(TAIL_OUT)

# Draw the case in a fresh cell
cellname rename (UNNAMED) trial
load trial
set status [catch {{*}$env(TAIL_CASE)} drawn]
puts "DRAWN [expr {$status ? "refused" : "ok"}] [expr {$status ? $drawn : ""}]"

# Count the layers painted
box values -500um -500um 500um 500um
select area
puts "PAINTED [llength [lindex [what -list] 0]]"
select clear
if {$status} {
    quit -noprompt
}

# Report the drawing's own figures
foreach key {reference centre pitch bbox} {
    puts "FIGURE $key [dict get $drawn $key]"
}
dict for {band box} [dict get $drawn bands] {
    puts "FIGURE $band [numtank::snap [expr {[lindex $box 3] - [lindex $box 1]}]]"
}
box values 0um 0um 1um 1um
puts "UNITS [lindex [box values] 2]"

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
