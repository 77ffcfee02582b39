# Core procedure cases

lappend auto_path [file normalize [file join [file dirname [info script]] .. .. numtank]]
package require numtank
foreach part {via_tower stacked_bus} {
    if {[info commands numtank::$part] eq ""} {
        source [file join $numtank::home $part.tcl]
    }
}
drc euclidean on
drc style drc(full)

# Draw each case in a fresh cell and count what it painted
set handle [open $env(CORE_CASES) r]
set cases [read $handle]
close $handle
set index 0
foreach command $cases {
    incr index
    load case_$index
    set status [catch {{*}$command} message]
    box values -500um -500um 500um 500um
    select area
    set painted [llength [lindex [what -list] 0]]
    select clear

    # Count Magic's full-rule errors of a drawing
    set errors none
    if {!$status} {
        select top cell
        box grow c 10um
        drc check
        drc catchup
        set errors [drc list count total]
        set message ""
    }
    puts "CASE $index [list [expr {$status ? "refused" : "ok"}] $message $painted $errors]"
}
quit -noprompt
