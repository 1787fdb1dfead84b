source [file join [file dirname [info script]] waveform.tcl]

namespace eval range_change {
    variable band_share 0.01
}

# The band is 1 % of the pulse measured before the toggle, and out must lie inside it over the 1 us
# baseline window of the next charge, so that a record too short to settle fails rather than reads low.
proc range_change::recovery {times values toggle next band} {
    variable ::waveform::baseline_window
    set start [expr {$toggle - $baseline_window}]
    set baseline [waveform::mean $times $values $start $toggle]
    set quiet [expr {$next - $baseline_window}]
    if {$quiet <= $toggle} {
        error "the next charge at [waveform::microseconds $next] us leaves no settled window after the toggle at [waveform::microseconds $toggle] us"
    }

    # largest excursion and last exit from the band
    set excursion 0.0
    set outside {}
    set index [lsearch -sorted -real -bisect $times $toggle]
    set count [llength $times]
    for {incr index} {$index < $count && [lindex $times $index] < $next} {incr index} {
        set deviation [expr {[lindex $values $index] - $baseline}]
        if {abs($deviation) > abs($excursion)} {
            set excursion $deviation
        }
        if {abs($deviation) > $band} {
            set outside $index
        }
    }
    if {$outside eq {}} {
        set settled $toggle
    } else {
        if {[lindex $times $outside] >= $quiet} {
            set level [waveform::mean $times $values $quiet $next]
            error "out is still [format %.3g [expr {1e3 * ($level - $baseline)}]] mV from its baseline over the\
                1 us before the charge at [waveform::microseconds $next] us, outside the band of\
                [format %.3g [expr {1e3 * $band}]] mV"
        }

        # crossing into the band after the last sample outside it
        lassign [lrange $times $outside $outside+1] t0 t1
        lassign [lrange $values $outside $outside+1] v0 v1
        set d0 [expr {abs($v0 - $baseline)}]
        set d1 [expr {abs($v1 - $baseline)}]
        set settled [expr {$d0 == $d1 ? $t1 : $t0 + ($t1 - $t0) * ($d0 - $band) / ($d0 - $d1)}]
    }
    dict create baseline $baseline excursion $excursion settling [expr {$settled - $toggle}] \
        shift [expr {[waveform::mean $times $values $quiet $next] - $baseline}]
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
        set recovery [recovery $times $output $toggle $next $band]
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
