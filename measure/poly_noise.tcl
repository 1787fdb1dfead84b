source [file join [file dirname [info script]] waveform.tcl]

namespace eval poly_noise {
    variable model {^sky130_fd_pr__res_high_po}
}

# Lines of a deck and of the files it includes by a relative path, with continuations joined. Absolute
# includes are the kit's models and hold none of the design's instances.
proc poly_noise::lines {path} {
    set text [waveform::text $path]
    set lines {}
    foreach line [split $text \n] {
        set line [string tolower [string trim [regsub {\$.*$} $line {}]]]
        if {[string match +* $line] && $lines ne {}} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {[regexp {^\.include\s+(\S+)} $line - name] && [file pathtype $name] eq "relative"} {
            lappend lines {*}[lines [file join [file dirname $path] $name]]
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# instance name and cell of a subcircuit call
proc poly_noise::call {line} {
    set words [lmap word [regexp -all -inline {\S+} $line] {expr {[string match *=* $word] ? [continue] : $word}}]
    list [lindex $words 0] [lindex $words end]
}

proc poly_noise::resistors {path} {
    variable model
    set cells [dict create]
    set top {}
    set cell {}
    foreach line [lines $path] {
        if {[regexp {^\.subckt\s+(\S+)} $line - name]} {
            set cell $name
            dict set cells $cell {}
        } elseif {[string match .ends* $line]} {
            set cell {}
        } elseif {[string match x* $line]} {
            if {$cell eq {}} {
                lappend top [call $line]
            } else {
                dict lappend cells $cell [call $line]
            }
        }
    }

    # walk down from the deck's own instances
    set found {}
    set pending [lmap instance $top {list [lindex $instance 0] [lindex $instance 1]}]
    while {$pending ne {}} {
        set pending [lassign $pending item]
        lassign $item instance name
        if {[regexp $model $name]} {
            lappend found $instance
        } elseif {[dict exists $cells $name]} {
            foreach child [dict get $cells $name] {
                lappend pending [list $instance.[lindex $child 0] [lindex $child 1]]
            }
        }
    }
    lsort $found
}

proc poly_noise::measure {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh measure/poly_noise.tcl DECK SUMMARY"
    }
    lassign $arguments deck summary
    set resistors [resistors [waveform::run_file $deck]]
    if {$resistors eq {}} {
        error "$deck holds no poly resistor"
    }

    set path [waveform::run_file $summary]
    set text [waveform::text $path]
    set bodies [dict create]
    foreach {- resistor value} [regexp -all -line -inline {^onoise_total_r\.(\S+)\.rbody = (\S+)$} $text] {
        dict set bodies $resistor [waveform::number $value]
    }

    # every poly resistor of the deck with its own noise
    foreach resistor $resistors {
        if {![dict exists $bodies $resistor]} {
            error "poly resistor $resistor is missing from the noise summary"
        }
        if {[dict get $bodies $resistor] <= 0} {
            error "poly resistor $resistor makes no noise"
        }
    }
    waveform::report [list poly_resistors [llength $resistors]]
}

if {[catch {poly_noise::measure $argv} message]} {
    puts stderr "poly_noise: $message"
    exit 1
}
