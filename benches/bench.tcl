# Command bench support

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable dir ""
    variable vdd ""
    variable corner ""
}

source [file join $bench::root meas spectrum.tcl]
source [file join $bench::root meas loop.tcl]
source [file join $bench::root meas noise.tcl]
source [file join $bench::root meas rf.tcl]
source [file join $bench::root meas fit.tcl]
source [file join $bench::root meas trim.tcl]
source [file join $bench::root meas stress.tcl]

proc bench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "bench: $name is not set (run this bench through signoff)"
    }
    return $::env($name)
}

# Take the corner from signoff and prepare the run folder
proc bench::setup {} {
    variable dir
    variable vdd
    variable corner
    set dir [env SIGNOFF_DIR]
    set vdd [env SIGNOFF_VDD]
    set corner [env SIGNOFF_CORNER]
    env SIGNOFF_HEADER
    env SIGNOFF_NETLIST
    file mkdir $dir

    # load the kit's OSDI models from this folder's own init file
    set kit [file join [env PDK_ROOT] ihp-sg13g2 libs.tech ngspice]
    set handle [open [file join $dir .spiceinit] w]
    puts $handle "set ng_nomodcheck"
    puts $handle "set num_threads=1"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $handle "osdi [file join $kit osdi $model.osdi]"
    }
    close $handle
}

proc bench::progress {text} {
    puts stderr "[clock format [clock seconds] -format %T] $text"
}

# Print a figure for signoff
proc bench::figure {name value {format %.4g}} {
    if {![meas::finite $value]} {
        error "bench: figure $name is not a number: '$value'"
    }
    puts [format "%s = $format" $name $value]
    flush stdout
}

# Return the deck lines that load the corner and the cells
proc bench::preamble {} {
    variable root
    return [join [list \
        ".include [env SIGNOFF_HEADER]" \
        ".include [env SIGNOFF_NETLIST]" \
        ".include [file join $root spice rx.spice]" \
        ".param vdd=$bench::vdd"] \n]
}

# Write a deck into the run folder and return its path
proc bench::write_deck {name text} {
    variable dir
    set deck [file join $dir $name.spice]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    return $deck
}

# Fail on an ngspice log that reports an error, or on a non-zero exit
proc bench::check_log {name log status message} {
    set handle [open $log r]
    set output [read $handle]
    close $handle
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)|timestep too small|singular matrix|simulation interrupted} $line]} {
            error "bench: ngspice failed on $name: [string trim $line] (see $log)"
        }
    }
    if {$status} {
        error "bench: ngspice exited with an error on $name: $message (see $log)"
    }
}

# Write a deck into the run folder, run ngspice on it and check its log
proc bench::run {name text} {
    return [lindex [run_together [dict create $name $text]] 0]
}

# Run several decks at once, one single-threaded ngspice each, given as a dict of
# name and deck text; wait for all of them, check every log and return the logs in order
proc bench::run_together {decks} {
    variable dir
    set pipes {}
    dict for {name text} $decks {
        set deck [write_deck $name $text]
        set log [file join $dir $name.log]
        # the shell prints only ngspice's exit status, so no pipe can fill up
        set script {cd "$1" && ngspice -b "$2" < /dev/null > "$3" 2>&1; echo $?}
        lappend pipes $name $log [open |[list sh -c $script sh $dir $deck $log] r]
    }
    set logs {}
    foreach {name log pipe} $pipes {
        set printed [string trim [read $pipe]]
        set status [catch {close $pipe} message]
        if {!$status && ![string is integer -strict $printed]} {
            set status 1
            set message "no exit status was printed"
        } elseif {!$status && $printed != 0} {
            set status 1
            set message "exit status $printed"
        }
        check_log $name $log $status $message
        lappend logs $log
    }
    return $logs
}

# Return the value printed as 'name = number' in an ngspice log
proc bench::logged {log name} {
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set pattern "(?n)^[string map {( \\( ) \\) . \\. \[ \\\[ \] \\\]} $name]\\s+=\\s+(\\S+)"
    set values [regexp -all -inline $pattern $text]
    if {[llength $values] == 0} {
        error "bench: $log does not print $name"
    }
    set value [lindex $values end]
    if {![meas::finite $value]} {
        error "bench: $log prints $name as '$value'"
    }
    return $value
}

# Return the levels of D0 to D3 for a code
proc bench::code_levels {code} {
    return [lmap bit {0 1 2 3} {expr {($code >> $bit) & 1 ? $bench::vdd : 0}}]
}

# Return the deck lines of the code sources D0 to D3
proc bench::code_sources {code} {
    return [join [lmap bit {0 1 2 3} level [code_levels $code] {string cat "vd$bit d$bit 0 dc $level"}] \n]
}

