package require tcltest
namespace import tcltest::test

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# reading wrdata files

test number-garbled {numbers that are not finite decimals are refused} -body {
    lmap text {nan -nan inf 1e400 1.0e-9x 0x10 {} 1,5} {catch {waveform::number $text}}
} -result {1 1 1 1 1 1 1 1}

test number-decimal {a leading zero is decimal, not octal} -body {
    lmap text {-1.5e-03 010 .5 7} {waveform::number $text}
} -result {-0.0015 10.0 0.5 7.0}

test columns-ngspice {a genuine ngspice file, columns in the asked order} -body {
    lassign [waveform::columns [case ngspice_pulse.dat] {v(qstep) time}] injection times
    list [llength $times] [lindex $times 0] [lindex $times end] [lindex $injection 0]
} -result {2532 0.0 2.5e-5 0.0}

test columns-missing-file {a missing file fails} -body {
    waveform::columns [case absent.dat] {time v(out)}
} -returnCodes error -match glob -result {cannot read *absent.dat}

test columns-no-column {a header without the needed column fails} -body {
    waveform::columns [case pulse_no_column.dat] {time v(out) v(qstep)}
} -returnCodes error -match glob -result {*has no column v(qstep)}

test columns-cut-row {a file cut inside its last field fails though the row keeps three fields} -body {
    waveform::columns [case ngspice_cut_row.dat] {time v(out) v(qstep)}
} -returnCodes error -match glob -result {*ends inside a row}

test columns-short-row {a row with a field missing fails} -body {
    waveform::columns [case pulse_short_row.dat] {time v(out)}
} -returnCodes error -match glob -result {*line 7 has 2 fields where the header has 3}

test columns-nan {a row holding nan fails} -body {
    waveform::columns [case pulse_nan.dat] {time v(qstep)}
} -returnCodes error -match glob -result {*line 7: nan is not a finite number}

test columns-time-back {time running back fails} -body {
    waveform::columns [case pulse_time_back.dat] {time v(out)}
} -returnCodes error -match glob -result {*line 7 runs back in time}

# charge edges

test edges-rising {midpoints of rising ramps, one of them with a sample near its start} -body {
    set times {0 0.4e-6 0.9e-6 0.99e-6 0.990001e-6 1.0e-6 1.01e-6 1.5e-6 2.99e-6 3.005e-6 3.01e-6 4e-6}
    set values {0 0 0 0 1e-7 1e-3 2e-3 2e-3 2e-3 2.15e-3 2.2e-3 2.2e-3}
    lmap edge [waveform::edges $times $values] {format %.6f [expr {1e6 * $edge}]}
} -result {1.000000 3.000000}

test edges-falling {midpoints of falling ramps} -body {
    set times {0 0.4e-6 0.99e-6 0.995e-6 1.01e-6 1.5e-6 2.99e-6 3.005e-6 3.01e-6 4e-6}
    set values {0 0 0 -0.5e-3 -2e-3 -2e-3 -2e-3 -2.15e-3 -2.2e-3 -2.2e-3}
    lmap edge [waveform::edges $times $values] {format %.6f [expr {1e6 * $edge}]}
} -result {1.000000 3.000000}

test edges-files {edges of the analytic, falling and ngspice records lie at 2 and 14 us} -body {
    lmap name {pulse_crrc2.dat pulse_falling.dat ngspice_pulse.dat} {
        lassign [waveform::columns [case $name] {time v(qstep)}] times injection
        lmap edge [waveform::edges $times $injection] {format %.4f [expr {1e6 * $edge}]}
    }
} -result {{2.0000 14.0000} {2.0000 14.0000} {2.0000 14.0000}}

test edges-none {a flat injection column has no edge} -body {
    waveform::edges {0 1e-6 2e-6} {0 0 0}
} -result {}

# time-weighted mean and the parabola

