source [file join [file dirname [info script]] hits.tcl]

namespace eval firing {
    # widest step of the ladder allowed around the firing charge, in percent of nominal
    variable resolution 2.0
}

# The ladder names the code's nominal threshold on its first line, then one rung a line with its charge in
# electrons, in the order the rungs ran. Each rung's record is <record>_<rung>.dat.
proc firing::ladder {path} {
    set lines [split [string trim [waveform::text $path]] \n]
    if {![regexp {^nominal = (\S+)$} [lindex $lines 0] - nominal]} {
        error "$path does not begin with the nominal threshold"
    }
    set nominal [waveform::number $nominal]
    if {$nominal <= 0} {
        error "the nominal threshold in $path is not positive"
    }
    set rungs [dict create]
    foreach line [lrange $lines 1 end] {
        if {![regexp {^(\w+) (\S+)$} $line - name charge]} {
            error "$path has a line that is not a rung: $line"
        }
        if {[dict exists $rungs $name]} {
            error "rung $name appears twice in $path"
        }
        set charge [waveform::number $charge]
        if {$charge <= 0} {
            error "rung $name in $path has no positive charge"
        }
        dict set rungs $name $charge
    }
    if {[dict size $rungs] < 2} {
        error "$path holds fewer than two rungs"
    }
    set charges [dict values $rungs]
    if {[llength [lsort -real -unique $charges]] != [llength $charges]} {
        error "two rungs in $path carry the same charge"
    }
    list $nominal [lsort -real -stride 2 -index 1 [dict get $rungs]]
}

proc firing::rung {record name start stop planned} {
    set path [waveform::run_file ${record}_$name.dat]
    lassign [waveform::columns $path {time v(hit) v(vdd) v(out) v(xdut.reference) v(xdut.baseline)}] \
        times hit supply output reference baseline
    waveform::complete $times $planned
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "the window of rung $name lies outside its record"
    }
    set early [hits::count $times $hit $supply [lindex $times 0] $start]
    if {[dict get $early high] || [llength [dict get $early edges]] > 0} {
        error "hit is not low all the way to the charge of rung $name"
    }
    set window [hits::count $times $hit $supply $start $stop]
    set pulse [waveform::pulse $times $output [lindex $times 0] $start $stop]

    # threshold and holder before the charge
    set before [expr {$start - $waveform::baseline_window}]
    set height [lmap level $reference base $baseline {expr {$level - $base}}]
    set offset [lmap base $baseline level $output {expr {$base - $level}}]
    dict create edges [dict get $window edges] amplitude [dict get $pulse amplitude] \
        threshold [waveform::mean $times $height $before $start] offset [waveform::mean $times $offset $before $start]
}

proc firing::measure {record} {
    variable resolution
    lassign [ladder [waveform::run_file ${record}_ladder.txt]] nominal rungs
    set windows [hits::windows [waveform::run_file ${record}_windows.txt]]
    if {[llength $windows] != 3} {
        error "${record}_windows.txt must hold one window, from the charge to the end of each rung"
    }
    lassign $windows - start stop
    set planned [waveform::planned_stop [waveform::run_file ${record}_stop.txt]]

    # rungs from the lowest charge up
    set results {}
    foreach {name charge} $rungs {
        lappend results [rung $record $name $start $stop $planned]
    }
    set charges [dict values $rungs]
    set counts [lmap result $results {llength [dict get $result edges]}]
    set first [lsearch -exact -not $counts 0]
    if {$first < 0} {
        error "hit never fires on the ladder up to [format %g [lindex $charges end]] electrons,\
            [format %.3g [expr {100.0 * [lindex $charges end] / $nominal}]] % of nominal"
    }
    if {$first == 0} {
        error "hit fires at the ladder's lowest rung, [format %g [lindex $charges 0]] electrons,\
            [format %.3g [expr {100.0 * [lindex $charges 0] / $nominal}]] % of nominal"
    }
    lassign [lrange $charges $first-1 $first] below above
    set step [expr {100.0 * ($above - $below) / $nominal}]
    if {$step > $resolution * (1 + 1e-6)} {
        error "the rungs around the firing charge lie [format %.3g $step] % of nominal apart, more than $resolution %"
    }

    # firing charge, midway between the last quiet rung and the first that fires
    set firing [expr {0.5 * ($below + $above)}]
    set fired [lindex $results $first]
    set quiet [lindex $results $first-1]
    set gain [expr {[dict get $quiet amplitude] / $below}]
    set derived [expr {[dict get $quiet threshold] / $gain}]
    set unfired [llength [lsearch -all -exact [lrange $counts $first+1 end] 0]]
    waveform::report [list firing_e $firing firing_pct [expr {100.0 * $firing / $nominal}] \
        derived_e $derived derived_pct [expr {100.0 * $derived / $nominal}] \
        threshold_mv [expr {1e3 * [dict get $quiet threshold]}] \
        holder_offset_mv [expr {1e3 * [dict get $quiet offset]}] \
        gain_uv_per_e [expr {1e6 * $gain}] \
        firing_delay_ns [expr {1e9 * ([lindex [dict get $fired edges] 0] - $start)}] \
        rungs [llength $counts] unfired_after $unfired most_edges [tcl::mathfunc::max {*}$counts]]
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh measure/firing.tcl RECORD"
    exit 1
}
if {[catch {firing::measure [lindex $argv 0]} message]} {
    puts stderr "firing: $message"
    exit 1
}
