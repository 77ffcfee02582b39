# Sizing study procedures

namespace eval sizing {
    variable locked_params {vctrl_lo vctrl_mid vctrl_hi iref cload ramp kick}
    variable toml_number {^[-+]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][-+]?[0-9]+)?$}
}
foreach part {corner_header spice_run} {
    if {[info commands sizing::$part] eq ""} {
        source [file join [file dirname [info script]] $part.tcl]
    }
}
unset part

# Returns a refusal from the caller
proc sizing::refuse {message} {
    return -code error -level 2 -errorcode {SIZING REFUSED} "sizing: $message"
}

# Reads one TOML value at index; returns {type value next}
proc sizing::toml_value {text index where} {
    variable toml_number
    set index [toml_space $text $index]
    set rest [string range $text $index end]
    switch -- [string index $text $index] {
        \" {
            if {![regexp {^"((?:[^"\\]|\\["\\])*)"} $rest whole inner]} { refuse "$where: unclosed string" }
            return [list string [string map {\\\" \" \\\\ \\} $inner] [expr {$index + [string length $whole]}]]
        }
        \[ {
            set items {}
            set index [toml_space $text [incr index]]
            while {[string index $text $index] ne "\]"} {
                lassign [toml_value $text $index $where] type value index
                lappend items [list $type $value]
                set index [toml_space $text $index]
                if {[string index $text $index] eq ","} {
                    set index [toml_space $text [incr index]]
                } elseif {[string index $text $index] ne "\]"} {
                    refuse "$where: an array needs a comma or a closing bracket"
                }
            }
            return [list array $items [incr index]]
        }
        \{ {
            set table [dict create]
            set index [toml_space $text [incr index]]
            while {[string index $text $index] ne "\}"} {
                if {![regexp -start $index {\A[A-Za-z0-9_-]+} $text key]} {
                    refuse "$where: an inline table needs a bare key"
                }
                set index [toml_space $text [expr {$index + [string length $key]}]]
                if {[string index $text $index] ne "="} { refuse "$where: key $key has no '='" }
                lassign [toml_value $text [incr index] $where] type value index
                if {[dict exists $table $key]} { refuse "$where: key $key is given twice" }
                dict set table $key [list $type $value]
                set index [toml_space $text $index]
                if {[string index $text $index] eq ","} {
                    set index [toml_space $text [incr index]]
                } elseif {[string index $text $index] ne "\}"} {
                    refuse "$where: an inline table needs a comma or a closing brace"
                }
            }
            return [list table $table [incr index]]
        }
    }
    if {[regexp {^(true|false)\M} $rest word]} {
        return [list boolean $word [expr {$index + [string length $word]}]]
    }
    if {[regexp {^[^\s,\]\}]+} $rest word] && [regexp $toml_number $word]} {
        return [list number [expr {double($word)}] [expr {$index + [string length $word]}]]
    }
    refuse "$where: '[string range $rest 0 20]' is not a value"
}

# Skips white space from index
proc sizing::toml_space {text index} {
    while {[string is space -strict [string index $text $index]]} { incr index }
    return $index
}

# Reads the plain subset of TOML that the limits files use; returns {header table ...}
proc sizing::read_toml {path} {
    if {![file isfile $path]} { refuse "no TOML file $path" }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set tables [list {} [dict create]]
    set number 0
    foreach line $lines {
        incr number
        set where "$path line $number"
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }

        # Open a new table
        if {[regexp {^\[\[\s*([A-Za-z0-9_-]+)\s*\]\]$} $line - header] || [regexp {^\[\s*([A-Za-z0-9_-]+)\s*\]$} $line - header]} {
            lappend tables $header [dict create]
            continue
        }

        # Add a key to the open table
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line - key value]} { refuse "$where is not a key and value" }
        lassign [toml_value $value 0 $where] type parsed next
        set tail [string trim [string range $value $next end]]
        if {$tail ne "" && [string index $tail 0] ne "#"} { refuse "$where has '$tail' after its value" }
        set table [lindex $tables end]
        if {[dict exists $table $key]} { refuse "$where gives key $key twice in one table" }
        dict set table $key [list $type $parsed]
        lset tables end $table
    }
    return $tables
}

# Gives one typed value of a parsed table, refusing a missing key or a wrong type
proc sizing::toml_get {table key type where} {
    if {![dict exists $table $key]} { refuse "$where has no $key" }
    lassign [dict get $table $key] found value
    if {$found ne $type} { refuse "$where: $key is a $found, not a $type" }
    return $value
}