test mean-uneven {the mean weights time, not samples, and interpolates at the window's ends} -body {
    set times {0 0.2 0.4 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0}
    set values [lmap time $times {expr {3 * $time + 1}}]
    list [near [waveform::mean $times $values 0 1] 2.5 1e-12] \
        [near [waveform::mean $times $values 0.1 0.7] 2.2 1e-12]
} -result {ok ok}

test vertex-uneven {the parabola through three unevenly spaced samples finds the true vertex} -body {
    set times {0 0.25 0.6}
    set values [lmap time $times {expr {2 - 3 * ($time - 0.3) ** 2}}]
    lmap value [waveform::vertex $times $values 1] {format %.12f $value}
} -result {0.300000000000 2.000000000000}

# pulse figures on analytic and ngspice records

test figures-crrc2 {analytic CR-RC2, peak 2 A exp(-2) at 2 tau after the edge midpoint} -body {
    list [compare [case pulse_crrc2.dat] 0 0.3 500e-9 0] [compare [case pulse_crrc2.dat] 1 0.0291 480e-9 0]
} -result {{ok ok ok} {ok ok ok}}

test figures-falling {a falling injection step gives the same figures} -body {
    list [compare [case pulse_falling.dat] 0 0.3 500e-9 0] [compare [case pulse_falling.dat] 1 0.0291 480e-9 0]
} -result {{ok ok ok} {ok ok ok}}

test figures-reversed {the small charge first, each pulse keeps its own figures and stays above its baseline} -body {
    set pulses [cases::reversed_pulses]
    lmap index {0 1} {
        set truth [expected $pulses $index]
        list [compare [case pulse_reversed.dat] $index [dict get $truth amplitude] \
            [dict get $truth peaking_time] [dict get $truth residue]] [expr {[dict get $truth residue] < -0.5}]
    }
} -result {{{ok ok ok} 1} {{ok ok ok} 1}}

test figures-baseline {the baseline is the mean of the 1 us before the edge} -body {
    near [dict get [measured [case pulse_crrc2.dat] 0] baseline] 0.95 1e-7
} -result ok

test figures-ngspice {an ngspice CR-RC2 record, where the ramp and the time step leave less than 0.5 ns and 0.01 %} -body {
    list [compare [case ngspice_pulse.dat] 0 0.3 500e-9 0 1e-4] [compare [case ngspice_pulse.dat] 1 0.03 500e-9 0 1e-4]
} -result {{ok ok ok} {ok ok ok}}

test undershoot-known {a slow negative exponential leaves a known undershoot} -body {
    set pulses [cases::undershoot_pulses]
    lmap index {0 1} {
        set truth [expected $pulses $index]
        compare [case pulse_undershoot.dat] $index [dict get $truth amplitude] \
            [dict get $truth peaking_time] [dict get $truth residue]
    }
} -result {{ok ok ok} {ok ok ok}}

test undershoot-size {the known undershoots are 2.5 and 1.8 % of their peaks} -body {
    set pulses [cases::undershoot_pulses]
    lmap index {0 1} {format %.1f [dict get [expected $pulses $index] residue]}
} -result {2.5 1.8}

test undershoot-cut-window {a record cut before the second undershoot window closes fails} -body {
    measured [case ngspice_cut_window.dat] 1
} -returnCodes error -match glob -result {the undershoot window closes at 24.5* us, after the next edge or the end of the record at 19.99* us}

# picking the worst in both orders

proc bumps {first second} {
    sample [list time [format {expr {$time < 1e-6 ? 0.0 :
        %s * [gaussian $time 2e-6 0.2e-6] + %s * [gaussian $time 3e-6 0.2e-6]}} $first $second]] 0 6e-6 5e-9
}

test maximum-larger-first {two maxima, the larger first} -body {
    lassign [bumps 1.0 0.8] times values
    set pulse [waveform::pulse $times $values 0 1e-6 6e-6]
    list [near [dict get $pulse amplitude] 1.0 1e-4] [near [dict get $pulse peak_time] 2e-6 0.1e-9]
} -result {ok ok}

