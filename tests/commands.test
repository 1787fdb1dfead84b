package require tcltest
namespace import tcltest::test
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc standard {result} {
    check [figures $result] {
        baseline_mv 950 1e-4
        peak_40k_mv 300 3e-3 tpeak_40k_ns 500 0.5 undershoot_40k_pct 0 1e-4
        peak_4k_mv 29.1 3e-4 tpeak_4k_ns 480 0.5 undershoot_4k_pct 0 1e-4
        gain_ratio 0.97 1e-5
    }
}

# pulse

test pulse-names {the pulse figures and their order} -body {
    dict keys [figures [run pulse.tcl {40000 4000} {pulse_crrc2.dat pulse.dat pulse_stop_25us.txt pulse_stop.txt}]]
} -result {baseline_mv peak_40k_mv tpeak_40k_ns undershoot_40k_pct undershoot_signed_40k_pct peak_4k_mv tpeak_4k_ns undershoot_4k_pct undershoot_signed_4k_pct gain_ratio}

test pulse-crrc2 {two analytic CR-RC2 pulses of known peak, peaking time and gain ratio} -body {
    standard [run pulse.tcl {40000 4000} {pulse_crrc2.dat pulse.dat pulse_stop_25us.txt pulse_stop.txt}]
} -result {ok ok ok ok ok ok ok ok}

test pulse-falling {the same pulses behind a falling injection step} -body {
    standard [run pulse.tcl {40000 4000} {pulse_falling.dat pulse.dat pulse_stop_25us.txt pulse_stop.txt}]
} -result {ok ok ok ok ok ok ok ok}

test pulse-reversed {the small charge first, a positive tail reads as no undershoot} -body {
    set pulses [cases::reversed_pulses]
    set first [expected $pulses 0]
    set second [expected $pulses 1]
    set gains [expr {[dict get $second amplitude] / 40000 / ([dict get $first amplitude] / 4000)}]
    check [figures [run pulse.tcl {4000 40000} {pulse_reversed.dat pulse.dat pulse_stop_25us.txt pulse_stop.txt}]] [list \
        peak_4k_mv [expr {1e3 * [dict get $first amplitude]}] 3e-4 \
        tpeak_4k_ns [expr {1e9 * [dict get $first peaking_time]}] 0.5 \
        undershoot_4k_pct 0 0 undershoot_signed_4k_pct [dict get $first residue] 1e-3 \
        peak_40k_mv [expr {1e3 * [dict get $second amplitude]}] 3e-3 \
        tpeak_40k_ns [expr {1e9 * [dict get $second peaking_time]}] 0.5 \
        undershoot_40k_pct 0 0 undershoot_signed_40k_pct [dict get $second residue] 1e-3 \
        gain_ratio $gains 1e-5]
} -result {ok ok ok ok ok ok ok ok ok}

test pulse-undershoot {undershoot of the analytic pulses with a slow negative exponential} -body {
    set pulses [cases::undershoot_pulses]
    set first [expected $pulses 0]
    set second [expected $pulses 1]
    check [figures [run pulse.tcl {40000 4000} {pulse_undershoot.dat pulse.dat pulse_stop_25us.txt pulse_stop.txt}]] [list \
        undershoot_40k_pct [dict get $first residue] 1e-3 undershoot_4k_pct [dict get $second residue] 1e-3 \
        peak_40k_mv [expr {1e3 * [dict get $first amplitude]}] 3e-3]
} -result {ok ok ok}

test pulse-ngspice {the pulses of the ngspice record} -body {
    check [figures [run pulse.tcl {40000 4000} {ngspice_pulse.dat pulse.dat pulse_stop_25us.txt pulse_stop.txt}]] {
        peak_40k_mv 300 0.03 tpeak_40k_ns 500 0.5 undershoot_40k_pct 0 1e-3
        peak_4k_mv 30 3e-3 tpeak_4k_ns 500 0.5 undershoot_4k_pct 0 1e-3 gain_ratio 1 1e-4
    }
} -result {ok ok ok ok ok ok ok}

proc refused {result pattern} {
    list [dict get $result status] [dict get $result output] [string match $pattern [dict get $result message]]
}

test pulse-cut-row {an ngspice file cut inside a row fails} -body {
    refused [run pulse.tcl {40000 4000} {ngspice_cut_row.dat pulse.dat pulse_stop_25us.txt pulse_stop.txt}] {pulse: *pulse.dat ends inside a row}
} -result {1 {} 1}

test pulse-cut-window {an ngspice file cut on a row boundary before its planned stop fails} -body {
    refused [run pulse.tcl {40000 4000} {ngspice_cut_window.dat pulse.dat pulse_stop_25us.txt pulse_stop.txt}] {pulse: the record ends at 19.99* us, before its planned stop at 25 us}
} -result {1 {} 1}

