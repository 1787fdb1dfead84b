namespace eval pileup {
    # A baseline sample is out at a hit that follows six peaking times without one, when the tail of
    # the hit before has fallen below 0.2 % of its peak.
    variable quiet_span 6

    # A hit's peak is the largest out within two peaking times after it.
    variable peak_span 2

    # A hit whose peak lies more than 5 % of the single pulse's from it is piled up. The baseline wanders
    # by about 1 % rms at the highest rates of the record as the restorer follows the train, so 5 % counts
    # only hits that ride on a neighbour's tail or merge with it.
    variable piled_share 5

    # Each hit is a triangle of current 20 ns wide, the charge edge of the pulse bench.
    variable width 20e-9
}

# Hit times of a Poisson train from start to stop, from Tcl's seeded generator.
proc pileup::hits {rate start stop seed} {
    if {$rate <= 0} {
        error "a hit rate of $rate cannot make a train"
    }
    expr {srand($seed)}
    set times {}
    set time $start
    while {1} {
        set time [expr {$time - log(1.0 - rand()) / $rate}]
        if {$time >= $stop} {
            break
        }
        lappend times $time
    }
    return $times
}

# Points of a PWL current that carries charge in a triangle at each hit, overlapping triangles summed.
proc pileup::source {times charge} {
    variable width
    set height [expr {2.0 * $charge / $width}]
    set vertices {}
    foreach time $times {
        lappend vertices $time [expr {$time + 0.5 * $width}] [expr {$time + $width}]
    }
    set points [list 0 0]
    set first 0
    set count [llength $times]
    foreach vertex [lsort -real -unique $vertices] {
        while {$first < $count && [lindex $times $first] + $width <= $vertex} {
            incr first
        }
        set value 0.0
        for {set index $first} {$index < $count && [lindex $times $index] < $vertex} {incr index} {
            set phase [expr {($vertex - [lindex $times $index]) / $width}]
            set value [expr {$value + $height * (1 - abs(2 * $phase - 1))}]
        }
        if {$vertex > 0} {
            lappend points $vertex $value
        }
    }
    return $points
}

proc pileup::pwl {points} {
    set lines {}
    foreach {time value} $points {
        lappend lines [format "+ %.12g %.6g" $time $value]
    }
    join $lines \n
}

# largest sample from start to end
proc pileup::maximum {times values start end} {
    set index [lsearch -sorted -real -bisect $times $start]
    set largest [waveform::at $times $values $start]
    set count [llength $times]
    for {incr index} {$index < $count && [lindex $times $index] <= $end} {incr index} {
        set value [lindex $values $index]
        if {$value > $largest} {
            set largest $value
        }
    }
    return $largest
}

proc pileup::deviation {values centre} {
    if {[llength $values] == 0} {
        return 0.0
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $centre) ** 2}]
    }
    expr {sqrt($sum / [llength $values])}
}

proc pileup::average {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    expr {$sum / [llength $values]}
}

# Figures of a train from the hits at from and later. rest is out's level before the train and single
# the amplitude of one pulse alone. The chain recovers when at least five baseline samples and five
# isolated hits are found and the isolated peaks keep single within 5 %.
proc pileup::train {times output hits tpeak from rest single} {
    variable quiet_span
    variable peak_span
    variable piled_share
    if {$single <= 0} {
        error "a single pulse of [format %.3g [expr {1e3 * $single}]] mV cannot scale a train"
    }
    set stop [lindex $times end]
    set quiet [expr {$quiet_span * $tpeak}]
    set span [expr {$peak_span * $tpeak}]
    if {$from + $span >= $stop} {
        error "the record ends at [waveform::microseconds $stop] us, before the measured window"
    }

    # baseline samples and peaks
    set samples {}
    set peaks {}
    set isolated {}
    set count [llength $hits]
    for {set index 0} {$index < $count} {incr index} {
        set time [lindex $hits $index]
        if {$time < $from || $time + $span > $stop} {
            continue
        }
        set before [expr {$index > 0 ? $time - [lindex $hits $index-1] : Inf}]
        set after [expr {$index < $count - 1 ? [lindex $hits $index+1] - $time : Inf}]
        set peak [maximum $times $output $time [expr {$time + $span}]]
        lappend peaks $peak
        if {$before >= $quiet} {
            lappend samples [waveform::at $times $output $time]
            if {$after >= $span} {
                lappend isolated $peak
            }
        }
    }
    if {[llength $peaks] == 0} {
        error "no hit falls inside the measured window"
    }

    # figures against the single pulse
    set figures [dict create hits [llength $peaks] baseline_samples [llength $samples] \
        isolated [llength $isolated]]
    if {[llength $samples] == 0} {
        dict set figures recovers 0
        return $figures
    }
    set baseline [average $samples]
    set amplitudes [lmap peak $peaks {expr {$peak - $baseline}}]
    set piled 0
    foreach amplitude $amplitudes {
        if {abs($amplitude - $single) > 0.01 * $piled_share * $single} {
            incr piled
        }
    }
    dict set figures baseline $baseline
    dict set figures shift [expr {$baseline - $rest}]
    dict set figures wander [deviation $samples $baseline]
    dict set figures piled_pct [expr {100.0 * $piled / [llength $amplitudes]}]
    dict set figures spread_pct [expr {100.0 * [deviation $amplitudes [average $amplitudes]] / $single}]
    if {[llength $isolated] > 0} {
        set clean [lmap peak $isolated {expr {$peak - $baseline}}]
        dict set figures isolated_change_pct [expr {100.0 * ([average $clean] - $single) / $single}]
        dict set figures isolated_spread_pct [expr {100.0 * [deviation $clean [average $clean]] / $single}]
    }
    dict set figures recovers [expr {[llength $samples] >= 5 && [llength $isolated] >= 5
        && abs([dict get $figures isolated_change_pct]) < 5}]
    return $figures
}
