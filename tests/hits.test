package require tcltest
namespace import tcltest::test
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# hit high from 2 to 3 us and from 5 to 6 us, and again from 12 to 14 us, on a 1.8 V supply
proc hit_level {time} {
    foreach {rise fall} {2e-6 3e-6 5e-6 6e-6 12e-6 14e-6} {
        if {$time >= $rise && $time < $fall} {
            return 1.8
        }
    }
    return 0.0
}

proc hit_texts {windows {stop 20e-6}} {
    set times {}
    for {set step 0} {$step <= 400} {incr step} {
        lappend times [expr {$step * 50e-9}]
    }
    dict create train.dat [record_text "time v(hit) v(vdd)" $times {time {list [hit_level $time] 1.8}}] \
        train_stop.txt "stop = $stop\n" train_windows.txt $windows
}

test hits-known {two edges in the first window, one in the second, each delay from its window's start} -body {
    check [figures [run_texts hits.tcl train [hit_texts "first 1e-6 10e-6\nsecond 10e-6 20e-6\n"]]] {
        first_high 0 0 first_hits 2 0 first_delay_ns 1000 0.1
        second_high 0 0 second_hits 1 0 second_delay_ns 2000 0.1
        fewest_hits 1 0 most_hits 2 0}
} -result {ok ok ok ok ok ok ok ok}

test hits-swapped {a window opening while hit is high counts no falling edge and reads high} -body {
    check [figures [run_texts hits.tcl train [hit_texts "late 2.5e-6 4.5e-6\nafter 13e-6 20e-6\n"]]] {
        late_high 1 0 late_hits 0 0 after_high 1 0 after_hits 0 0 fewest_hits 0 0 most_hits 0 0}
} -result {ok ok ok ok ok ok}

test hits-order {the fewest and most come out the same with the windows in either order} -body {
    set one [figures [run_texts hits.tcl train [hit_texts "first 1e-6 10e-6\nsecond 10e-6 20e-6\n"]]]
    set other [figures [run_texts hits.tcl train [hit_texts "second 10e-6 20e-6\nfirst 1e-6 10e-6\n"]]]
    list [dict get $one fewest_hits] [dict get $other fewest_hits] [dict get $one most_hits] [dict get $other most_hits]
} -result {1 1 2 2}

test hits-outside {a window beyond the record fails} -body {
    set result [run_texts hits.tcl train [hit_texts "first 1e-6 30e-6\n"]]
    list [dict get $result status] [dict get $result message]
} -result {1 {hits: window first lies outside the record}}

test hits-garbled {a window line that does not read fails} -body {
    set result [run_texts hits.tcl train [hit_texts "first 1e-6\n"]]
    list [dict get $result status] [string match {hits: *has a line that is not a window: first 1e-6} [dict get $result message]]
} -result {1 1}

test hits-backwards {a window that ends before it starts fails} -body {
    set result [run_texts hits.tcl train [hit_texts "first 10e-6 1e-6\n"]]
    list [dict get $result status] [string match {hits: window first in * ends before it starts} [dict get $result message]]
} -result {1 1}

test hits-cut {a record that ends before its planned stop fails} -body {
    set result [run_texts hits.tcl train [hit_texts "first 1e-6 10e-6\n" 25e-6]]
    list [dict get $result status] [dict get $result message]
} -result {1 {hits: the record ends at 20 us, before its planned stop at 25 us}}

test hits-missing {a record without its windows fails} -body {
    set texts [dict remove [hit_texts "first 1e-6 10e-6\n"] train_windows.txt]
    set result [run_texts hits.tcl train $texts]
    list [dict get $result status] [string match {hits: cannot read *train_windows.txt} [dict get $result message]]
} -result {1 1}

tcltest::cleanupTests
