source [file join [file dirname [info script]] waveform.tcl]

namespace eval hits {}

# Rising edges of hit through half of the supply, counted inside each window of the record. A window starts
# where its stimulus starts, so the first edge's time from there is the delay to hit.
proc hits::windows {path} {
    set windows {}
    foreach line [split [string trim [waveform::text $path]] \n] {
        if {![regexp {^(\w+) (\S+) (\S+)$} $line - name start stop]} {
            error "$path has a line that is not a window: $line"
        }
        set start [waveform::number $start]
        set stop [waveform::number $stop]
        if {$stop <= $start} {
            error "window $name in $path ends before it starts"
        }
        lappend windows $name $start $stop
    }
    if {[llength $windows] == 0} {
        error "$path holds no window"
    }
    return $windows
}

proc hits::count {times hit supply start stop} {
    set high [expr {[waveform::at $times $hit $start] >= 0.5 * [waveform::at $times $supply $start]}]
    set edges {}
    set previous $high
    foreach time $times level $hit half [lmap value $supply {expr {0.5 * $value}}] {
        if {$time <= $start || $time > $stop} {
            continue
        }
        set now [expr {$level >= $half}]
        if {$now && !$previous} {
            lappend edges $time
        }
        set previous $now
    }
    dict create high $high edges $edges
}

proc hits::measure {record} {
    lassign [waveform::columns [waveform::run_file $record.dat] {time v(hit) v(vdd)}] times hit supply
    waveform::complete $times [waveform::planned_stop [waveform::run_file ${record}_stop.txt]]
    set figures {}
    foreach {name start stop} [windows [waveform::run_file ${record}_windows.txt]] {
        if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
            error "window $name lies outside the record"
        }
        set window [count $times $hit $supply $start $stop]
        set edges [dict get $window edges]
        lappend figures ${name}_high [dict get $window high] ${name}_hits [llength $edges]
        if {[llength $edges] > 0} {
            lappend figures ${name}_delay_ns [expr {1e9 * ([lindex $edges 0] - $start)}]
        }
    }
    set counts [lmap {name value} $figures {expr {[string match *_hits $name] ? $value : [continue]}}]
    lappend figures fewest_hits [tcl::mathfunc::min {*}$counts] most_hits [tcl::mathfunc::max {*}$counts]
    waveform::report $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh measure/hits.tcl RECORD"
        exit 1
    }
    if {[catch {hits::measure [lindex $argv 0]} message]} {
        puts stderr "hits: $message"
        exit 1
    }
}
