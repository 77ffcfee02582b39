# Planted faults on the sidewall stand-in

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set fault_dir [file join $::scratch standin_faults]
file delete -force $fault_dir
file mkdir $fault_dir

# Copies the checkout's tracked files, applies one planted fault's patch and
# builds the coil model and the extracted core's stand-in at ss in the copy;
# returns the copy's root
proc fault_standin {patch} {
    set copy [file join $::fault_dir [file rootname [file tail $patch]]]
    file mkdir $copy
    foreach name [split [exec git -C $::project ls-files] \n] {
        file mkdir [file join $copy [file dirname $name]]
        file copy [file join $::project $name] [file join $copy $name]
    }
    lassign [command_status patch -d $copy -p1 -s -i [file join $::project $patch]] status output
    if {$status != 0} {
        error "the patch $patch did not apply: $output"
    }
    lassign [command_status make -C $copy models build/extracted/vco_core_merged_standin_ss.spice] status output
    if {$status != 0} {
        error "the faulted core's stand-in did not build: [string range $output end-2000 end]"
    }
    return $copy
}

puts "planting narrow_pair and running the faulted core's stand-in at ss"

test standin-fault-narrow-pair {with both core pairs cut to 5 um fingers, the stand-in misses amplitude and settling at ss} -body {
    set copy [fault_standin tests/faults/narrow_pair.patch]
    set output [core_sim [file join $copy build extracted vco_core_merged_standin_ss.spice] startup ss \
        [file join $::fault_dir narrow_pair_ss] $copy]
    row_verdicts $output {amplitude settling} ss "the faulted stand-in"
} -result {missed missed}

cleanupTests
