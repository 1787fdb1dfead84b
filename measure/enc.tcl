source [file join [file dirname [info script]] waveform.tcl]

proc measure {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: tclsh measure/enc.tcl CHARGE"
    }
    set charge [waveform::charges $arguments]

    lassign [waveform::columns [waveform::run_file enc_pulse.dat] {time v(out) v(qstep)}] times output injection
    set edges [waveform::edges $times $injection]
    if {[llength $edges] != 1} {
        error "enc_pulse.dat holds [llength $edges] charge edges where one was injected"
    }
    set pulse [waveform::pulse $times $output [lindex $times 0] [lindex $edges 0] [lindex $times end]]
    set gain [expr {[dict get $pulse amplitude] / $charge}]

    lassign [waveform::columns [waveform::run_file enc_noise.dat] {frequency onoise_spectrum}] frequencies densities
    set noise [waveform::noise_rms $frequencies $densities]

    set enc [expr {$noise / $gain}]
    set figures [list gain_uv_per_e [expr {1e6 * $gain}] noise_uv [expr {1e6 * $noise}] enc_e $enc]

    # noise crossings of the threshold codes' nominal levels, (code + 1) x 1,250 electrons
    set zero_rate [waveform::zero_rate $frequencies $densities]
    set unit 1250.0
    set code0_level [expr {$unit / $enc}]
    lappend figures zero_rate_khz [expr {1e-3 * $zero_rate}] \
        code0_noise_rate_hz [expr {$zero_rate * exp(-0.5 * $code0_level * $code0_level)}] \
        quiet_code [waveform::quiet_code $zero_rate $enc $unit 1.0 16]

    # share of each poly resistor
    set shares [waveform::noise_shares [waveform::run_file enc_parts.txt]]
    set poly 0.0
    dict for {resistor share} $shares {
        set poly [expr {$poly + $share}]
        lappend figures poly_share_[string map {. _} [regsub {^xdut\.} $resistor {}]]_pct $share
    }
    lappend figures poly_share_pct $poly
    waveform::report $figures
}

if {[catch {measure $argv} message]} {
    puts stderr "enc: $message"
    exit 1
}
