#!/usr/bin/env tclsh
# Schematic rows from signoff's table

namespace eval rows {}

# Reads the name, description and stretch flag of every [[spec]] row of a
# limits file, in order
proc rows::read_limits {file} {
    if {[catch {open $file r} handle]} {
        error "rows: cannot read $file"
    }
    set text [read $handle]
    close $handle
    set rows {}
    set current ""
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {[string match {\[*} $line]} {
            if {$current ne ""} {
                lappend rows $current
            }
            set current [expr {$line eq {[[spec]]} ? [dict create stretch 0] : ""}]
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $line - key value]} {
            error "rows: $file line $line_number: cannot read '$line'"
        }
        if {$current eq ""} {
            continue
        }
        if {$key in {name about}} {
            if {![regexp {^"([^"]*)"$} $value - value]} {
                error "rows: $file line $line_number: $key is not a quoted string"
            }
            dict set current $key $value
        } elseif {$key eq "stretch"} {
            dict set current stretch [expr {$value eq "true"}]
        }
    }
    if {$current ne ""} {
        lappend rows $current
    }
    foreach row $rows {
        if {![dict exists $row name]} {
            error "rows: $file has a spec row without a name"
        }
    }
    if {[llength $rows] == 0} {
        error "rows: $file holds no spec row"
    }
    return $rows
}

# Reads signoff's table into a dict of the row as printed to its status
proc rows::read_table {file} {
    if {[catch {open $file r} handle]} {
        error "rows: cannot read $file"
    }
    set text [read $handle]
    close $handle
    set table [dict create]
    set header 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![string match {|*|} $line]} {
            error "rows: $file has a line outside the table: '$line'"
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[lindex $cells 0] eq "Row"} {
            if {$cells ne {Row Limit Worst Unit Where Least Greatest Status}} {
                error "rows: $file has an unknown header '$line'"
            }
            set header 1
            continue
        }
        if {[regexp {^-+$} [lindex $cells 0]]} {
            continue
        }
        if {!$header || [llength $cells] != 8} {
            error "rows: $file has a row that cannot be read: '$line'"
        }
        dict set table [lindex $cells 0] [lindex $cells 7]
    }
    if {!$header} {
        error "rows: $file holds no table"
    }
    return $table
}

# Reads the reason of each pending row whose key starts with prefix
proc rows::read_pending {file prefix} {
    if {[catch {open $file r} handle]} {
        error "rows: cannot read $file"
    }
    set text [read $handle]
    close $handle
    set pending [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\S+)\s+(.+)$} $line - key reason] && [string match $prefix* $key]} {
            dict set pending [string range $key [string length $prefix] end] $reason
        }
    }
    return $pending
}

# Judges every binding row; returns {failed lines}
proc rows::judge {table limits pending} {
    set failed 0
    set lines {}
    foreach row $limits {
        set name [dict get $row name]
        set printed [expr {[dict exists $row about] ? [dict get $row about] : $name}]
        set status [expr {[dict exists $table $printed] ? [dict get $table $printed] : "not in the table"}]
        if {[dict get $row stretch]} {
            lappend lines "$name: $status, a stretch row"
            continue
        }
        if {$status in {met {met on the schematic}}} {
            lappend lines "$name: met"
            continue
        }
        set reason ""
        dict for {pattern text} $pending {
            if {[string match $pattern $name]} {
                set reason $text
                break
            }
        }
        if {$reason ne ""} {
            lappend lines "$name: $status \[open: $reason\]"
        } else {
            lappend lines "$name: $status, FAILED"
            incr failed
        }
    }
    return [list $failed $lines]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh checks/schematic_rows.tcl TABLE LIMITS PENDING NAME"
        exit 2
    }
    lassign $argv table_file limits_file pending_file name
    if {[catch {
        set table [rows::read_table $table_file]
        set limits [rows::read_limits $limits_file]
        set pending [rows::read_pending $pending_file $name:spec:]
        rows::judge $table $limits $pending
    } result]} {
        puts stderr $result
        exit 2
    }
    lassign $result failed lines
    foreach line $lines {
        puts "schematic row $line"
    }
    puts "schematic rows: [llength $lines] judged, $failed failed"
    exit [expr {$failed > 0}]
}