# Gives the bench conditions of a corner from the locked limits file
proc sizing::locked_corner {path corner} {
    variable locked_params
    set vdd [corner_value $corner vdd]
    set locked {}
    foreach {header table} [read_toml $path] {
        if {$header eq "corner"} { lappend locked [toml_get $table name string "a corner of $path"] $table }
    }
    if {[llength $locked] == 0} { refuse "$path holds no corner" }

    # Take the corner itself, or for a crossing the locked corner of the same supply
    if {[dict exists $locked $corner]} {
        set source $corner
        set table [dict get $locked $corner]
        set where "corner $corner of $path"
        set process [toml_get $table process string $where]
        set temp [toml_get $table temp number $where]
        set passive nom
        if {[dict exists $table res] || [dict exists $table cap]} {
            set passive [toml_get $table res string $where]
            if {[toml_get $table cap string $where] ne $passive} { refuse "$where has res and cap at different corners" }
        }
        foreach {key mine theirs} [list process [corner_value $corner fet] $process passives [corner_value $corner passive] $passive \
                temp [corner_value $corner temp] $temp vdd $vdd [toml_get $table vdd number $where]] {
            if {$mine ne $theirs && !([string is double -strict $mine] && $mine == $theirs)} {
                refuse "$where has $key $theirs, but the study's corner table has $mine"
            }
        }
    } else {
        set matches {}
        dict for {name table} $locked {
            if {[toml_get $table vdd number "corner $name of $path"] == $vdd} { lappend matches $name }
        }
        if {[llength $matches] != 1} {
            refuse "crossing $corner at $vdd V needs one locked corner of that supply in $path, found [llength $matches]"
        }
        set source [lindex $matches 0]
        set table [dict get $locked $source]
        set where "corner $source of $path"
    }

    # Check every bench condition
    set params [toml_get $table params table $where]
    set values [dict create]
    foreach key $locked_params {
        dict set values $key [toml_get $params $key number "the params of $where"]
    }
    return [dict create corner $corner source $source vdd $vdd params $values]
}

# Gives the Kvco bench's control step from its '.param step = value' line
proc sizing::kvco_step {path} {
    if {![file isfile $path]} { refuse "no Kvco bench $path" }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set found [lsearch -all -inline -regexp $lines {(?i)^\s*\.param\M.*\mstep\s*=}]
    if {[llength $found] != 1} { refuse "$path needs one '.param step = value' line, found [llength $found] that set step" }
    if {![regexp {(?i)^\s*\.param\s+step\s*=\s*(\S+)\s*$} [lindex $found 0] - step]} {
        refuse "$path: '[string trim [lindex $found 0]]' is not '.param step = value'"
    }
    return [check_number "the control step in $path" $step 0]
}

# Gives seconds from a SPICE time such as 20p or 300n
proc sizing::spice_time {text} {
    variable number_pattern
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1}
    if {![regexp -nocase {^(.*?)([fpnum]?)s?$} $text - number scale] || ![regexp $number_pattern $number]} {
        refuse "'$text' is not a time"
    }
    return [expr {$number * [dict get $scales [string tolower $scale]]}]
}

# Gives the start-up bench's netlist, its transient and supply-current window and the control source
proc sizing::bench_netlist {path} {
    if {![file isfile $path]} { refuse "no start-up bench $path" }
    set handle [open $path r]
    set lines [lrange [split [read $handle] \n] 1 end]
    close $handle

    # Keep the lines before the control block
    set end [lsearch -regexp $lines {(?i)^\s*\.control\M}]
    if {$end < 0} { refuse "$path has no .control block" }
    set netlist [lrange $lines 0 $end-1]
    set last [lsearch -regexp [lrange $lines $end end] {(?i)^\s*\.endc\M}]
    if {$last < 0} { refuse "$path has no .endc" }
    set commands [lrange $lines $end [expr {$end + $last}]]
    foreach line $netlist {
        if {[regexp -nocase {^\s*\.(include|lib|end)\M} $line]} { refuse "$path: the study supplies its own '[string trim $line]'" }
    }

    # Find the core and the source on its control port
    set cores [lsearch -all -regexp $netlist {(?i)^\s*xdut\s}]
    if {[llength $cores] != 1} { refuse "$path needs one Xdut line, found [llength $cores]" }
    set core [lindex $cores 0]
    set words [regexp -all -inline {\S+} [lindex $netlist $core]]
    if {[llength $words] != 12 || [lindex $words end] ne "vco_core"} {
        refuse "$path: Xdut is not one vco_core with its ten ports"
    }
    if {[lsort -unique [lrange $words 6 9]] ne "band"} {
        refuse "$path: Xdut's four band bits are not all on node band"
    }
    set control [lindex $words 5]
    set sources {}
    foreach line $netlist {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match -nocase v* [lindex $fields 0]] && [lindex $fields 1] eq $control && [lindex $fields 2] eq "0"} {
            lappend sources [string tolower [lindex $fields 0]]
        }
    }
    if {[llength $sources] != 1} { refuse "$path needs one source from $control to ground, found [llength $sources]" }

    # Take the transient and the supply-current window, the same for every start
    foreach {key pattern} {tran {(?i)^\s*tran\M} idd {(?i)^\s*meas\s+tran\s+idd\M}} {
        set found [lsort -unique [lmap line [lsearch -all -inline -regexp $commands $pattern] { join [regexp -all -inline {\S+} $line] }]]
        if {[llength $found] != 1} { refuse "$path needs one form of its '$key' line, found [llength $found]" }
        set $key [lindex $found 0]
    }
    if {![regexp {^tran (\S+) (\S+)$} $tran - step length]} { refuse "$path: '$tran' is not 'tran step stop'" }
    if {![regexp {^meas tran idd avg i\(vdd\) from=(\S+) to=(\S+)$} $idd - from to]} {
        refuse "$path: '$idd' is not 'meas tran idd avg i(vdd) from=... to=...'"
    }
    set length [spice_time $length]
    if {[spice_time $step] <= 0 || $length <= 0 || [spice_time $from] >= [spice_time $to] || abs([spice_time $to] - $length) > 1e-15} {
        refuse "$path: '$tran' and '$idd' do not end one window at the stop time"
    }
    return [dict create lines $netlist core $core words $words control $control source [lindex $sources 0] \
        tran $tran idd $idd stop $length window "from=$from to=$to"]
}