test maximum-larger-second {two maxima, the larger second} -body {
    lassign [bumps 0.8 1.0] times values
    set pulse [waveform::pulse $times $values 0 1e-6 6e-6]
    list [near [dict get $pulse amplitude] 1.0 1e-4] [near [dict get $pulse peak_time] 3e-6 0.1e-9]
} -result {ok ok}

# A peak at 1.5 us closes the window at 11.5 us; the dip of 5 % at 12.5 us lies beyond it.
proc dips {first second} {
    sample [list time [format {expr {$time < 1e-6 ? 0.0 : [gaussian $time 1.5e-6 0.1e-6]
        - %s * [gaussian $time 4e-6 0.3e-6] - %s * [gaussian $time 7e-6 0.3e-6]
        - 0.05 * [gaussian $time 12.5e-6 0.2e-6]}} $first $second]] 0 14e-6 5e-9
}

test minimum-deeper-first {two undershoot minima, the deeper first} -body {
    lassign [dips 0.03 0.02] times values
    set pulse [waveform::pulse $times $values 0 1e-6 14e-6]
    near [waveform::undershoot $times $values $pulse 14e-6] 3.0 1e-3
} -result ok

test minimum-deeper-second {two undershoot minima, the deeper second} -body {
    lassign [dips 0.02 0.03] times values
    set pulse [waveform::pulse $times $values 0 1e-6 14e-6]
    near [waveform::undershoot $times $values $pulse 14e-6] 3.0 1e-3
} -result ok

test minimum-none {an output that stays above its baseline gives a negative residue} -body {
    lassign [sample {time {expr {$time < 1e-6 ? 0.0 :
        [gaussian $time 1.5e-6 0.1e-6] + 0.01 * (1 - exp(-($time - 1e-6) / 0.1e-6))}}} 0 14e-6 5e-9] times values
    set pulse [waveform::pulse $times $values 0 1e-6 14e-6]
    near [waveform::undershoot $times $values $pulse 14e-6] [expr {-1 / (1 + 0.01 * (1 - exp(-5)))}] 1e-4
} -result ok

# pulses that cannot be measured

test figures-no-peak {an output still rising at the next edge fails} -body {
    lassign [sample {time {expr {$time < 1e-6 ? 0.0 : $time - 1e-6}}} 0 3e-6 10e-9] times values
    waveform::pulse $times $values 0 1e-6 3e-6
} -returnCodes error -match glob -result {no maximum between the edge at 1 us and 3 us}

test figures-negative {a pulse below the baseline fails} -body {
    lassign [sample {time {expr {$time < 1e-6 ? 0.0 : -0.5 + 0.1 * [gaussian $time 2e-6 0.2e-6]}}} 0 4e-6 5e-9] times values
    waveform::pulse $times $values 0 1e-6 4e-6
} -returnCodes error -match glob -result {no pulse above the baseline*}

test figures-short-baseline {an edge less than 1 us into the record fails} -body {
    lassign [sample {time {gaussian $time 2e-6 0.2e-6}} 0 4e-6 5e-9] times values
    waveform::pulse $times $values 0 0.8e-6 4e-6
} -returnCodes error -match glob -result {the 1 us baseline before the edge at 0.8 us*}

# noise integration

proc spectrum {exponent} {
    set frequencies {}
    for {set point 0} {$point <= 80} {incr point} {
        lappend frequencies [expr {10.0 ** ($point / 10.0)}]
    }
    list $frequencies [lmap frequency $frequencies {expr {sqrt(1e-12 * $frequency ** $exponent)}}]
}

test noise-power-laws {a pure power law integrates exactly from 1 Hz to 100 MHz} -body {
    lmap exponent {-1 0 2 -2} exact [list [expr {1e-12 * log(1e8)}] [expr {1e-12 * (1e8 - 1)}] \
        [expr {1e-12 * (1e24 - 1) / 3}] [expr {1e-12 * (1 - 1e-8)}]] {
        near [expr {[waveform::noise_rms {*}[spectrum $exponent]] / sqrt($exact)}] 1.0 1e-9
    }
} -result {ok ok ok ok}