# Return the ngspice commands that set the code sources to a code
proc bench::code_alters {code} {
    return [join [lmap bit {0 1 2 3} level [code_levels $code] {string cat "alter vd$bit dc=$level"}] \n]
}

# Return the text of one subcircuit definition
proc bench::subckt_text {text name} {
    set body {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside && $first eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            set inside 1
        }
        if {$inside} {
            lappend body $line
            if {$first eq ".ends"} {
                return [join $body \n]
            }
        }
    }
    error "bench: the netlist defines no subcircuit $name"
}

# Return the lines of one subcircuit definition, continuation lines joined so that each instance is one line
proc bench::subckt_lines {text name} {
    set joined {}
    foreach line [split [subckt_text $text $name] \n] {
        if {[string match +* [string trimleft $line]] && [llength $joined] > 0} {
            lset joined end "[lindex $joined end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend joined $line
        }
    }
    return $joined
}

# Copy a subcircuit under a new name, with edits to some instance lines
#   edits: list of {instance model_or_empty node_index_or_empty new_node}
proc bench::derive {text name newname edits {extra {}}} {
    set out {}
    set done {}
    foreach line [subckt_lines $text $name] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            lset words 1 $newname
            lappend out [join $words]
            continue
        }
        foreach edit $edits {
            lassign $edit instance model index node
            if {$first ne [string tolower $instance]} continue
            # find where the node list ends: the subcircuit name is the last word before any parameter
            set last [expr {[llength $words] - 1}]
            while {$last > 0 && [string first = [lindex $words $last]] >= 0} {
                incr last -1
            }
            if {$index ne ""} {
                if {$index + 1 >= $last} {
                    error "bench: $instance in $name has no node $index"
                }
                lset words [expr {$index + 1}] $node
            }
            if {$model ne ""} {
                lset words $last $model
            }
            lappend done $instance
        }
        lappend out [join $words]
    }
    foreach edit $edits {
        if {[lindex $edit 0] ni $done} {
            error "bench: $name has no instance [lindex $edit 0]"
        }
    }

    # put extra lines before .ends
    set out [lrange $out 0 end-1]
    foreach line $extra {
        lappend out $line
    }
    lappend out ".ends $newname"
    return [join $out \n]
}

# Tell whether a netlist defines a subcircuit
proc bench::defines {text name} {
    return [expr {![catch {subckt_text $text $name}]}]
}

# Copy a subcircuit under a new name with the drain or source of every MOS on one net moved to another
#   This breaks a node of an extracted, flat cell, where the devices have lost their hierarchy.
proc bench::move_mos_terminals {text name newname net newnet {extra {}}} {
    set body [subckt_text $text $name]
    set out {}
    set moved 0
    foreach line [split [string map [list "\n+" " "] $body] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            lset words 1 $newname
            set line [join $words]
        } elseif {$first eq ".ends"} {
            lappend out {*}$extra
            set line ".ends $newname"
        } elseif {[string match x* $first] && [lsearch -regexp [lrange $words 5 end] {(?i)^sg13_lv_[np]mos$}] == 0} {
            foreach index {1 3} {
                if {[string equal -nocase [lindex $words $index] $net]} {
                    lset words $index $newnet
                    incr moved
                }
            }
            set line [join $words]
        }
        lappend out $line
    }
    if {$moved == 0} {
        error "bench: no MOS of $name has its drain or source on $net"
    }
    return [join $out \n]
}

# Return the instance name and nodes of the one instance of a model in a subcircuit
proc bench::instance_of {text name model} {
    set found [instances_of $text $name $model]
    if {[llength $found] != 1} {
        error "bench: $name holds [llength $found] instances of $model, expected one"
    }
    return [lindex $found 0]
}

proc bench::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Return {name nodes} of every instance of a model in a subcircuit
proc bench::instances_of {text name model} {
    set body [subckt_text $text $name]
    set found {}
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 2 || ![string match -nocase x* [lindex $words 0]]} continue
        set last [expr {[llength $words] - 1}]
        while {$last > 0 && [string first = [lindex $words $last]] >= 0} {
            incr last -1
        }
        if {[string equal -nocase [lindex $words $last] $model]} {
            lappend found [list [lindex $words 0] [lrange $words 1 [expr {$last - 1}]]]
        }
    }
    return $found
}

# Return the port names of a subcircuit
proc bench::ports_of {text name} {
    set body [subckt_text $text $name]
    set first [lindex [split $body \n] 0]
    return [lrange [regexp -all -inline {\S+} $first] 2 end]
}
