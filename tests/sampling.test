package require tcltest
namespace import tcltest::test
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc pwl {points time} {
    if {$time <= [lindex $points 0]} {
        return [lindex $points 1]
    }
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$time <= $t1} {
            return [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    lindex $points end
}

# Two reads of a 300 mV peak above a released level of 0.4 V on a 1.8 V supply. In the first, the charge comes
# at 5 us, held rises from 5.1 us, and a 1 us sample from 10 us finds the capacitor at the given precharge.
# Held falls to 0.1 V and climbs to 0.7 V plus moved by 10.5 us, the capacitor keeps 0.6985 V, the hold node
# rises 3 mV and out, falling 1 mV per us, kicks 1.5 mV down. Release rises at 20 us. In the second read the
# charge comes at 25 us and a 250 ns sample from 30 us starts from vdd, after which held falls from 1.5 V
# back to 0.7 V by 30.4 us and the capacitor keeps 0.75 V.
proc sampling_texts {args} {
    set options [dict merge {moved 0.002 precharge 0.0 stop 40e-6 second 0.004 opened 0} $args]
    set moved [dict get $options moved]
    set close 10e-6
    set held [list 0 0.4 5.1e-6 0.4 7e-6 0.7 $close 0.7 [expr {$close + 10e-9}] 0.1 10.5e-6 [expr {0.7 + $moved}] \
        20.01e-6 [expr {0.7 + $moved}] 20.5e-6 0.4 25.1e-6 0.4 27e-6 0.7 30e-6 0.7 30.01e-6 1.5 30.4e-6 0.7]
    set adc [list 0 0.5 9.85e-6 0.5 9.86e-6 [dict get $options precharge] [expr {$close + 5e-9}] [dict get $options precharge] \
        [expr {$close + 10e-9}] 0.1 10.6e-6 0.6985 29.85e-6 0.6985 29.86e-6 1.8 30.005e-6 1.8 30.01e-6 1.5 30.25e-6 0.75]
    set hold {0 0.402 5e-6 0.402 7e-6 0.702 10.01e-6 0.702 10.1e-6 0.705 20.01e-6 0.705 20.5e-6 0.402
        25e-6 0.402 27e-6 0.702}
    set sample [list 0 0 $close 0 [expr {$close + 10e-9}] 1 11e-6 1 11.01e-6 0 30e-6 0 30.01e-6 1 30.25e-6 1 30.26e-6 [dict get $options opened]]
    set charge [list 0 0 5e-6 0 5.02e-6 0.002 25e-6 0.002 25.02e-6 [dict get $options second]]
    set release {0 1.8 2e-6 1.8 2.01e-6 0 20e-6 0 20.01e-6 1.8 22e-6 1.8 22.01e-6 0}
    set kick {0 0 10.005e-6 0 10.02e-6 -0.0015 10.05e-6 0}
    set times {}
    for {set step 0} {$step <= 4000} {incr step} {
        lappend times [expr {$step * 10e-9}]
    }
    set row [list time [format {list [pwl {%s} $time] [pwl {%s} $time] 1.8 [pwl {%s} $time] [pwl {%s} $time]\
        [pwl {%s} $time] [pwl {%s} $time] [expr {0.39 - 1e3 * ($time - 8e-6) + [pwl {%s} $time]}]} \
        $held $adc $hold $sample $charge $release $kick]]
    set header "time v(held) v(adc) v(vdd) v(xdut.xpeak_hold.hold) v(sample) v(qstep) v(release) v(out)"
    dict create sampling.dat [record_text $header $times $row] sampling_stop.txt "stop = [dict get $options stop]\n"
}

test sampling-known {the ADC's error, held's dip, return and move, the hold node's move and out's kick of a record with known answers} -body {
    check [figures [run_texts sampling.tcl sampling [sampling_texts]]] {
        held_peak_vss_1us_mv 300 1e-6 adc_error_vss_1us_pct -0.5 1e-6 dip_vss_1us_pct 200 1e-6
        out_kick_vss_1us_pct 0.5 1e-6 returned_vss_1us 1 0 settling_vss_1us_ns 490.930 1e-3
        held_moved_vss_1us_pct 0.666667 1e-6 hold_moved_vss_1us_pct 1 1e-6
        held_peak_vdd_250ns_mv 300 1e-6 adc_error_vdd_250ns_pct 16.6667 1e-4 dip_vdd_250ns_pct 266.667 1e-3
        out_kick_vdd_250ns_pct 0 1e-6 returned_vdd_250ns 1 0 settling_vdd_250ns_ns 393.537 1e-3
        held_moved_vdd_250ns_pct 0 1e-6 hold_moved_vdd_250ns_pct 0 1e-6}
} -result {ok ok ok ok ok ok ok ok ok ok ok ok ok ok ok ok}

test sampling-moved {a held that stays 2 % off after the sample prints no settling time} -body {
    set values [figures [run_texts sampling.tcl sampling [sampling_texts moved 0.006]]]
    concat [check $values {returned_vss_1us 0 0 held_moved_vss_1us_pct 2 1e-6}] [dict exists $values settling_vss_1us_ns]
} -result {ok ok 0}

test sampling-rail {a capacitor at neither rail as the switch closes fails} -body {
    set result [run_texts sampling.tcl sampling [sampling_texts precharge 0.5]]
    list [dict get $result status] [dict get $result message]
} -result {1 {sampling: the ADC's capacitor stands at 0.5 V before the sample at 10.005 us, at neither rail}}

test sampling-no-charge {a read without a charge of its own fails} -body {
    set result [run_texts sampling.tcl sampling [sampling_texts second 0.002]]
    list [dict get $result status] [dict get $result message]
} -result {1 {sampling: sample vdd_250ns has no charge of its own}}

test sampling-open {a switch that stays closed to the end of the record fails} -body {
    set result [run_texts sampling.tcl sampling [sampling_texts opened 1]]
    list [dict get $result status] [dict get $result message]
} -result {1 {sampling: the ADC's switch closes 2 times and opens 1 times}}

test sampling-cut {a record that ends before its planned stop fails} -body {
    set result [run_texts sampling.tcl sampling [sampling_texts stop 50e-6]]
    list [dict get $result status] [dict get $result message]
} -result {1 {sampling: the record ends at 40 us, before its planned stop at 50 us}}

tcltest::cleanupTests
