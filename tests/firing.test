package require tcltest
namespace import tcltest::test
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# A ladder for a nominal threshold of 20,000 electrons on the 0.5 us range: out peaks at 7.4 uV per electron
# 0.5 us after the charge at 1.25 us, the reference stands 145 mV above the held baseline and the held
# baseline 0.01 mV above out. Each rung lists the times after the charge at which hit rises for 200 ns.
proc firing_edge {} {
    return 1.25e-6
}

proc firing_out {charge time} {
    set elapsed [expr {($time - [firing_edge]) / 0.25e-6}]
    expr {0.383 + 7.4e-6 * $charge * [cases::crrc2 $elapsed] / (2 * exp(-2))}
}

proc firing_hit {rises time} {
    foreach rise $rises {
        set start [expr {[firing_edge] + $rise}]
        if {$time >= $start && $time < $start + 200e-9} {
            return 1.8
        }
    }
    return 0.0
}

proc firing_texts {rungs {stop 3.75e-6}} {
    set times {}
    for {set step 0} {$step <= 750} {incr step} {
        lappend times [expr {$step * 5e-9}]
    }
    set ladder "nominal = 20000\n"
    set texts [dict create firing_stop.txt "stop = $stop\n" firing_windows.txt "hit [firing_edge] 3.75e-6\n"]
    foreach {percent rises} $rungs {
        set charge [expr {200 * $percent}]
        append ladder "rung$percent $charge\n"
        dict set texts firing_rung$percent.dat [record_text "time v(hit) v(vdd) v(out) v(xdut.reference) v(xdut.baseline)" \
            $times [list time "
                set out \[firing_out $charge \$time\]
                list \[firing_hit [list $rises] \$time\] 1.8 \$out [expr {0.383 + 1e-5 + 0.145}] [expr {0.383 + 1e-5}]"]]
    }
    dict set texts firing_ladder.txt $ladder
    return $texts
}

# the coarse ladder, then the fine rungs below the first coarse rung that fires, as the bench runs them
proc firing_ladder {{changes {}}} {
    set rungs [dict create 80 {} 88 {} 96 {} 104 535e-9 112 530e-9 120 525e-9 98 {} 100 540e-9 102 538e-9]
    dict merge $rungs $changes
}

test firing-known {fires first at 100 % of nominal, so the firing charge lies midway from 98 %} -body {
    check [figures [run_texts firing.tcl firing [firing_texts [firing_ladder]]]] {
        firing_e 19800 1e-6 firing_pct 99 1e-6 derived_e 19594.6 0.5 derived_pct 97.973 3e-3
        threshold_mv 145 1e-6 holder_offset_mv 0.01 1e-6 gain_uv_per_e 7.4 1e-4 firing_delay_ns 540 5.1
        rungs 9 0 unfired_after 0 0 most_edges 1 0}
} -result {ok ok ok ok ok ok ok ok ok ok ok}

test firing-order {a quiet rung above the firing charge and a rung that fires twice are counted} -body {
    check [figures [run_texts firing.tcl firing [firing_texts [firing_ladder {112 {} 120 {525e-9 1.5e-6}}]]]] {
        firing_pct 99 1e-6 unfired_after 1 0 most_edges 2 0}
} -result {ok ok ok}

test firing-never {a ladder on which hit never fires fails} -body {
    set result [run_texts firing.tcl firing [firing_texts [firing_ladder {104 {} 112 {} 120 {} 100 {} 102 {}}]]]
    list [dict get $result status] [dict get $result output] [dict get $result message]
} -result {1 {} {firing: hit never fires on the ladder up to 24000 electrons, 120 % of nominal}}

test firing-lowest {a ladder that fires at its lowest rung fails} -body {
    set result [run_texts firing.tcl firing [firing_texts [firing_ladder {80 500e-9 88 500e-9 96 500e-9 98 500e-9}]]]
    list [dict get $result status] [dict get $result message]
} -result {1 {firing: hit fires at the ladder's lowest rung, 16000 electrons, 80 % of nominal}}

test firing-coarse {a firing charge bracketed only by the coarse ladder fails} -body {
    set result [run_texts firing.tcl firing [firing_texts {80 {} 88 {} 96 {} 104 535e-9 112 530e-9 120 525e-9}]]
    list [dict get $result status] [dict get $result message]
} -result {1 {firing: the rungs around the firing charge lie 8 % of nominal apart, more than 2.0 %}}

test firing-high {hit high at a rung's charge fails} -body {
    set result [run_texts firing.tcl firing [firing_texts [firing_ladder {96 -100e-9}]]]
    list [dict get $result status] [dict get $result message]
} -result {1 {firing: hit is not low all the way to the charge of rung rung96}}

test firing-early {hit rising and falling before a rung's charge fails} -body {
    set result [run_texts firing.tcl firing [firing_texts [firing_ladder {88 -1e-6}]]]
    list [dict get $result status] [dict get $result message]
} -result {1 {firing: hit is not low all the way to the charge of rung rung88}}

test firing-missing {a rung without its record fails} -body {
    set texts [dict remove [firing_texts [firing_ladder]] firing_rung96.dat]
    set result [run_texts firing.tcl firing $texts]
    list [dict get $result status] [string match {firing: cannot read *firing_rung96.dat} [dict get $result message]]
} -result {1 1}

test firing-cut {a rung's record that ends before its planned stop fails} -body {
    set result [run_texts firing.tcl firing [firing_texts [firing_ladder] 5e-6]]
    list [dict get $result status] [dict get $result message]
} -result {1 {firing: the record ends at 3.75 us, before its planned stop at 5 us}}

test firing-no-nominal {a ladder that does not name its nominal threshold fails} -body {
    set texts [firing_texts [firing_ladder]]
    dict set texts firing_ladder.txt [join [lrange [split [dict get $texts firing_ladder.txt] \n] 1 end] \n]
    set result [run_texts firing.tcl firing $texts]
    list [dict get $result status] [string match {firing: *firing_ladder.txt does not begin with the nominal threshold} [dict get $result message]]
} -result {1 1}

test firing-twice {a rung named twice fails} -body {
    set texts [firing_texts [firing_ladder]]
    dict append texts firing_ladder.txt "rung96 19300\n"
    set result [run_texts firing.tcl firing $texts]
    list [dict get $result status] [string match {firing: rung rung96 appears twice in *firing_ladder.txt} [dict get $result message]]
} -result {1 1}

test firing-garbled {a ladder line that does not read fails} -body {
    set texts [firing_texts [firing_ladder]]
    dict append texts firing_ladder.txt "rung130\n"
    set result [run_texts firing.tcl firing $texts]
    list [dict get $result status] [string match {firing: *firing_ladder.txt has a line that is not a rung: rung130} [dict get $result message]]
} -result {1 1}

tcltest::cleanupTests
