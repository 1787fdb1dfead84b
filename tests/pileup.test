package require tcltest
namespace import tcltest::test
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root measure model.tcl]
source [file join $root measure pileup.tcl]

proc relative {value expected share} {
    near $value $expected [expr {abs($share * $expected)}]
}

# A train record is sampled every 20 ns, with the samples at each hit's edge, on a baseline of 0.35 V.
proc train_record {hits tau {size 0.3}} {
    set pulses [lmap hit $hits {dict create edge $hit peak $size tau $tau}]
    set stop [expr {[lindex $hits end] + 20 * $tau}]
    set times {}
    for {set time 0.0} {$time <= $stop} {set time [expr {$time + 20e-9}]} {
        lappend times $time
    }
    set times [lsort -real -unique [concat $times $hits]]
    set output [lmap time $times {expr {[cases::output $pulses $time] - $cases::baseline + 0.35}}]
    list $times $output
}

# hits 20 peaking times apart, and a pair half a peaking time apart in the middle
proc spaced_hits {tau} {
    set tpeak [expr {2 * $tau}]
    set hits {}
    for {set index 0} {$index < 12} {incr index} {
        lappend hits [expr {10e-6 + 20 * $tpeak * $index}]
    }
    set middle [lindex $hits 6]
    lsort -real [concat $hits [expr {$middle + 0.5 * $tpeak}]]
}

# train generator

test hits-seeded {the same seed gives the same train and another seed another} -body {
    set first [pileup::hits 10e3 0 0.1 1]
    set again [pileup::hits 10e3 0 0.1 1]
    set other [pileup::hits 10e3 0 0.1 2]
    list [expr {$first eq $again}] [expr {$first ne $other}]
} -result {1 1}

test hits-poisson {the train holds its rate and exponential gaps} -body {
    set hits [pileup::hits 100e3 0 0.2 7]
    set rate [expr {[llength $hits] / 0.2}]
    set long 0
    set previous 0.0
    foreach hit $hits {
        if {$hit - $previous > 1e-5} {
            incr long
        }
        set previous $hit
    }
    list [relative $rate 100e3 0.02] [near [expr {double($long) / [llength $hits]}] [expr {exp(-1)}] 0.01] \
        [expr {[lsort -real $hits] eq $hits}] [expr {[lindex $hits 0] > 0 && [lindex $hits end] < 0.2}]
} -result {ok ok 1 1}

test hits-rate {a rate that is not positive fails} -body {
    list [catch {pileup::hits 0 0 1e-3 1} message] [string match {*cannot make a train} $message]
} -result {1 1}

# current source

proc charge_of {points} {
    set charge 0.0
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        set charge [expr {$charge + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return $charge
}

test source-charge {every hit carries its charge, overlapping ones too} -body {
    set charge 6.4e-15
    set points [pileup::source {1e-6 1.005e-6 3e-6} $charge]
    set times [lmap {time value} $points {set time}]
    set values [lmap {time value} $points {set value}]
    list [relative [charge_of $points] [expr {3 * $charge}] 1e-9] \
        [expr {[lsort -real -unique $times] eq $times}] \
        [relative [waveform::at $times $values 1.01e-6] [expr {2 * 2 * $charge / 20e-9 * 0.5 + 2 * $charge / 20e-9 * 0.5}] 1e-9] \
        [near [waveform::at $times $values 2e-6] 0 1e-15]
} -result {ok 1 ok ok}

# train measurement

test train-spaced {a spaced train with one pair gives its baseline, its two piled hits and no change} -body {
    set tau 1e-6
    set hits [spaced_hits $tau]
    lassign [train_record $hits $tau] times output
    set figures [pileup::train $times $output $hits [expr {2 * $tau}] 5e-6 0.34 0.3]
    list [near [dict get $figures baseline] 0.35 1e-5] [near [dict get $figures shift] 0.01 1e-5] \
        [dict get $figures hits] [near [dict get $figures piled_pct] [expr {100.0 * 2 / 13}] 1e-9] \
        [dict get $figures isolated] [near [dict get $figures isolated_change_pct] 0 0.05] \
        [near [dict get $figures wander] 0 1e-5] [dict get $figures recovers]
} -result {ok ok 13 ok 11 ok ok 1}

test train-double {pulses of twice the single pulse neither recover nor pass as the single} -body {
    set tau 1e-6
    set hits [spaced_hits $tau]
    lassign [train_record $hits $tau 0.6] times output
    set figures [pileup::train $times $output $hits [expr {2 * $tau}] 5e-6 0.35 0.3]
    list [near [dict get $figures isolated_change_pct] 100 0.1] [near [dict get $figures piled_pct] 100 1e-9] \
        [dict get $figures recovers]
} -result {ok ok 0}

test train-crowded {a train with no quiet gap gives no baseline and does not recover} -body {
    set tau 1e-6
    set hits {}
    for {set index 0} {$index < 40} {incr index} {
        lappend hits [expr {10e-6 + 3e-6 * $index}]
    }
    lassign [train_record $hits $tau] times output
    set figures [pileup::train $times $output $hits [expr {2 * $tau}] 20e-6 0.35 0.3]
    list [dict get $figures baseline_samples] [dict exists $figures baseline] [dict get $figures recovers]
} -result {0 0 0}

test train-window {a window that starts after the record fails} -body {
    set tau 1e-6
    set hits [spaced_hits $tau]
    lassign [train_record $hits $tau] times output
    list [catch {pileup::train $times $output $hits [expr {2 * $tau}] 1 0.35 0.3} message] \
        [string match {*before the measured window} $message]
} -result {1 1}

test train-single {a single pulse that is not positive fails} -body {
    lassign [train_record {1e-5 5e-5} 1e-6] times output
    list [catch {pileup::train $times $output {1e-5 5e-5} 2e-6 0 0.35 -0.3} message] \
        [string match {*cannot scale a train} $message]
} -result {1 1}

test train-maximum {the largest sample is found wherever it lies in the window} -body {
    set times {0 1 2 3 4}
    list [pileup::maximum $times {0 5 1 2 0} 0.5 4] [pileup::maximum $times {0 1 2 5 0} 0.5 4] \
        [pileup::maximum $times {0 1 2 3 9} 0.5 3.5]
} -result {5 5 3}

# follower floor

test floor-width {the follower's floor width comes back} -body {
    relative [fit::floor [case model_follower.dat] 0.976] 0.058 0.03
} -result ok

test floor-foot {a sweep that does not reach the line's foot fails} -body {
    list [catch {fit::floor [case model_follower_high.dat] 0.976} message] [string match {*does not reach the foot*} $message]
} -result {1 1}

test floor-level {a rest level outside the sweep fails} -body {
    list [catch {fit::floor [case model_follower.dat] 1.7} message] [string match {*does not sweep through the rest level*} $message]
} -result {1 1}

tcltest::cleanupTests
