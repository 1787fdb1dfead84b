package require tcltest
namespace import tcltest::test
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root measure model.tcl]

proc relative {value expected share} {
    near $value $expected [expr {abs($share * $expected)}]
}

proc stages_of {name {peaking 2e-6}} {
    fit::stages [case $name] $peaking 8
}

# Each case reads its records from a run folder, as the model bench does.
proc folder {files} {
    set directory [file join $::root build tests run]
    file delete -force $directory
    file mkdir $directory
    foreach {name target} $files {
        file copy [case $name] [file join $directory $target]
    }
    set ::env(SIGNOFF_DIR) $directory
}

# stage fit

test fit-stages {the stages of a known small-signal chain come back} -body {
    set fitted [stages_of model_response.dat]
    set known [cases::model_stages]
    list [relative [dict get $fitted cf] [dict get $known cf] 1e-3] \
        [relative [dict get $fitted conductance] [dict get $known conductance] 1e-3] \
        [relative [dict get $fitted rs] [dict get $known rs] 3e-3] \
        [relative [dict get $fitted cs] [dict get $known cs] 3e-3] \
        [relative [dict get $fitted gain1] [dict get $known gain1] 3e-3] \
        [relative [dict get $fitted tau1] [dict get $known tau1] 3e-3] \
        [relative [dict get $fitted gain2] [dict get $known gain2] 3e-3] \
        [relative [dict get $fitted tau2] [dict get $known tau2] 3e-3] \
        [relative [dict get $fitted follower] [dict get $known follower] 1e-3] \
        [relative [dict get $fitted restore_tau] [dict get $known restore_tau] 1e-2] \
        [near [dict get $fitted pole_zero_match] [dict get $known match] 2e-3]
} -result {ok ok ok ok ok ok ok ok ok ok ok}

test fit-delays {each stage's further pole comes back within a tenth} -body {
    set fitted [stages_of model_response.dat]
    set known [cases::model_stages]
    lmap name {delay_shaper delay1 delay2} {
        relative [dict get $fitted $name] [dict get $known $name] 0.1
    }
} -result {ok ok ok}

test fit-csa {the csa's open-loop gain and pole come back} -body {
    set fitted [stages_of model_response.dat]
    set known [cases::model_stages]
    list [relative [dict get $fitted csa_gain] [dict get $known csa_gain] 1e-6] \
        [relative [dict get $fitted csa_tau] [dict get $known csa_tau] 1e-6]
} -result {ok ok}

test fit-lag {an inverting amplifier of 700 with its pole at 1 us, read at 20 kHz and 160 kHz} -body {
    set points [lmap frequency {20e3 160e3} {
        set omega [expr {2 * acos(-1) * $frequency}]
        list [fit::divide {-700 0} [list 1 [expr {$omega * 1e-6}]]] $omega
    }]
    set amplifier [fit::lag {*}$points]
    list [relative [dict get $amplifier gain] -700 1e-9] [relative [dict get $amplifier tau] 1e-6 1e-9]
} -result {ok ok}

test fit-cut-row {a response cut inside a row fails} -body {
    list [catch {stages_of model_response_cut.dat} message] [string match {*ends inside a row} $message]
} -result {1 1}

test fit-short {a response that stops before 10 MHz fails} -body {
    list [catch {stages_of model_response_short.dat} message] [string match {*before its planned stop at 1e7 Hz} $message]
} -result {1 1}

test fit-feedback {the diode law of the feedback transistor comes back at 27 C} -body {
    set law [fit::feedback [case model_feedback.dat] 27]
    list [relative [dict get $law isat] 150e-12 1e-3] \
        [relative [dict get $law slope_voltage] [expr {1.3 * 0.025865}] 1e-3] \
        [relative [dict get $law offset_current] 3e-12 1e-2]
} -result {ok ok ok}

test fit-limit {a unit of 2 uS stopping at 0.9 uA limits at 0.45 V} -body {
    relative [fit::limit [case model_unit.dat]] 0.45 0.02
} -result ok

test fit-no-limit {a sweep that never compresses fails} -body {
    list [catch {fit::limit [case pulse_no_column.dat]} message] [string match {*has no column v-sweep} $message]
} -result {1 1}

# agreement

test error-model-high {a model 3 % above the transistors} -body {
    near [fit::error_pct 309 300] 3 1e-9
} -result ok

test error-model-low {a model 3 % below the transistors} -body {
    near [fit::error_pct 291 300] 3 1e-9
} -result ok

test error-orders {the error is judged against the transistors, whichever is higher} -body {
    list [near [fit::error_pct 300 250] 20 1e-9] [near [fit::error_pct 250 300] [expr {50.0 / 3}] 1e-9]
} -result {ok ok}