test noise-white-flicker {white plus 1/f noise of known integral, 20 points a decade} -body {
    lassign [waveform::columns [case enc_noise.dat] {frequency onoise_spectrum}] frequencies densities
    near [waveform::noise_rms $frequencies $densities] [expr {sqrt(1e-14 * (1e8 - 1) + 4e-8 * log(1e8))}] 1.3e-7
} -result ok

test noise-zero-rate {white noise to 100 MHz crosses zero upwards at 100 MHz over the square root of 3} -body {
    near [expr {[waveform::zero_rate {*}[spectrum 0]] / (1e8 / sqrt(3))}] 1.0 1e-6
} -result ok

test noise-zero-rate-falling {a density falling as 1/f^2 above 1 kHz crosses more slowly than white noise} -body {
    set frequencies {}
    for {set point 0} {$point <= 80} {incr point} {
        lappend frequencies [expr {10.0 ** ($point / 10.0)}]
    }
    set densities [lmap frequency $frequencies {expr {1e-6 / max(1.0, $frequency / 1e3)}}]
    expr {[waveform::zero_rate $frequencies $densities] < 1e6 ? "ok" : "too fast"}
} -result ok

test quiet-code {code 0 stands five sigma up at 250 e rms, code 1 first at 300 e rms, none at 10,000 e rms} -body {
    list [waveform::quiet_code 1e5 250 1250 1.0 16] [waveform::quiet_code 1e5 300 1250 1.0 16] \
        [waveform::quiet_code 1e5 10000 1250 1.0 16]
} -result {0 1 -1}

test noise-zero {a density of zero cannot be integrated as a power law} -body {
    waveform::noise_rms {1 10 100} {1e-9 0 1e-9}
} -returnCodes error -match glob -result {noise density 0* at 10* Hz*}

# integral nonlinearity

proc inl_case {deviations} {
    set charges {4000 13000 22000 31000 40000}
    set amplitudes [lmap charge $charges deviation $deviations {expr {5e-3 + 7.5e-6 * $charge + $deviation}}]
    format %.9f [waveform::inl $charges $amplitudes]
}

test inl-high-positive {largest deviation positive, at the high charge} -body {
    inl_case {1.5e-3 0 -2e-3 -2e-3 2.5e-3}
} -result [format %.9f [expr {250.0 / 305}]]

test inl-high-negative {largest deviation negative, at the high charge} -body {
    inl_case {-1.5e-3 0 2e-3 2e-3 -2.5e-3}
} -result [format %.9f [expr {250.0 / 305}]]

test inl-low-positive {largest deviation positive, at the low charge} -body {
    inl_case {2.5e-3 -2e-3 -2e-3 0 1.5e-3}
} -result [format %.9f [expr {250.0 / 305}]]

test inl-low-negative {largest deviation negative, at the low charge} -body {
    inl_case {-2.5e-3 2e-3 2e-3 0 -1.5e-3}
} -result [format %.9f [expr {250.0 / 305}]]

test inl-two-charges {a fit through two charges cannot show nonlinearity} -body {
    waveform::inl {4000 40000} {0.03 0.3}
} -returnCodes error -result {a linearity fit needs three charges or more}

# names and printing

test label-thousands {charges in thousands name the figures} -body {
    lmap charge {40000 4000 13000 2500} {waveform::label $charge}
} -result {40k 4k 13k 2p5k}

test report-infinite {an infinite figure is not printed} -body {
    waveform::report [list peak_40k_mv 300 gain_ratio Inf]
} -returnCodes error -result {gain_ratio came out as inf}

tcltest::cleanupTests

test recovery-across-baseline {a return that steps across the baseline settles where it crosses the near edge} -body {
    set times {0 0.5e-6 1e-6 2e-6 3e-6 4e-6 6e-6 10e-6}
    set values {0 0 0 -0.1 -0.02 0.004 0 0}
    set result [waveform::recovery $times $values 1e-6 10e-6 0.005]
    near [dict get $result settling] [expr {2e-6 + 1e-6 * 0.015 / 0.024}] 1e-12
} -result ok
