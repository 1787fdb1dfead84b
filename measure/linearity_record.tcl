source [file join [file dirname [info script]] waveform.tcl]

namespace eval linearity_record {
    variable band_share 0.01
    variable departure_shares {1 5}
}

# The smallest step of the sweep is about a thousandth of the summed charge, which is the default level
# tolerance, so levels are told apart at 0.001 % of the injection's span.
set waveform::level_tolerance 1e-5

proc linearity_record::measure {arguments} {
    variable band_share
    variable departure_shares
    if {[llength $arguments] < 4} {
        error "usage: tclsh measure/linearity_record.tcl REFERENCE CHARGE CHARGE CHARGE ..."
    }
    set charges [lassign [waveform::charges $arguments] reference]
    if {$charges ne [lsort -real -unique $charges]} {
        error "the sweep's charges must rise"
    }
    if {[lsearch -real -exact $charges $reference] < 0} {
        error "the reference charge [format %g $reference] is not in the sweep"
    }
    set fitted [lmap charge $charges {if {$charge > $reference} break; set charge}]

    set path [waveform::run_file linearity_record.dat]
    lassign [waveform::columns $path {time v(out) v(qstep)}] times output injection
    waveform::complete $times [waveform::planned_stop [waveform::run_file linearity_record_stop.txt]]
    set edges [waveform::edges $times $injection]
    set expected [expr {[llength $charges] + 2}]
    if {[llength $edges] != $expected} {
        error "linearity_record.dat holds [llength $edges] charge edges where $expected were injected"
    }

    # sweep pulses
    set bounds [list [lindex $times 0] {*}$edges [lindex $times end]]
    set amplitudes {}
    set pulses {}
    foreach charge $charges from [lrange $bounds 0 end-4] edge [lrange $edges 0 end-2] to [lrange $bounds 2 end-2] {
        set pulse [waveform::pulse $times $output $from $edge $to]
        lappend amplitudes [dict get $pulse amplitude]
        dict set pulses $charge $pulse
    }
    set fitted_amplitudes [lrange $amplitudes 0 [llength $fitted]-1]

    # line through the sweep up to the reference
    lassign [waveform::line $fitted $fitted_amplitudes] slope offset
    set figures [list gain_uv_per_e [expr {1e6 * $slope}] offset_mv [expr {1e3 * $offset}] \
        inl_pct [waveform::inl $fitted $fitted_amplitudes]]
    foreach charge $charges amplitude $amplitudes {
        set label [waveform::label $charge]
        set line [expr {$slope * $charge + $offset}]
        lappend figures peak_${label}_mv [expr {1e3 * $amplitude}] \
            deviation_${label}_pct [expr {100.0 * ($amplitude - $line) / $line}]
    }
    set reference_pulse [dict get $pulses $reference]
    lappend figures tpeak_[waveform::label $reference]_ns [expr {1e9 * [dict get $reference_pulse peaking_time]}]
    foreach share $departure_shares {
        lappend figures departure_${share}pct_e \
            [waveform::departure $charges $amplitudes $slope $offset $reference $share]
    }

    # overload and the check pulse after it
    lassign [lrange $edges end-1 end] overload_edge check_edge
    set band [expr {$band_share * [dict get $reference_pulse amplitude]}]
    set recovery [waveform::recovery $times $output $overload_edge $check_edge $band]
    set check [waveform::pulse $times $output $overload_edge $check_edge [lindex $times end]]
    lappend figures overload_excursion_mv [expr {1e3 * [dict get $recovery excursion]}] \
        overload_recovery_us [expr {1e6 * [dict get $recovery settling]}] \
        overload_shift_mv [expr {1e3 * [dict get $recovery shift]}] \
        peak_check_mv [expr {1e3 * [dict get $check amplitude]}] \
        tpeak_check_ns [expr {1e9 * [dict get $check peaking_time]}] \
        check_change_pct [expr {100.0 * ([dict get $check amplitude] / [dict get $reference_pulse amplitude] - 1)}]
    waveform::report $figures
}

if {[catch {linearity_record::measure $argv} message]} {
    puts stderr "linearity_record: $message"
    exit 1
}
