source [file join [file dirname [info script]] waveform.tcl]

proc measure {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: tclsh measure/peak.tcl CHARGE"
    }
    set charge [waveform::charges $arguments]
    lassign [waveform::columns [waveform::run_file peak.dat] {time v(out) v(qstep)}] times output injection
    set edges [waveform::edges $times $injection]
    if {[llength $edges] != 1} {
        error "peak.dat holds [llength $edges] charge edges where one was injected"
    }
    waveform::complete $times [waveform::planned_stop [waveform::run_file peak_stop.txt]]

    set pulse [waveform::pulse $times $output [lindex $times 0] [lindex $edges 0] [lindex $times end]]
    set label [waveform::label $charge]
    waveform::report [list baseline_mv [expr {1e3 * [dict get $pulse baseline]}] \
        peak_${label}_mv [expr {1e3 * [dict get $pulse amplitude]}] \
        tpeak_${label}_ns [expr {1e9 * [dict get $pulse peaking_time]}]]
}

if {[catch {measure $argv} message]} {
    puts stderr "peak: $message"
    exit 1
}
