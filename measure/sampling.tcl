source [file join [file dirname [info script]] hits.tcl]

namespace eval sampling {
    variable band_pct 1.0
    variable rail_pct 1.0
    variable quiet_window 1e-6

    # Out still falls on its tail five peaking times after the charge, so its kick is taken against the trend
    # of the 200 ns before the sample, over the 200 ns after the switch closes.
    variable kick_window 200e-9

    # The switch changes state inside its control's 10 ns edge, so held before a sample and the capacitor after
    # it are read 20 ns from the edge's midpoint.
    variable edge_allowance 20e-9
}

# Times where a column crosses a level upwards and downwards, interpolated between samples
proc sampling::crossings {times values level} {
    set rising {}
    set falling {}
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$v0 < $level && $v1 >= $level} {
            lappend rising [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        } elseif {$v0 >= $level && $v1 < $level} {
            lappend falling [expr {$t0 + ($t1 - $t0) * ($v0 - $level) / ($v0 - $v1)}]
        }
    }
    list $rising $falling
}

proc sampling::label {rail duration} {
    set nanoseconds [expr {round(1e9 * $duration)}]
    if {$nanoseconds % 1000 == 0} {
        return ${rail}_[expr {$nanoseconds / 1000}]us
    }
    return ${rail}_${nanoseconds}ns
}

# the rail that the ADC's capacitor was precharged to
proc sampling::rail {precharged supply time} {
    variable rail_pct
    set tolerance [expr {$rail_pct / 100.0 * $supply}]
    if {abs($precharged) <= $tolerance} {
        return vss
    }
    if {abs($precharged - $supply) <= $tolerance} {
        return vdd
    }
    error "the ADC's capacitor stands at [format %.4g $precharged] V before the sample at\
        [waveform::microseconds $time] us, at neither rail"
}

# held's return into the band around its level before the sample
proc sampling::settling {times held level band close end} {
    set outside {}
    set last {}
    set index [lsearch -sorted -real -bisect $times $close]
    set count [llength $times]
    for {incr index} {$index < $count && [lindex $times $index] <= $end} {incr index} {
        if {abs([lindex $held $index] - $level) > $band} {
            set outside $index
        }
        set last $index
    }
    if {$outside eq {}} {
        return $close
    }
    if {$outside == $last} {
        return $end
    }
    waveform::band_entry $times $held $level $band $outside
}

proc sampling::measure {record} {
    variable band_pct
    variable quiet_window
    variable edge_allowance
    variable kick_window
    set names {time v(held) v(adc) v(vdd) v(xdut.xpeak_hold.hold) v(sample) v(qstep) v(release) v(out)}
    lassign [waveform::columns [waveform::run_file $record.dat] $names] \
        times held adc supply hold control injection release output
    set stop [waveform::planned_stop [waveform::run_file ${record}_stop.txt]]
    waveform::complete $times $stop

    # samples, charges and releases
    lassign [crossings $times $control 0.5] closes opens
    if {[llength $closes] == 0} {
        error "the ADC's switch never closes"
    }
    if {[llength $opens] != [llength $closes]} {
        error "the ADC's switch closes [llength $closes] times and opens [llength $opens] times"
    }
    foreach close $closes open $opens next [concat [lrange $closes 1 end] Inf] {
        if {$open < $close || $open > $next} {
            error "the ADC's switch opens at [waveform::microseconds $open] us outside its sample"
        }
    }
    set charges [waveform::edges $times $injection]
    set rises [dict get [hits::count $times $release $supply [lindex $times 0] $stop] edges]

    set figures {}
    set previous [lindex $times 0]
    set labels {}
    foreach close $closes open $opens {
        set before_time [expr {$close - $edge_allowance}]
        set read [expr {$open + $edge_allowance}]
        set supply_level [waveform::at $times $supply $before_time]
        set name [label [rail [waveform::at $times $adc $before_time] $supply_level $close] [expr {$open - $close}]]
        if {$name in $labels} {
            error "the record holds two samples $name"
        }
        lappend labels $name

        # the read's own charge and held's released level before it
        set charge {}
        foreach edge $charges {
            if {$edge > $previous && $edge < $close} {
                set charge $edge
            }
        }
        if {$charge eq {}} {
            error "sample $name has no charge of its own"
        }
        set start [expr {$charge - $waveform::baseline_window}]
        if {$start < $previous} {
            error "the 1 us before the charge of sample $name is not clear of the sample before"
        }
        set base [waveform::mean $times $held $start $charge]
        set before [waveform::at $times $held $before_time]
        set full [expr {$before - $base}]
        if {$full < 1e-3} {
            error "held stands less than 1 mV above its released level before sample $name"
        }

        # the end of the read, where release rises next
        set end $stop
        foreach rise $rises {
            if {$rise > $open} {
                set end $rise
                break
            }
        }
        set quiet [expr {$end - $quiet_window}]
        if {$quiet <= $read} {
            error "sample $name leaves less than 1 us before release rises"
        }

        # what the ADC holds, and held's largest move and return into the band
        set stored [waveform::at $times $adc $read]
        set output_before [waveform::at $times $output $before_time]
        set trend [expr {($output_before - [waveform::at $times $output [expr {$before_time - $kick_window}]]) / $kick_window}]
        set dip 0.0
        set kick 0.0
        foreach time $times value $held level $output {
            if {$time >= $close && $time <= $end} {
                set dip [expr {max($dip, abs($value - $before))}]
            }
            if {$time >= $close && $time <= $close + $kick_window} {
                set kick [expr {max($kick, abs($level - $output_before - $trend * ($time - $before_time)))}]
            }
        }
        set band [expr {$band_pct / 100.0 * $full}]
        set settled [settling $times $held $before $band $close $end]
        set returned [expr {$settled < $quiet}]
        lappend figures held_peak_${name}_mv [expr {1e3 * $full}] \
            adc_error_${name}_pct [expr {100.0 * ($stored - $before) / $full}] \
            dip_${name}_pct [expr {100.0 * $dip / $full}] out_kick_${name}_pct [expr {100.0 * $kick / $full}] \
            returned_${name} $returned
        if {$returned} {
            lappend figures settling_${name}_ns [expr {1e9 * ($settled - $close)}]
        }

        # held and the hold node over the read's last microsecond against their levels before the sample
        set hold_before [waveform::at $times $hold $before_time]
        lappend figures \
            held_moved_${name}_pct [expr {100.0 * ([waveform::mean $times $held $quiet $end] - $before) / $full}] \
            hold_moved_${name}_pct [expr {100.0 * ([waveform::mean $times $hold $quiet $end] - $hold_before) / $full}]
        set previous $end
    }
    waveform::report $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh measure/sampling.tcl RECORD"
        exit 1
    }
    if {[catch {sampling::measure [lindex $argv 0]} message]} {
        puts stderr "sampling: $message"
        exit 1
    }
}