test pulse-slow-window {a complete record too short for the second undershoot window leaves only that undershoot out} -body {
    set result [run pulse.tcl {40000 4000} {ngspice_cut_window.dat pulse.dat pulse_stop_cut.txt pulse_stop.txt}]
    list [dict get $result status] [dict keys [figures $result]] \
        [string match {pulse: the undershoot window of the 4k pulse closes at 24.5* us*not measured} [dict get $result message]]
} -result {0 {baseline_mv peak_40k_mv tpeak_40k_ns undershoot_40k_pct undershoot_signed_40k_pct peak_4k_mv tpeak_4k_ns gain_ratio} 1}

test pulse-missing-stop {a record without its planned stop fails} -body {
    refused [run pulse.tcl {40000 4000} {ngspice_pulse.dat pulse.dat}] {pulse: cannot read *pulse_stop.txt}
} -result {1 {} 1}

test pulse-missing {a missing pulse.dat fails} -body {
    refused [run pulse.tcl {40000 4000} {}] {pulse: cannot read *pulse.dat}
} -result {1 {} 1}

test pulse-no-column {a header without v(qstep) fails} -body {
    refused [run pulse.tcl {40000 4000} {pulse_no_column.dat pulse.dat}] {pulse: *has no column v(qstep)}
} -result {1 {} 1}

test pulse-nan {a nan in the record fails} -body {
    refused [run pulse.tcl {40000 4000} {pulse_nan.dat pulse.dat}] {pulse: *nan is not a finite number}
} -result {1 {} 1}

test pulse-one-edge {a record with one edge where two charges were named fails} -body {
    refused [run pulse.tcl {40000 4000} {enc_pulse.dat pulse.dat}] {pulse: pulse.dat holds 1 charge edges*}
} -result {1 {} 1}

test pulse-no-charges {the charges must be named} -body {
    refused [run pulse.tcl {} {pulse_crrc2.dat pulse.dat pulse_stop_25us.txt pulse_stop.txt}] {pulse: usage: *}
} -result {1 {} 1}

test pulse-bad-charge {a charge that is not a positive number fails} -body {
    refused [run pulse.tcl {40000 -4000} {pulse_crrc2.dat pulse.dat pulse_stop_25us.txt pulse_stop.txt}] {pulse: charge -4000 is not*}
} -result {1 {} 1}

test pulse-no-folder {without SIGNOFF_DIR nothing is read} -body {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    set failed [catch {exec [info nameofexecutable] [file join $root measure pulse.tcl] 40000 4000} message]
    array set env $saved
    list $failed $message
} -result {1 {pulse: SIGNOFF_DIR is not set}}

# startup

proc startup {record stop {charges 40000}} {
    run peak.tcl [list startup {*}$charges] [list $record startup.dat $stop startup_stop.txt]
}

test startup-names {the start-up figures and their order} -body {
    dict keys [figures [startup startup_crrc2.dat startup_stop_40us.txt]]
} -result {baseline_mv peak_40k_mv tpeak_40k_ns}

test startup-crrc2 {an analytic CR-RC2 pulse 5 ms into the run, 300 mV at 2 us} -body {
    check [figures [startup startup_crrc2.dat startup_stop_40us.txt]] {
        baseline_mv 950 1e-4 peak_40k_mv 300 3e-3 tpeak_40k_ns 2000 0.5
    }
} -result {ok ok ok}

test startup-label {the charge names the figures} -body {
    dict keys [figures [startup startup_crrc2.dat startup_stop_40us.txt 4000]]
} -result {baseline_mv peak_4k_mv tpeak_4k_ns}

test startup-two-edges {a record with two edges fails} -body {
    refused [startup pulse_crrc2.dat pulse_stop_25us.txt] {startup: startup.dat holds 2 charge edges where one was injected}
} -result {1 {} 1}

test startup-short-baseline {a record that starts less than 1 us before the edge fails} -body {
    refused [startup startup_short.dat startup_stop_40us.txt] {startup: the 1 us baseline before the edge at 5000.01 us is not in the record}
} -result {1 {} 1}

test startup-cut {a record that ends before its planned stop fails} -body {
    refused [startup startup_crrc2.dat startup_stop_late.txt] {startup: the record ends at 5040 us, before its planned stop at 5050 us}
} -result {1 {} 1}

test startup-missing-stop {a record without its planned stop fails} -body {
    refused [run peak.tcl {startup 40000} {startup_crrc2.dat startup.dat}] {startup: cannot read *startup_stop.txt}
} -result {1 {} 1}

test startup-missing {a missing startup.dat fails} -body {
    refused [run peak.tcl {startup 40000} {startup_stop_40us.txt startup_stop.txt}] {startup: cannot read *startup.dat}
} -result {1 {} 1}

