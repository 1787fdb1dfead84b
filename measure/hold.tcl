source [file join [file dirname [info script]] hits.tcl]

namespace eval hold {
    variable droop_time 50e-6
    variable release_band_pct 1.0
}

proc hold::window {windows name} {
    if {![dict exists $windows $name]} {
        error "the record gives no window $name"
    }
    dict get $windows $name
}

proc hold::highest {times values start stop} {
    set top -Inf
    set when {}
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop && $value > $top} {
            set top $value
            set when $time
        }
    }
    if {$when eq {}} {
        error "no sample between [waveform::microseconds $start] and [waveform::microseconds $stop] us"
    }
    list $when $top
}

# Each hit is read against the level of its own signal over the 1 us before it. Held's top is taken within twice
# out's peaking time of the charge, since a held that creeps up would otherwise put its top at the window's end.
proc hold::capture {times output held start stop} {
    set before [expr {$start - $waveform::baseline_window}]
    set output_base [waveform::mean $times $output $before $start]
    set held_base [waveform::mean $times $held $before $start]
    lassign [highest $times $output $start $stop] output_time output_top
    set settled [expr {min($stop, 2 * $output_time - $start)}]
    lassign [highest $times $held $start $settled] held_time held_top
    dict create amplitude [expr {$output_top - $output_base}] held [expr {$held_top - $held_base}] \
        held_time $held_time held_top $held_top
}

proc hold::measure {record} {
    variable droop_time
    variable release_band_pct
    lassign [waveform::columns [waveform::run_file $record.dat] {time v(out) v(held)}] times output held
    waveform::complete $times [waveform::planned_stop [waveform::run_file ${record}_stop.txt]]
    set windows {}
    foreach {name start stop} [hits::windows [waveform::run_file ${record}_windows.txt]] {
        dict set windows $name [list $start $stop]
    }

    # held against out for both hits, in shares of the large hit's amplitude
    set small [capture $times $output $held {*}[window $windows small]]
    set large [capture $times $output $held {*}[window $windows large]]
    set full [dict get $large amplitude]
    if {$full < 1e-3} {
        error "the large hit lifts out by less than 1 mV"
    }
    set figures {}
    foreach {label hit} [list 4k $small 40k $large] {
        set error [expr {[dict get $hit held] - [dict get $hit amplitude]}]
        lappend figures held_error_${label}_pct [expr {100.0 * abs($error) / $full}]
    }

    # droop after the large hit's top
    lassign [window $windows large] - large_stop
    set later [expr {[dict get $large held_time] + $droop_time}]
    if {$later > $large_stop} {
        error "the hold window ends before 50 us after the held top"
    }
    # A held that creeps up is as far off as one that droops.
    set droop [expr {abs([dict get $large held_top] - [waveform::at $times $held $later])}]
    lappend figures droop_pct [expr {100.0 * $droop / $full}]

    # release time, the last sample outside the band around the level at the end of the release pulse
    lassign [window $windows release] release_start release_stop
    set released [waveform::at $times $held $release_stop]
    set band [expr {$release_band_pct / 100.0 * $full}]
    set settled $release_start
    foreach time $times value $held {
        if {$time >= $release_start && $time <= $release_stop && abs($value - $released) > $band} {
            set settled $time
        }
    }
    lappend figures release_ns [expr {1e9 * ($settled - $release_start)}]

    # out's largest move after release rises
    lassign [window $windows quiet] quiet_start quiet_stop
    set resting [waveform::at $times $output $quiet_start]
    set kick 0.0
    foreach time $times value $output {
        if {$time >= $quiet_start && $time <= $quiet_stop} {
            set kick [expr {max($kick, abs($value - $resting))}]
        }
    }
    lappend figures quiet_kick_pct [expr {100.0 * $kick / $full}] held_40k_mv [expr {1e3 * [dict get $large held]}]
    waveform::report $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh measure/hold.tcl RECORD"
        exit 1
    }
    if {[catch {hold::measure [lindex $argv 0]} message]} {
        puts stderr "hold: $message"
        exit 1
    }
}
