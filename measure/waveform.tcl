namespace eval waveform {
    variable decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable baseline_window 1e-6
    variable undershoot_window 20

    # A level of the injection column stays within 0.1 % of the column's span for at least 100 ns,
    # five times the 20 ns charge edge, so that samples inside an edge never make a level.
    variable level_tolerance 1e-3
    variable level_duration 100e-9
}

proc waveform::number {text} {
    variable decimal
    if {![regexp $decimal $text] || [scan $text %g value] != 1 || abs($value) == Inf} {
        error "$text is not a finite number"
    }
    return $value
}

proc waveform::microseconds {time} {
    format %.6g [expr {1e6 * $time}]
}

proc waveform::run_file {name} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    file join $::env(SIGNOFF_DIR) $name
}

proc waveform::text {path} {
    if {[catch {open $path} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc waveform::columns {path names} {
    set text [text $path]

    # Demand the final newline, since a file cut inside its last field still parses.
    if {![string match *\n $text]} {
        error "$path ends inside a row"
    }
    set lines [split [string range $text 0 end-1] \n]
    set line 1
    while {[string match #* [lindex $lines 0]]} {
        set lines [lrange $lines 1 end]
        incr line
    }

    # header and wanted columns
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set indices {}
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "$path has no column $name"
        }
        lappend indices $index
    }
    if {[llength $lines] < 3} {
        error "$path holds fewer than two rows"
    }

    # rows, every field a finite number
    set data [lrepeat [llength $names] {}]
    set previous -Inf
    foreach text [lrange $lines 1 end] {
        incr line
        set fields [regexp -all -inline {\S+} $text]
        if {[llength $fields] != [llength $header]} {
            error "$path line $line has [llength $fields] fields where the header has [llength $header]"
        }
        if {[catch {lmap field $fields {number $field}} row]} {
            error "$path line $line: $row"
        }
        if {[lindex $row 0] < $previous} {
            error "$path line $line runs back in [lindex $header 0]"
        }
        set previous [lindex $row 0]
        set position 0
        foreach index $indices {
            lset data $position end+1 [lindex $row $index]
            incr position
        }
    }
    return $data
}

proc waveform::at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "[microseconds $time] us lies outside the record"
    }
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index == [llength $times] - 1} {
        return [lindex $values end]
    }
    lassign [lrange $times $index $index+1] t0 t1
    lassign [lrange $values $index $index+1] v0 v1
    if {$t1 == $t0} {
        return $v1
    }
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

