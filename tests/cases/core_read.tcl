# Core layout read-back

# Read the built core and stop with one line if it is not there
crashbackups stop
drc off
if {![file isfile $env(CORE_GDS)]} {
    puts "CORE missing $env(CORE_GDS)"
    quit -noprompt
}
gds read $env(CORE_GDS)
if {[cellname list exists vco_core] eq "0"} {
    puts "CORE missing vco_core in $env(CORE_GDS)"
    quit -noprompt
}
load vco_core
set scale [cif scale out]
puts "CORE read"

# Print the outline in um
select top cell
puts "OUTLINE [lmap value [box values] {format %.3f [expr {$value * $scale}]}]"

# Print each port label of the top cell with its layer and place
foreach port {vdd vss outp outn vctrl band3 band2 band1 band0 ibias} {
    select clear
    box values -1000000 -1000000 -1000000 -1000000
    findlabel $port
    select area label
    if {$port ni [setlabel text]} {
        puts "LABEL $port none"
        continue
    }
    set place [lmap value [lrange [box values] 0 1] {format %.3f [expr {$value * $scale}]}]
    puts "LABEL $port [lindex [setlabel layer] 0] $place"
}

# Flatten the core and keep metal 4, via4 and metal 5 in a flat cell
select clear
flatten core_flat
load core_flat
select top cell
set whole [box values]
select clear
box values {*}$whole
select area metal4,metal5,via4
cd $env(CORE_OUT)
select save core_tank
load core_tank
gds write core_tank.gds
puts "TANK [file join $env(CORE_OUT) core_tank.gds]"
quit -noprompt
