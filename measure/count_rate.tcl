source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] pileup.tcl]
source [file join [file dirname [info script]] hits.tcl]

namespace eval count_rate {
    variable electron 1.602176634e-19
    variable leakage 100e-12
    variable start 100e-6
    variable settle 8e-3
    variable stop 20e-3
    variable excerpt 200e-6

    # The rates of the record come first on each range. Past them the rate doubles until the chain
    # stops recovering, up to the last rung.
    variable record {0 {1e3 10e3 20e3 31e3} 1 {1e3 10e3 20e3 31e3 62e3 100e3}}
    variable ladder {0 {62e3 125e3 250e3 500e3 1e6 2e6} 1 {200e3 400e3 800e3 1.6e6 3.2e6}}
}

proc count_rate::label {rate} {
    format %gkhz [expr {$rate / 1e3}]
}

# one train through the model, read back and measured
proc count_rate::train {parameters range name hits stop} {
    variable electron
    set charge [lindex $::argv 0]
    set tpeak [dict get $model::peaking $range]
    set points [pileup::source $hits [expr {$charge * $electron}]]
    model::simulate [model::deck model/pileup $name $range 0 [list \
        \$PARAMETERS \n[fit::instance $parameters] \
        \$HITS [pileup::pwl $points] \
        \$STOP [format %.12g $stop] \
        \$STEP [format %.6g [expr {$tpeak / 25}]]]]
    set path [waveform::run_file $name.dat]
    lassign [waveform::columns $path {time v(out) v(ndut#feedback) v(hit) v(vdd)}] times output feedback hit supply
    waveform::complete $times [waveform::planned_stop [waveform::run_file ${name}_stop.txt]]
    file delete $path
    list $times $output $feedback $hit $supply
}

# Area of a pulse above its baseline over 4.5 peaking times from its edge, which the chain's pulse record
# holds and which leaves out 0.6 % of a CR-RC2 pulse's area. The restorer holds the mean of out, so a train
# of rate r moves the baseline by r times this area.
proc count_rate::area {times output pulse edge tpeak} {
    set span [expr {4.5 * $tpeak}]
    expr {([waveform::mean $times $output $edge [expr {$edge + $span}]] - [dict get $pulse baseline]) * $span}
}

proc count_rate::run {} {
    variable electron
    variable leakage
    variable start
    variable settle
    variable stop
    variable excerpt
    variable record
    variable ladder
    if {[llength $::argv] != 2} {
        error "usage: count_rate.tcl ELECTRONS SEED"
    }
    lassign [waveform::charges [lindex $::argv 0]] charge
    set seed [lindex $::argv 1]
    if {![string is integer -strict $seed] || $seed <= 0} {
        error "seed $seed is not a positive integer"
    }
    if {![file exists $model::osdi]} {
        error "$model::osdi is not built"
    }
    set parameters [model::fit]

    # the plan's limit, Isat less the leakage
    set hit_charge [expr {$charge * $electron}]
    set figures [list plan_limit_khz [expr {([dict get $parameters isat] - $leakage) / $hit_charge / 1e3}]]

    set table [open [waveform::run_file count_rate.txt] w]
    puts $table "range rate_khz hits chain_shift_mv baseline_mv shift_mv wander_mv piled_pct spread_pct isolated_change_pct isolated_spread_pct feedback_peak_mv recovers counted_pct"
    foreach range {0 1} {
        set label [dict get $model::labels $range]
        set tpeak [dict get $model::peaking $range]

        # one pulse alone
        set hit [expr {$start + 10 * $tpeak}]
        lassign [train $parameters $range single_$label [list $hit] [expr {$hit + 30 * $tpeak}]] times output
        set pulse [waveform::pulse $times $output $start [expr {$hit + 10e-9}] [lindex $times end]]
        set single [dict get $pulse amplitude]
        set model_area [area $times $output $pulse [expr {$hit + 10e-9}] $tpeak]

        # the transistor chain's pulse, for the shift that its area sets
        model::simulate [model::deck model/chain_pulse chain_$label $range]
        lassign [waveform::record chain_$label] times output edge
        set chain_pulse [waveform::pulse $times $output [lindex $times 0] $edge [lindex $times end]]
        set chain_area [area $times $output $chain_pulse $edge $tpeak]
        lappend figures single_${label}_mv [expr {1e3 * $single}] area_ratio_${label} [expr {$model_area / $chain_area}]

        # trains up the ladder
        set recovered {}
        set failed {}
        set rung 0
        foreach rate [concat [dict get $record $range] [dict get $ladder $range]] {
            incr rung
            set name train_${label}_[label $rate]
            set hits [pileup::hits $rate $start $stop [expr {$seed + 100 * $range + $rung}]]
            lassign [train $parameters $range $name $hits $stop] times output feedback hit supply
            set rest [waveform::mean $times $output [expr {0.5 * $start}] $start]
            set result [pileup::train $times $output $hits $tpeak $settle $rest $single]
            set feedback_peak [expr {1e3 * [tcl::mathfunc::max {*}$feedback]}]

            # a short stretch of the settled train for the plot
            set channel [open [waveform::run_file $name.excerpt] w]
            set first [lsearch -sorted -real -bisect $times $settle]
            set last [lsearch -sorted -real -bisect $times [expr {$settle + $excerpt}]]
            foreach time [lrange $times $first $last] value [lrange $output $first $last] {
                puts $channel "[format %.9g [expr {$time - $settle}]] [format %.6g $value]"
            }
            close $channel

            set recovers [dict get $result recovers]
            set tag ${label}_[label $rate]
            set chain_shift [expr {-1e3 * $rate * $chain_area}]

            # edges on hit against the hits injected after the train has settled
            set injected [llength [lmap time $hits {expr {$time >= $settle ? $time : [continue]}}]]
            set edges [llength [dict get [hits::count $times $hit $supply $settle $stop] edges]]
            set counted [expr {100.0 * $edges / $injected}]
            lappend figures recovers_$tag $recovers feedback_peak_${tag}_mv $feedback_peak \
                chain_shift_${tag}_mv $chain_shift counted_${tag}_pct $counted
            set row [list $label [format %g [expr {$rate / 1e3}]] [dict get $result hits] [format %.4g $chain_shift]]
            if {[dict exists $result baseline]} {
                lappend figures shift_${tag}_mv [expr {1e3 * [dict get $result shift]}] \
                    wander_${tag}_mv [expr {1e3 * [dict get $result wander]}] \
                    piled_${tag}_pct [dict get $result piled_pct] \
                    spread_${tag}_pct [dict get $result spread_pct]
                foreach key {baseline shift wander} {
                    lappend row [format %.4g [expr {1e3 * [dict get $result $key]}]]
                }
                foreach key {piled_pct spread_pct} {
                    lappend row [format %.4g [dict get $result $key]]
                }

                # A train so dense that no hit stands alone has baseline samples but no isolated peak.
                if {[dict exists $result isolated_change_pct]} {
                    set isolated [expr {$single * (1 + 0.01 * [dict get $result isolated_change_pct])}]
                    lappend figures isolated_peak_${tag}_mv [expr {1e3 * $isolated}] \
                        isolated_spread_${tag}_pct [dict get $result isolated_spread_pct]
                    foreach key {isolated_change_pct isolated_spread_pct} {
                        lappend row [format %.4g [dict get $result $key]]
                    }
                } else {
                    lappend row - -
                }
            } else {
                lappend row - - - - - - -
            }
            lappend row [format %.4g $feedback_peak] $recovers [format %.4g $counted]
            puts $table [join $row " "]
            flush $table

            if {$failed eq {}} {
                if {$recovers} {
                    set recovered $rate
                } else {
                    set failed $rate
                }
            }
            if {$failed ne {} && $rung >= [llength [dict get $record $range]]} {
                break
            }
        }
        if {$recovered ne {}} {
            lappend figures recovers_to_${label}_khz [expr {$recovered / 1e3}]
        }
        if {$failed eq {}} {
            error "the chain recovers at every rate up to [label $rate] on the $label range, so its limit is not found"
        }
        lappend figures stops_at_${label}_khz [expr {$failed / 1e3}]
    }
    close $table
    waveform::report $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {count_rate::run} message]} {
        puts stderr "count_rate: $message"
        exit 1
    }
}
