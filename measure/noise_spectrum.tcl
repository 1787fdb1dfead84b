source [file join [file dirname [info script]] waveform.tcl]

namespace eval noise_spectrum {
    variable band_start 1e3
    variable points {1 1hz 100 100hz 10e3 10khz 1e6 1mhz}
}

proc noise_spectrum::measure {arguments} {
    variable band_start
    variable points
    if {[llength $arguments] != 0} {
        error "usage: tclsh measure/noise_spectrum.tcl"
    }
    lassign [waveform::columns [waveform::run_file enc_noise.dat] {frequency onoise_spectrum}] frequencies densities
    if {[lindex $frequencies 0] != 1} {
        error "the spectrum starts at [lindex $frequencies 0] Hz, not at 1 Hz"
    }
    set noise [waveform::noise_rms $frequencies $densities]

    # power below the band
    set low_frequencies {}
    set low_densities {}
    foreach frequency $frequencies density $densities {
        if {$frequency <= $band_start} {
            lappend low_frequencies $frequency
            lappend low_densities $density
        }
    }
    set low [waveform::noise_rms $low_frequencies $low_densities]

    # ngspice's own integral over the same range
    set path [waveform::run_file enc_parts.txt]
    set text [waveform::text $path]
    if {![regexp -line {^onoise_total = (\S+)$} $text - total]} {
        error "$path has no total output noise"
    }
    set total [waveform::number $total]

    set figures {}
    foreach {frequency label} $points {
        lappend figures density_${label}_nv [expr {1e9 * [waveform::at $frequencies $densities $frequency]}]
    }
    waveform::report [list {*}$figures low_share_pct [expr {100.0 * ($low / $noise) ** 2}] \
        noise_uv [expr {1e6 * $noise}] ngspice_noise_uv [expr {1e6 * $total}] \
        noise_ratio [expr {$noise / $total}]]
}

if {[catch {noise_spectrum::measure $argv} message]} {
    puts stderr "noise_spectrum: $message"
    exit 1
}
