source [file join [file dirname [info script]] waveform.tcl]

proc measure {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: tclsh measure/peak.tcl CHARGE"
    }
    set charge [waveform::charges $arguments]
    set pulse [waveform::single_pulse peak]
    set label [waveform::label $charge]
    waveform::report [list baseline_mv [expr {1e3 * [dict get $pulse baseline]}] \
        peak_${label}_mv [expr {1e3 * [dict get $pulse amplitude]}] \
        tpeak_${label}_ns [expr {1e9 * [dict get $pulse peaking_time]}]]
}

if {[catch {measure $argv} message]} {
    puts stderr "peak: $message"
    exit 1
}
