source [file join [file dirname [info script]] waveform.tcl]

proc measure {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh measure/peak.tcl RECORD CHARGE"
    }
    lassign $arguments record charge
    set charge [lindex [waveform::charges [list $charge]] 0]
    set pulse [waveform::single_pulse $record]
    set label [waveform::label $charge]
    waveform::report [list baseline_mv [expr {1e3 * [dict get $pulse baseline]}] \
        peak_${label}_mv [expr {1e3 * [dict get $pulse amplitude]}] \
        tpeak_${label}_ns [expr {1e9 * [dict get $pulse peaking_time]}]]
}

# Errors carry the record's name, so a start-up run's failure reads as the start-up bench's.
if {[catch {measure $argv} message]} {
    puts stderr "[expr {[llength $argv] > 0 ? [lindex $argv 0] : {peak}}]: $message"
    exit 1
}
