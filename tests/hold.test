package require tcltest
namespace import tcltest::test
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc triangle {time start height} {
    set elapsed [expr {$time - $start}]
    if {$elapsed <= 0 || $elapsed >= 6e-6} {
        return 0.0
    }
    expr {$elapsed < 2e-6 ? $height * $elapsed / 2e-6 : $height * (6e-6 - $elapsed) / 4e-6}
}

# Out rests at 0.4 V with hits of 30 and 300 mV at 10 and 40 us and a 1 mV kick after release at 100 us.
# Held rests 2 mV lower, tops 1.5 mV high on the small hit and 3 mV low on the large one, droops 2 mV
# in 50 us, and falls to 0.39 V in 0.5 us once release rises.
proc output_level {time large} {
    expr {0.4 + [triangle $time 10e-6 0.03] + [triangle $time 40e-6 $large] + [triangle $time 100.2e-6 0.001]}
}

proc held_level {time small_error} {
    set rest 0.398
    if {$time < 10e-6 || $time >= 27e-6 && $time < 40e-6 || $time >= 102.2e-6} {
        return $rest
    }
    if {$time < 27e-6} {
        set top [expr {$rest + 0.03 + $small_error}]
        return [expr {$time < 12e-6 ? $rest + ($top - $rest) * ($time - 10e-6) / 2e-6 : ($time < 25e-6 ? $top : $rest - 0.002)}]
    }
    set top [expr {$rest + 0.297}]
    if {$time < 42e-6} {
        return [expr {$rest + 0.297 * ($time - 40e-6) / 2e-6}]
    }
    set drooped [expr {$top - 40.0 * (min($time, 100e-6) - 42e-6)}]
    if {$time < 100e-6} {
        return $drooped
    }
    expr {max(0.39, $drooped - ($drooped - 0.39) * ($time - 100e-6) / 0.5e-6)}
}

proc hold_texts {args} {
    set options [dict merge {small_error 0.0015 large 0.3 stop 110e-6 windows {small 10e-6 25e-6
large 40e-6 100e-6
release 100e-6 102e-6
quiet 100e-6 110e-6
}} $args]
    set times {}
    for {set step 0} {$step <= 11000} {incr step} {
        lappend times [expr {$step * 10e-9}]
    }
    set row [list time [format {list [output_level $time %s] [held_level $time %s]} \
        [dict get $options large] [dict get $options small_error]]]
    dict create hold.dat [record_text "time v(out) v(held)" $times $row] \
        hold_stop.txt "stop = [dict get $options stop]\n" hold_windows.txt [dict get $options windows]
}

test hold-known {errors, droop, release time and kick of a record with known answers} -body {
    check [figures [run_texts hold.tcl hold [hold_texts]]] {
        held_error_4k_pct 0.5 1e-3 held_error_40k_pct 1.0 1e-3 droop_pct 0.6667 1e-3
        release_ns 490 10 quiet_kick_pct 0.3333 1e-3 held_40k_mv 297 1e-3}
} -result {ok ok ok ok ok ok}

test hold-low {a held top below out's counts as much as one above it} -body {
    check [figures [run_texts hold.tcl hold [hold_texts small_error -0.0015]]] {held_error_4k_pct 0.5 1e-3}
} -result {ok}

test hold-falling {a large hit that does not rise fails} -body {
    set result [run_texts hold.tcl hold [hold_texts large -0.3]]
    list [dict get $result status] [dict get $result message]
} -result {1 {hold: the large hit lifts out by less than 1 mV}}

test hold-short {a hold window that ends before the droop time fails} -body {
    set result [run_texts hold.tcl hold [hold_texts windows "small 10e-6 25e-6\nlarge 40e-6 80e-6\nrelease 100e-6 102e-6\nquiet 100e-6 110e-6\n"]]
    list [dict get $result status] [dict get $result message]
} -result {1 {hold: the hold window ends before 50 us after the held top}}

test hold-no-window {a record without its release window fails} -body {
    set result [run_texts hold.tcl hold [hold_texts windows "small 10e-6 25e-6\nlarge 40e-6 100e-6\nquiet 100e-6 110e-6\n"]]
    list [dict get $result status] [dict get $result message]
} -result {1 {hold: the record gives no window release}}

test hold-cut {a record that ends before its planned stop fails} -body {
    set result [run_texts hold.tcl hold [hold_texts stop 120e-6]]
    list [dict get $result status] [dict get $result message]
} -result {1 {hold: the record ends at 110 us, before its planned stop at 120 us}}

tcltest::cleanupTests