# Writes one study deck: a corner, a sub-band from 0 to 4 and a control voltage
proc sizing::study_deck {bench locked band vctrl includes {options {}}} {
    if {![string is integer -strict $band] || $band < 0 || $band > 4} { refuse "sub-band '$band' is not 0 to 4" }
    check_number "control voltage" $vctrl 0 1
    set corner [dict get $locked corner]

    # Put unit k on band when it is in, else on ground
    set words [dict get $bench words]
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        lset words [expr {9 - $bit}] [expr {$bit < $band ? "band" : "0"}]
    }
    set lines [dict get $bench lines]
    lset lines [dict get $bench core] [join $words]

    set params [lmap {key value} [dict get $locked params] { string cat ".param " $key = [format %.10g $value] }]
    set deck [list "* study at $corner, sub-band $band, vctrl $vctrl V" [string trimright [corner_header $corner] \n] \
        ".option seed=1" {*}$params {*}[lmap path $includes { string cat ".include " $path }] {*}$lines]
    if {$options ne ""} { lappend deck ".options $options" }
    lappend deck .control "set num_threads=1" "alter [dict get $bench source] dc = $vctrl" [dict get $bench tran] \
        "let vd = v(outp) - v(outn)" "wrdata wave.txt vd" [dict get $bench idd] \
        "meas tran vctrl_used avg v([dict get $bench control]) [dict get $bench window]" .endc .end
    return "[join $deck \n]\n"
}

# Gives why a finished run has no figures, or nothing for a good one
proc sizing::run_failure {folder status} {
    variable error_pattern
    if {$status ne "0"} { return "ngspice exit $status" }
    set log [file join $folder run.log]
    if {![file isfile $log]} { return "no run.log" }
    set handle [open $log r]
    set lines [split [read $handle] \n]
    close $handle
    set bad [lsearch -inline -regexp $lines $error_pattern]
    if {$bad ne ""} { return "ngspice reported '[string trim $bad]'" }
    if {![file isfile [file join $folder wave.txt]]} { return "no wave.txt" }
    return ""
}

# Gives Kvco in MHz/V from two frequencies in MHz and the control voltages they ran at
proc sizing::study_kvco {f_below vctrl_below f_above vctrl_above} {
    foreach name {f_below vctrl_below f_above vctrl_above} {
        check_number $name [set $name] 0 [string match vctrl* $name]
    }
    if {$vctrl_above <= $vctrl_below} { refuse "the upper control voltage $vctrl_above V is not above $vctrl_below V" }
    return [expr {($f_above - $f_below) / ($vctrl_above - $vctrl_below)}]
}

# Gives the least or greatest value, refusing a missing or garbled one
proc sizing::extreme {which values} {
    if {$which ni {min max}} { refuse "extreme takes min or max, not '$which'" }
    if {[llength $values] == 0} { refuse "no values to pick from" }
    set missing 0
    foreach value $values {
        if {$value eq "" || $value eq "-"} {
            incr missing
        } elseif {![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
            refuse "'$value' is not a number"
        }
    }
    if {$missing} { refuse "$missing of [llength $values] values not measured" }
    return [tcl::mathfunc::$which {*}$values]
}