test startup-two-charges {one charge must be named} -body {
    refused [startup startup_crrc2.dat startup_stop_40us.txt {40000 4000}] {startup: usage: *}
} -result {1 {} 1}

# peak

test peak-command-known {one analytic pulse of known baseline, peak and peaking time} -body {
    check [figures [run peak.tcl {peak 4000} {enc_pulse.dat peak.dat model_pulse_stop.txt peak_stop.txt}]] {
        baseline_mv 950 1e-4 peak_4k_mv 30 3e-4 tpeak_4k_ns 500 0.5
    }
} -result {ok ok ok}

test peak-command-falling {the same pulse behind a falling injection step} -body {
    check [figures [run peak.tcl {peak 4000} {enc_pulse_falling.dat peak.dat model_pulse_stop.txt peak_stop.txt}]] {
        baseline_mv 950 1e-4 peak_4k_mv 30 3e-4 tpeak_4k_ns 500 0.5
    }
} -result {ok ok ok}

test peak-command-two-edges {a record with two charge edges fails} -body {
    refused [run peak.tcl {peak 40000} {pulse_crrc2.dat peak.dat pulse_stop_25us.txt peak_stop.txt}] {peak: peak.dat holds 2 charge edges*}
} -result {1 {} 1}

test peak-command-cut {a record that ends before its planned stop fails} -body {
    refused [run peak.tcl {peak 4000} {enc_pulse.dat peak.dat pulse_stop_25us.txt peak_stop.txt}] {peak: the record ends at 5 us, before its planned stop at 25 us}
} -result {1 {} 1}

test peak-command-missing {a missing peak.dat fails} -body {
    refused [run peak.tcl {peak 40000} {}] {peak: cannot read *peak.dat}
} -result {1 {} 1}

# enc

test enc-known {gain from an analytic pulse, white plus 1/f noise of known integral} -body {
    set noise [expr {1e6 * sqrt(1e-14 * (1e8 - 1) + 4e-8 * log(1e8))}]
    check [figures [run enc.tcl 4000 {enc_pulse.dat enc_pulse.dat enc_noise.dat enc_noise.dat enc_parts.txt enc_parts.txt}]] [list \
        gain_uv_per_e 7.5 1e-4 noise_uv $noise [expr {1e-4 * $noise}] enc_e [expr {$noise / 7.5}] 0.02]
} -result {ok ok ok}

test enc-missing-noise {a missing noise file fails} -body {
    refused [run enc.tcl 4000 {enc_pulse.dat enc_pulse.dat}] {enc: cannot read *enc_noise.dat}
} -result {1 {} 1}

test enc-two-edges {a pulse record with two edges fails} -body {
    refused [run enc.tcl 4000 {pulse_crrc2.dat enc_pulse.dat enc_noise.dat enc_noise.dat enc_parts.txt enc_parts.txt}] {enc: enc_pulse.dat holds 2 *}
} -result {1 {} 1}

# linearity

test linearity-known {five pulses off a straight line by a known pattern} -body {
    check [figures [run linearity.tcl {4000 13000 22000 31000 40000} {linearity.dat linearity.dat}]] [list \
        peak_4k_mv 27.5 3e-4 peak_13k_mv 99.5 1e-3 peak_22k_mv 167 2e-3 peak_31k_mv 232.5 3e-3 \
        peak_40k_mv 298.5 3e-3 inl_pct [expr {250.0 / 300}] 1e-4]
} -result {ok ok ok ok ok ok}

test linearity-count {four charges named for five edges fails} -body {
    refused [run linearity.tcl {4000 13000 22000 31000} {linearity.dat linearity.dat}] {linearity: linearity.dat holds 5 *}
} -result {1 {} 1}

tcltest::cleanupTests

test enc-poly-shares {each poly resistor's share of the output noise power, body and head together} -body {
    set result [figures [run enc.tcl 4000 {enc_pulse.dat enc_pulse.dat enc_noise.dat enc_noise.dat enc_parts.txt enc_parts.txt}]]
    check $result {
        poly_share_xshaper_xresistor1_pct 9.16 1e-6
        poly_share_xbias_xfilter_va_pct 1.0 1e-6
        poly_share_pct 10.16 1e-6
    }
} -result {ok ok ok}

test enc-silent-poly {a poly resistor that makes no noise fails} -body {
    refused [run enc.tcl 4000 {enc_pulse.dat enc_pulse.dat enc_noise.dat enc_noise.dat enc_parts_silent.txt enc_parts.txt}] {enc: poly resistor xdut.xbias.xfilter_va makes no noise}
} -result {1 {} 1}

test enc-missing-parts {a missing noise summary fails} -body {
    refused [run enc.tcl 4000 {enc_pulse.dat enc_pulse.dat enc_noise.dat enc_noise.dat}] {enc: cannot read *enc_parts.txt}
} -result {1 {} 1}
