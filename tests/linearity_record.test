package require tcltest
namespace import tcltest::test
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set record_charges {40000 4000 13000 22000 31000 40000 50000 60000 70000 80000}
set record_files {linearity_record.dat linearity_record.dat linearity_record_stop.txt linearity_record_stop.txt}

test record-sweep {peaks, fit and departures of a sweep that falls below its line by known shares} -body {
    check [figures [run linearity_record.tcl $record_charges $record_files]] [list \
        gain_uv_per_e 7.5 1e-4 offset_mv 0 1e-3 inl_pct [expr {250.0 / 300}] 1e-4 \
        peak_4k_mv 27.5 3e-4 peak_40k_mv 298.5 3e-3 peak_80k_mv 552 6e-3 \
        deviation_31k_pct 0 1e-3 deviation_50k_pct -0.5 1e-3 deviation_60k_pct -2 1e-3 deviation_80k_pct -8 1e-3 \
        tpeak_40k_ns 500 0.5 \
        departure_1pct_e [expr {50000 + 10000 / 3.0}] 5 departure_5pct_e 72500 5]
} -result {ok ok ok ok ok ok ok ok ok ok ok ok ok}

test record-overload {recovery from the overload and the check pulse after it} -body {
    set pulses [cases::record_pulses]
    set check [expected $pulses 10]
    set overload [expected $pulses 9]
    set band [expr {0.01 * 0.2985}]
    check [figures [run linearity_record.tcl $record_charges $record_files]] [list \
        overload_excursion_mv [expr {1e3 * [dict get $overload amplitude]}] 0.05 \
        overload_recovery_us [expr {10 * log(0.03 / $band)}] 2e-3 \
        overload_shift_mv [expr {-300 * (exp(-3.9) - exp(-4.0))}] 5e-3 \
        peak_check_mv [expr {1e3 * [dict get $check amplitude]}] 3e-3 \
        tpeak_check_ns [expr {1e9 * [dict get $check peaking_time]}] 0.5 \
        check_change_pct [expr {100 * ([dict get $check amplitude] / 0.2985 - 1)}] 1e-3]
} -result {ok ok ok ok ok ok}

test record-count {a sweep named one charge short of the record fails} -body {
    set result [run linearity_record.tcl [lrange $record_charges 0 end-1] $record_files]
    list [dict get $result status] [string match {linearity_record: linearity_record.dat holds 11 charge edges where 10 were injected} [dict get $result message]]
} -result {1 1}

test record-reference {a reference charge outside the sweep fails} -body {
    set result [run linearity_record.tcl [lreplace $record_charges 0 0 45000] $record_files]
    list [dict get $result status] [string match {linearity_record: the reference charge 45000 is not in the sweep} [dict get $result message]]
} -result {1 1}

test record-falling {a sweep named out of order fails} -body {
    set result [run linearity_record.tcl {40000 13000 4000 22000 31000 40000 50000 60000 70000 80000} $record_files]
    list [dict get $result status] [string match {linearity_record: the sweep's charges must rise} [dict get $result message]]
} -result {1 1}

test record-cut {a record that ends before its planned stop fails} -body {
    set result [run linearity_record.tcl $record_charges {linearity_record.dat linearity_record.dat linearity_record_stop_long.txt linearity_record_stop.txt}]
    list [dict get $result status] [string match {linearity_record: the record ends at 110 us, before its planned stop at 150 us} [dict get $result message]]
} -result {1 1}

test record-missing {a missing record fails} -body {
    set result [run linearity_record.tcl $record_charges {linearity_record_stop.txt linearity_record_stop.txt}]
    list [dict get $result status] [string match {linearity_record: cannot read *linearity_record.dat} [dict get $result message]]
} -result {1 1}

test record-pulse-file {a pulse record has too few edges} -body {
    set result [run linearity_record.tcl $record_charges {pulse_crrc2.dat linearity_record.dat pulse_stop_25us.txt linearity_record_stop.txt}]
    list [dict get $result status] [dict get $result output] [string match {linearity_record: * 2 charge edges where 11 were injected} [dict get $result message]]
} -result {1 {} 1}

# departure from the line

proc departure_case {shares} {
    set charges {10000 20000 30000 40000 50000}
    set amplitudes [lmap charge $charges share $shares {expr {7.5e-6 * $charge * (1 + $share / 100.0)}}]
    format %.3f [waveform::departure $charges $amplitudes 7.5e-6 0 20000 1]
}

test departure-below {a peak falling below the line} -body {
    departure_case {0 0 -0.5 -1.5 -3}
} -result 35000.000

test departure-above {a peak rising above the line} -body {
    departure_case {0 0 0.5 1.5 3}
} -result 35000.000

test departure-first {the first crossing counts, not the larger one after it} -body {
    departure_case {0 0 0.25 -1.75 4}
} -result 36250.000

test departure-late {a crossing in the top span} -body {
    departure_case {0 0 0.5 0.5 2.5}
} -result 42500.000

test departure-below-start {charges below the start are passed over} -body {
    departure_case {5 0 0 -2 -3}
} -result 35000.000

test departure-none {a sweep inside the share fails} -body {
    departure_case {0 0 0.5 -0.5 0.9}
} -returnCodes error -result {the peak stays within 1 % of the line up to 50000 electrons}

test departure-at-start {a sweep already off the line at its start fails} -body {
    departure_case {0 1.2 0 0 0}
} -returnCodes error -result {the peak at 20000 electrons already lies 1.2 % off the line}

tcltest::cleanupTests
