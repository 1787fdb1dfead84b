package require tcltest
namespace import tcltest::test
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc kick_peak {size tau} {
    lassign [extreme [list time "expr {$size * (exp(-\$time / $tau) - exp(-\$time / 0.2e-6))}"] 0 5e-6 [expr {$size > 0 ? 1 : -1}]] - peak
    expr {1e3 * $peak}
}

set range_files {range_change.dat range_change.dat range_change_stop.txt range_change_stop.txt}

test range-known {three known pulses and two decaying kicks around the toggles} -body {
    check [figures [run range_change.tcl 40000 $range_files]] [list \
        peak_first_mv 300 3e-3 tpeak_first_ns 2000 0.5 \
        peak_second_mv 300 3e-3 tpeak_second_ns 500 0.5 \
        peak_third_mv 300 3e-3 tpeak_third_ns 2000 0.5 \
        excursion_up_mv [kick_peak 0.03 5e-6] 0.05 settling_up_us [expr {5 * log(10)}] 2e-3 shift_up_mv 0 5e-3 \
        excursion_down_mv [kick_peak -0.05 4e-6] 0.05 settling_down_us [expr {4 * log(50 / 3.0)}] 2e-3 shift_down_mv 0 5e-3]
} -result {ok ok ok ok ok ok ok ok ok ok ok ok}

test range-unsettled {a kick still outside the band at the next charge fails} -body {
    set result [run range_change.tcl 40000 {range_change_unsettled.dat range_change.dat range_change_stop.txt range_change_stop.txt}]
    list [dict get $result status] [dict get $result output] \
        [string match {range_change: out is still -11.* mV from its baseline*band of 3 mV} [dict get $result message]]
} -result {1 {} 1}

test range-missing {a missing record fails} -body {
    set result [run range_change.tcl 40000 {range_change_stop.txt range_change_stop.txt}]
    list [dict get $result status] [string match {range_change: cannot read *range_change.dat} [dict get $result message]]
} -result {1 1}

test range-no-drive {a record without the range drive fails} -body {
    set result [run range_change.tcl 40000 {pulse_crrc2.dat range_change.dat range_change_stop.txt range_change_stop.txt}]
    list [dict get $result status] [string match {range_change: *has no column v(range_source)} [dict get $result message]]
} -result {1 1}

test range-cut {a record that ends before its planned stop fails} -body {
    set result [run range_change.tcl 40000 {range_change.dat range_change.dat range_change_stop_long.txt range_change_stop.txt}]
    list [dict get $result status] [string match {range_change: the record ends at 192 us, before its planned stop at 250 us} [dict get $result message]]
} -result {1 1}

test range-no-charge {the charge must be named} -body {
    set result [run range_change.tcl {} $range_files]
    list [dict get $result status] [string match {range_change: usage: *} [dict get $result message]]
} -result {1 1}

tcltest::cleanupTests
