source [file join [file dirname [info script]] waveform.tcl]

namespace eval range_change {
    variable band_share 0.01
}

proc range_change::measure {arguments} {
    variable band_share
    if {[llength $arguments] != 1} {
        error "usage: tclsh measure/range_change.tcl CHARGE"
    }
    lassign [waveform::charges $arguments] charge
    set path [waveform::run_file range_change.dat]
    lassign [waveform::columns $path {time v(out) v(qstep) v(range_source)}] times output injection range
    waveform::complete $times [waveform::planned_stop [waveform::run_file range_change_stop.txt]]

    # charge edges and toggles in their order
    set edges [waveform::edges $times $injection]
    if {[llength $edges] != 3} {
        error "range_change.dat holds [llength $edges] charge edges where three were injected"
    }
    set toggles [waveform::edges $times $range]
    if {[llength $toggles] != 2} {
        error "range_change.dat holds [llength $toggles] range toggles where two were driven"
    }
    lassign $edges first second third
    lassign $toggles up down
    if {!($first < $up && $up < $second && $second < $down && $down < $third)} {
        error "the toggles at [waveform::microseconds $up] and [waveform::microseconds $down] us do not fall between the charges"
    }

    # pulses, each up to the next toggle or the end
    set figures {}
    set amplitudes {}
    foreach name {first second third} from [list [lindex $times 0] $up $down] edge $edges \
        to [list $up $down [lindex $times end]] {
        set pulse [waveform::pulse $times $output $from $edge $to]
        lappend amplitudes [dict get $pulse amplitude]
        lappend figures peak_${name}_mv [expr {1e3 * [dict get $pulse amplitude]}] \
            tpeak_${name}_ns [expr {1e9 * [dict get $pulse peaking_time]}]
    }

    # recovery after each toggle
    foreach name {up down} toggle $toggles next [list $second $third] amplitude [lrange $amplitudes 0 1] {
        set band [expr {$band_share * $amplitude}]
        set recovery [waveform::recovery $times $output $toggle $next $band]
        lappend figures excursion_${name}_mv [expr {1e3 * [dict get $recovery excursion]}] \
            settling_${name}_us [expr {1e6 * [dict get $recovery settling]}] \
            shift_${name}_mv [expr {1e3 * [dict get $recovery shift]}]
    }
    waveform::report $figures
}

if {[catch {range_change::measure $argv} message]} {
    puts stderr "range_change: $message"
    exit 1
}