proc waveform::mean {times values start end} {
    set previous_time $start
    set previous_value [at $times $values $start]
    set area 0.0
    foreach time [concat $times $end] value [concat $values [at $times $values $end]] {
        if {$time <= $start || $time > $end} {
            continue
        }
        set area [expr {$area + 0.5 * ($previous_value + $value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    expr {$area / ($end - $start)}
}

proc waveform::median {values} {
    set sorted [lsort -real $values]
    lindex $sorted [expr {[llength $sorted] / 2}]
}

proc waveform::levels {times values} {
    variable level_tolerance
    variable level_duration
    set sorted [lsort -real $values]
    set tolerance [expr {$level_tolerance * ([lindex $sorted end] - [lindex $sorted 0])}]

    # flat runs of samples
    set runs {}
    set start 0
    set count [llength $values]
    for {set index 1} {$index <= $count} {incr index} {
        if {$index < $count && abs([lindex $values $index] - [lindex $values $start]) <= $tolerance} {
            continue
        }
        if {[lindex $times $index-1] - [lindex $times $start] >= $level_duration} {
            lappend runs [list $start [expr {$index - 1}]]
        }
        set start $index
    }
    return $runs
}

proc waveform::edges {times values} {
    set edges {}
    set runs [levels $times $values]
    foreach before [lrange $runs 0 end-1] after [lrange $runs 1 end] {
        set low [median [lrange $values {*}$before]]
        set high [median [lrange $values {*}$after]]
        set middle [expr {0.5 * ($low + $high)}]

        # midpoint crossing between the levels
        set found 0
        for {set index [lindex $before 1]} {$index < [lindex $after 0]} {incr index} {
            lassign [lrange $times $index $index+1] t0 t1
            lassign [lrange $values $index $index+1] v0 v1
            if {($v0 - $middle) * ($v1 - $middle) <= 0 && $v1 != $v0} {
                lappend edges [expr {$t0 + ($t1 - $t0) * ($middle - $v0) / ($v1 - $v0)}]
                set found 1
                break
            }
        }
        if {!$found} {
            error "no midpoint crossing between injection levels $low and $high"
        }
    }
    return $edges
}

proc waveform::vertex {times values index} {
    lassign [lrange $times $index-1 $index+1] t0 t1 t2
    lassign [lrange $values $index-1 $index+1] v0 v1 v2
    if {$t0 == $t1 || $t1 == $t2} {
        return [list $t1 $v1]
    }
    set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
    set curvature [expr {(($v2 - $v1) / ($t2 - $t1) - $slope) / ($t2 - $t0)}]
    if {$curvature == 0} {
        return [list $t1 $v1]
    }
    set time [expr {0.5 * ($t0 + $t1) - 0.5 * $slope / $curvature}]
    list $time [expr {$v0 + $slope * ($time - $t0) + $curvature * ($time - $t0) * ($time - $t1)}]
}

proc waveform::pulse {times values from edge to} {
    variable baseline_window
    set start [expr {$edge - $baseline_window}]
    if {$start < $from} {
        error "the 1 us baseline before the edge at [microseconds $edge] us is not in the record"
    }
    set baseline [mean $times $values $start $edge]

    # highest sample after the edge
    set first [expr {[lsearch -sorted -real -bisect $times $edge] + 1}]
    set last [lsearch -sorted -real -bisect $times $to]
    if {[lindex $times $last] == $to} {
        incr last -1
    }
    set highest $first
    for {set index $first} {$index <= $last} {incr index} {
        if {[lindex $values $index] > [lindex $values $highest]} {
            set highest $index
        }
    }
    if {$highest <= $first || $highest >= $last} {
        error "no maximum between the edge at [microseconds $edge] us and [microseconds $to] us"
    }

    # parabola through the highest sample
    lassign [vertex $times $values $highest] peak_time peak
    set amplitude [expr {$peak - $baseline}]
    if {$amplitude <= 0} {
        error "no pulse above the baseline after the edge at [microseconds $edge] us"
    }
    dict create baseline $baseline amplitude $amplitude peak_time $peak_time \
        peaking_time [expr {$peak_time - $edge}]
}

# out and the charge edge of a one-pulse run
proc waveform::record {run} {
    lassign [columns [run_file $run.dat] {time v(out) v(qstep)}] times output injection
    complete $times [planned_stop [run_file ${run}_stop.txt]]
    set edges [edges $times $injection]
    if {[llength $edges] != 1} {
        error "$run.dat holds [llength $edges] charge edges where one was injected"
    }
    list $times $output [lindex $edges 0]
}

proc waveform::single_pulse {run} {
    lassign [record $run] times output edge
    pulse $times $output [lindex $times 0] $edge [lindex $times end]
}

proc waveform::undershoot {times values pulse to} {
    set start [dict get $pulse peak_time]
    set end [window_end $pulse]
    if {$end > $to} {
        error "the undershoot window closes at [microseconds $end] us, after the next edge or the end of the record at [microseconds $to] us"
    }
    set lowest [at $times $values $end]
    foreach time $times value $values {
        if {$time >= $start && $time <= $end && $value < $lowest} {
            set lowest $value
        }
    }
    expr {100.0 * ([dict get $pulse baseline] - $lowest) / [dict get $pulse amplitude]}
}

# Integral of the density squared times frequency to the given power
proc waveform::noise_power {frequencies densities order} {
    foreach frequency $frequencies density $densities {
        if {$frequency <= 0 || $density <= 0} {
            error "noise density $density at $frequency Hz cannot follow a power law"
        }
    }
    set power 0.0
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
        s0 [lrange $densities 0 end-1] s1 [lrange $densities 1 end] {
        # The integrand is a power law between neighbouring points, so its integral over a span is the
        # logarithmic mean of integrand times frequency, times log(f1 / f0).
        set start [expr {$s0 * $s0 * $f0 ** (1 + $order)}]
        set stop [expr {$s1 * $s1 * $f1 ** (1 + $order)}]
        set ratio [expr {log($stop / $start)}]
        set weight [expr {abs($ratio) < 1e-6 ? 0.5 * ($start + $stop) : ($stop - $start) / $ratio}]
        set power [expr {$power + $weight * log($f1 / $f0)}]
    }
    return $power
}

proc waveform::noise_rms {frequencies densities} {
    expr {sqrt([noise_power $frequencies $densities 0])}
}

# Rice's rate of upward zero crossings of the noise
proc waveform::zero_rate {frequencies densities} {
    expr {sqrt([noise_power $frequencies $densities 2] / [noise_power $frequencies $densities 0])}
}

# Lowest threshold code whose level, (code + 1) times the unit charge, the noise crosses upwards less often than
# the given rate, by Rice's formula for Gaussian noise, or -1 when none of the codes does
proc waveform::quiet_code {zero_rate enc unit rate codes} {
    for {set code 0} {$code < $codes} {incr code} {
        set level [expr {($code + 1) * $unit / $enc}]
        if {$zero_rate * exp(-0.5 * $level * $level) < $rate} {
            return $code
        }
    }
    return -1
}

proc waveform::line {charges amplitudes} {
    set count [llength $charges]
    if {$count < 3} {
        error "a linearity fit needs three charges or more"
    }

    # least-squares line
    set charge_sum 0.0
    set amplitude_sum 0.0
    set square_sum 0.0
    set product_sum 0.0
    foreach charge $charges amplitude $amplitudes {
        set charge_sum [expr {$charge_sum + $charge}]
        set amplitude_sum [expr {$amplitude_sum + $amplitude}]
        set square_sum [expr {$square_sum + $charge * $charge}]
        set product_sum [expr {$product_sum + $charge * $amplitude}]
    }
    set slope [expr {($count * $product_sum - $charge_sum * $amplitude_sum) /
        ($count * $square_sum - $charge_sum * $charge_sum)}]
    list $slope [expr {($amplitude_sum - $slope * $charge_sum) / $count}]
}

proc waveform::inl {charges amplitudes} {
    lassign [line $charges $amplitudes] slope offset

    # largest deviation from the line
    set worst 0.0
    foreach charge $charges amplitude $amplitudes {
        set worst [expr {max($worst, abs($amplitude - $slope * $charge - $offset))}]
    }
    set top [expr {$slope * [tcl::mathfunc::max {*}$charges] + $offset}]
    if {$top <= 0} {
        error "the fitted amplitude at the largest charge is not positive"
    }
    expr {100.0 * $worst / $top}
}

proc waveform::label {charge} {
    string map {. p} "[format %g [expr {$charge / 1000.0}]]k"
}

proc waveform::charges {arguments} {
    lmap charge $arguments {
        if {[catch {number $charge} value] || $value <= 0} {
            error "charge $charge is not a positive number of electrons"
        }
        set value
    }
}

proc waveform::report {figures} {
    set lines {}
    foreach {name value} $figures {
        set text [format %.6g $value]
        if {[catch {number $text}]} {
            error "$name came out as $text"
        }
        lappend lines "$name = $text"
    }
    puts [join $lines \n]
}

proc waveform::noise_shares {path} {
    set text [text $path]

    # integrated output noise of each poly resistor body and head
    set total {}
    set parts [dict create]
    foreach line [split $text \n] {
        if {[regexp {^onoise_total = (\S+)$} $line - value]} {
            set total [number $value]
        } elseif {[regexp {^onoise_total_r\.(\S+)\.(rbody|rhead) = (\S+)$} $line - resistor piece value]} {
            set value [number $value]
            if {$piece eq "rbody" && $value <= 0} {
                error "poly resistor $resistor makes no noise"
            }
            dict set parts $resistor $piece $value
        }
    }
    if {$total eq {} || $total <= 0} {
        error "$path has no total output noise"
    }
    if {[dict size $parts] == 0} {
        error "$path lists no poly resistor"
    }

    # share of the output noise power, in percent
    dict map {resistor pieces} $parts {
        set power 0.0
        dict for {piece value} $pieces {
            set power [expr {$power + $value * $value}]
        }
        expr {100.0 * $power / ($total * $total)}
    }
}

proc waveform::planned_stop {path} {
    set text [string trim [text $path]]
    if {![regexp {^stop = (\S+)$} $text - value]} {
        error "$path does not give the planned stop time"
    }
    number $value
}

proc waveform::complete {times stop} {
    set last [lindex $times end]
    if {$last < $stop * (1 - 1e-9)} {
        error "the record ends at [microseconds $last] us, before its planned stop at [microseconds $stop] us"
    }
}

proc waveform::window_end {pulse} {
    variable undershoot_window
    expr {[dict get $pulse peak_time] + $undershoot_window * [dict get $pulse peaking_time]}
}

# Out must lie inside the band over the 1 us baseline window of the next charge, so that a record too short
# to settle fails rather than reads low.
# Time where a record enters the band of half-width band around level after its sample at index, which lies
# outside it. The edge is the one on that sample's side, since the next sample may lie across the level.
proc waveform::band_entry {times values level band index} {
    lassign [lrange $times $index $index+1] t0 t1
    lassign [lrange $values $index $index+1] v0 v1
    set edge [expr {$v0 > $level ? $level + $band : $level - $band}]
    expr {$v0 == $v1 ? $t1 : $t0 + ($t1 - $t0) * ($edge - $v0) / ($v1 - $v0)}
}

proc waveform::recovery {times values start next band} {
    variable baseline_window
    set baseline [mean $times $values [expr {$start - $baseline_window}] $start]
    set quiet [expr {$next - $baseline_window}]
    if {$quiet <= $start} {
        error "the next charge at [microseconds $next] us leaves no settled window after [microseconds $start] us"
    }

    # largest excursion and last exit from the band
    set excursion 0.0
    set outside {}
    set index [lsearch -sorted -real -bisect $times $start]
    set count [llength $times]
    for {incr index} {$index < $count && [lindex $times $index] < $next} {incr index} {
        set deviation [expr {[lindex $values $index] - $baseline}]
        if {abs($deviation) > abs($excursion)} {
            set excursion $deviation
        }
        if {abs($deviation) > $band} {
            set outside $index
        }
    }
    if {$outside eq {}} {
        set settled $start
    } else {
        if {[lindex $times $outside] >= $quiet} {
            set level [mean $times $values $quiet $next]
            error "out is still [format %.3g [expr {1e3 * ($level - $baseline)}]] mV from its baseline over the\
                1 us before the charge at [microseconds $next] us, outside the band of\
                [format %.3g [expr {1e3 * $band}]] mV"
        }

        set settled [band_entry $times $values $baseline $band $outside]
    }
    dict create baseline $baseline excursion $excursion settling [expr {$settled - $start}] \
        shift [expr {[mean $times $values $quiet $next] - $baseline}]
}

# The first charge from start upwards whose peak lies share percent or more off the line, found by linear
# interpolation of the deviation between that charge and the one below it.
proc waveform::departure {charges amplitudes slope offset start share} {
    set previous {}
    foreach charge $charges amplitude $amplitudes {
        if {$charge < $start} {
            continue
        }
        set expected [expr {$slope * $charge + $offset}]
        if {$expected <= 0} {
            error "the line is not positive at [format %g $charge] electrons"
        }
        set deviation [expr {100.0 * ($amplitude - $expected) / $expected}]
        if {abs($deviation) >= $share} {
            if {$previous eq {}} {
                error "the peak at [format %g $charge] electrons already lies [format %.3g $deviation] % off the line"
            }
            lassign $previous below below_deviation
            set target [expr {$deviation > 0 ? $share : -$share}]
            return [expr {$below + ($charge - $below) * ($target - $below_deviation) / ($deviation - $below_deviation)}]
        }
        set previous [list $charge $deviation]
    }
    error "the peak stays within $share % of the line up to [format %g [lindex $charges end]] electrons"
}