# pulse records

test peak-rising {one analytic pulse of 300 mV peaking 500 ns after its edge} -body {
    folder {model_pulse.dat pulse.dat model_pulse_stop.txt pulse_stop.txt}
    set pulse [waveform::single_pulse pulse]
    list [relative [dict get $pulse amplitude] 0.3 1e-4] [near [dict get $pulse peaking_time] 500e-9 0.5e-9]
} -result {ok ok}

test peak-falling {the same pulse behind a falling injection step} -body {
    folder {model_pulse_falling.dat pulse.dat model_pulse_stop.txt pulse_stop.txt}
    set pulse [waveform::single_pulse pulse]
    list [relative [dict get $pulse amplitude] 0.3 1e-4] [near [dict get $pulse peaking_time] 500e-9 0.5e-9]
} -result {ok ok}

test peak-cut {a pulse record cut inside a row fails} -body {
    folder {model_pulse_cut.dat pulse.dat model_pulse_stop.txt pulse_stop.txt}
    list [catch {waveform::single_pulse pulse} message] [string match {*ends inside a row} $message]
} -result {1 1}

test peak-two-edges {a record with two charges fails} -body {
    folder {pulse_crrc2.dat pulse.dat pulse_stop_25us.txt pulse_stop.txt}
    list [catch {waveform::single_pulse pulse} message] [string match {*holds 2 charge edges where one was injected} $message]
} -result {1 1}

# threshold and hit

proc threshold_log {unit zero codes} {
    set path [file join $::root build tests threshold.log]
    set channel [open $path w]
    puts $channel "Circuit: hunshape threshold_dc"
    foreach code $codes {
        puts $channel "threshold_${code}_mv = [format %.6g [expr {1e3 * ($zero + $unit * ($code + 1))}]]"
    }
    puts $channel "step_min_mv = 9"
    close $channel
    return $path
}

test fit-threshold {a line of 9 mV a code less 0.2 mV comes back in either order of the codes} -body {
    set forward [fit::threshold [threshold_log 9e-3 -0.2e-3 {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}]]
    set backward [fit::threshold [threshold_log 9e-3 -0.2e-3 {15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0}]]
    list [relative [dict get $forward threshold_unit] 9e-3 1e-6] [near [dict get $forward threshold_zero] -0.2e-3 1e-9] \
        [relative [dict get $backward threshold_unit] 9e-3 1e-6]
} -result {ok ok ok}

test fit-threshold-missing {a log without code 12 fails} -body {
    fit::threshold [threshold_log 9e-3 0 {0 1 2 3 4 5 6 7 8 9 10 11 13 14 15}]
} -returnCodes error -match glob -result {*gives no threshold for code 12}

test fit-threshold-falling {a threshold that falls with the code fails} -body {
    fit::threshold [threshold_log -9e-3 0.2 {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}]
} -returnCodes error -match glob -result {*falls with the code}

proc hit_record {rise} {
    set directory [file join $::root build tests run]
    file delete -force $directory
    file mkdir $directory
    set ::env(SIGNOFF_DIR) $directory
    set times {}
    for {set step 0} {$step <= 1000} {incr step} {
        lappend times [expr {$step * 10e-9}]
    }
    set row [list time [format {list [expr {$time < %s ? 0.0 : ($time < %s + 20e-9 ? 1.8 * ($time - %s) / 20e-9 : 1.8)}] \
        [expr {0.39 + ($time < 3e-6 ? 0.0 : 0.25)}] 1.8} $rise $rise $rise]]
    set channel [open [file join $directory hit.dat] w]
    puts -nonewline $channel [record_text "time v(hit) v(held) v(vdd)" $times $row]
    close $channel
}

test hit-and-held {hit crossing half the supply 1.055 us after the charge, held 250 mV over its rest} -body {
    hit_record 3.045e-6
    lassign [model::hit_and_held hit 2e-6] delay held
    list [near $delay 1.055e-6 1e-12] [near $held 0.25 1e-9]
} -result {ok ok}

test hit-never {a hit that rises only before the charge fails} -body {
    hit_record 1e-6
    model::hit_and_held hit 2e-6
} -returnCodes error -result {hit never rises after the charge in hit.dat}

# command

test model-no-corner {the bench fails when signoff gives it no corner} -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    set ::env(SIGNOFF_DIR) [file join $root build tests run]
    set failed [catch {exec [info nameofexecutable] [file join $root measure model.tcl]} message]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    array set env $saved
    list $failed $message
} -result {1 {model: SIGNOFF_TEMP is not set}}
