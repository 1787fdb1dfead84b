source [file join [file dirname [info script]] fit.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable osdi [file join $root build model hunshape.osdi]
    variable pole_zero_ratio 8
    variable peaking {0 2e-6 1 0.5e-6}
    variable labels {0 2us 1 0p5us}
}

proc model::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        error "$name is not set"
    }
    return $::env($name)
}

# A deck is a bench under bench/, named without its extension, with the corner's header, and the cells where
# it simulates them, after its title line.
proc model::deck {template run range {cells 1} {replacements {}}} {
    variable root
    set text [waveform::text [file join $root bench $template.spice]]
    set lines [split $text \n]
    set body [join [lrange $lines 1 end] \n]
    if {![regsub -line {^\.param rng=0$} $body ".param rng=$range" body]} {
        error "bench/$template.spice sets no range"
    }
    set body [string map [list \$ROOT $root \$RUN $run {*}$replacements] $body]
    set includes [list ".include \"[setting SIGNOFF_HEADER]\""]
    if {$cells} {
        lappend includes ".include \"[setting SIGNOFF_NETLIST]\""
    }
    set path [waveform::run_file $run.spice]
    set channel [open $path w]
    puts $channel [lindex $lines 0]
    puts $channel [join $includes \n]
    puts -nonewline $channel $body
    close $channel
    return $path
}

# ngspice can end with status 0 after an error, so its log is read too.
proc model::simulate {path} {
    set log [file rootname $path].log
    set here [pwd]
    cd [setting SIGNOFF_DIR]
    set failed [catch {exec ngspice -b [file tail $path] > $log 2>@1}]
    cd $here
    set text [waveform::text $log]
    if {$failed} {
        error "ngspice failed on [file tail $path], see [file tail $log]"
    }
    foreach line [split $text \n] {
        if {[regexp {^\s*Error} $line]} {
            error "ngspice reported on [file tail $path]: [string trim $line]"
        }
    }
}

# Parameters of the model at the corner from block runs on the transistors, also kept in parameters.txt
proc model::fit {} {
    variable pole_zero_ratio
    variable peaking
    set celsius [waveform::number [setting SIGNOFF_TEMP]]

    simulate [deck model/feedback_dc feedback 0]
    set feedback [fit::feedback [waveform::run_file feedback.dat] $celsius]
    simulate [deck model/unit_dc unit 0]
    set limits [dict create wide [fit::limit [waveform::run_file unit_wide.dat]] \
        narrow [fit::limit [waveform::run_file unit_narrow.dat]]]
    set ranges {}
    foreach range {0 1} {
        simulate [deck model/chain_ac response_rng$range $range]
        lappend ranges [fit::stages [waveform::run_file response_rng$range.dat] [dict get $peaking $range] $pole_zero_ratio]
    }
    set levels [fit::levels [waveform::run_file response_rng0_levels.txt]]
    simulate [deck model/follower_dc follower 0]
    set floor [fit::floor [waveform::run_file follower.dat] [dict get $levels s2]]
    set parameters [fit::parameters $feedback $limits $levels $ranges $floor]
    simulate [deck threshold_dc threshold 0]
    set parameters [dict merge $parameters [fit::threshold [waveform::run_file threshold.log]]]
    set channel [open [waveform::run_file parameters.txt] w]
    dict for {name value} $parameters {
        puts $channel "$name = [format %.8g $value]"
    }
    close $channel
    return $parameters
}

proc model::charge_edge {pulse} {
    expr {[dict get $pulse peak_time] - [dict get $pulse peaking_time]}
}

# time of hit's first rise through half the supply after the charge, and held's top above its level before it
proc model::hit_and_held {run edge} {
    lassign [waveform::columns [waveform::run_file $run.dat] {time v(hit) v(held) v(vdd)}] times hit held supply
    set rise {}
    set previous {}
    foreach time $times level $hit full $supply {
        set above [expr {$level - 0.5 * $full}]
        if {$time > $edge && $previous ne {} && [lindex $previous 1] < 0 && $above >= 0} {
            lassign $previous before below
            set rise [expr {$before + ($time - $before) * $below / ($below - $above)}]
            break
        }
        set previous [list $time $above]
    }
    if {$rise eq {}} {
        error "hit never rises after the charge in $run.dat"
    }
    set rest [waveform::mean $times $held [expr {$edge - $waveform::baseline_window}] $edge]
    set top [tcl::mathfunc::max {*}$held]
    list [expr {$rise - $edge}] [expr {$top - $rest}]
}

proc model::run {} {
    variable osdi
    variable labels
    if {![file exists $osdi]} {
        error "$osdi is not built"
    }
    set parameters [fit]

    # model and transistor chain on both ranges
    set figures {}
    set errors {}
    foreach range {0 1} {
        set label [dict get $labels $range]
        simulate [deck model/model_pulse model_rng$range $range 0 \
            [list \$PARAMETERS \n[fit::instance $parameters]]]
        simulate [deck model/chain_pulse chain_rng$range $range]
        set model [waveform::single_pulse model_rng$range]
        set chain [waveform::single_pulse chain_rng$range]
        set model_mv [expr {1e3 * [dict get $model amplitude]}]
        set chain_mv [expr {1e3 * [dict get $chain amplitude]}]
        lappend errors error_${label}_pct [fit::error_pct $model_mv $chain_mv]
        lassign [hit_and_held model_rng$range [charge_edge $model]] model_delay model_held
        lassign [hit_and_held chain_rng$range [charge_edge $chain]] chain_delay chain_held
        lappend errors held_error_${label}_pct [fit::error_pct $model_held $chain_held] \
            hit_shift_${label}_ns [expr {1e9 * abs($model_delay - $chain_delay)}]
        lappend figures held_${label}_mv [expr {1e3 * $model_held}] chain_held_${label}_mv [expr {1e3 * $chain_held}] \
            hit_${label}_ns [expr {1e9 * $model_delay}] chain_hit_${label}_ns [expr {1e9 * $chain_delay}]
        lappend figures peak_${label}_mv $model_mv chain_peak_${label}_mv $chain_mv \
            tpeak_${label}_ns [expr {1e9 * [dict get $model peaking_time]}] \
            chain_tpeak_${label}_ns [expr {1e9 * [dict get $chain peaking_time]}]
    }
    waveform::report [concat $errors $figures]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::run} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
