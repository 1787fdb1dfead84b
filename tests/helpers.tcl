set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure waveform.tcl]
source [file join $root tests cases generate.tcl]

proc case {name} {
    file join $::root tests cases $name
}

# Samples alternate between 0.6 and 1.4 times the step, so a plain mean of the samples is not
# the time-weighted one.
proc sample {function start stop step} {
    set times {}
    set time $start
    set short 1
    while {$time < $stop} {
        lappend times $time
        set time [expr {$time + ($short ? 0.6 : 1.4) * $step}]
        set short [expr {!$short}]
    }
    lappend times $stop
    list $times [lmap time $times {apply $function $time}]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value differs from $expected by more than $tolerance"}
}

proc gaussian {time centre width} {
    expr {exp(-0.5 * (($time - $centre) / $width) ** 2)}
}

proc extreme {function low high sign} {
    set ratio [expr {(sqrt(5) - 1) / 2}]
    for {set step 0} {$step < 200} {incr step} {
        set left [expr {$high - $ratio * ($high - $low)}]
        set right [expr {$low + $ratio * ($high - $low)}]
        if {$sign * [apply $function $left] > $sign * [apply $function $right]} {
            set high $right
        } else {
            set low $left
        }
    }
    set time [expr {0.5 * ($low + $high)}]
    list $time [apply $function $time]
}

# Expected figures of an analytic record: baseline by Simpson's rule, peak and minimum by
# golden-section search on the formula itself.
proc expected {pulses index} {
    set edge [dict get [lindex $pulses $index] edge]
    set output [list time "cases::output [list $pulses] \$time"]
    set sum 0.0
    for {set point 0} {$point <= 2000} {incr point} {
        set weight [expr {$point == 0 || $point == 2000 ? 1 : ($point % 2 ? 4 : 2)}]
        set sum [expr {$sum + $weight * [apply $output [expr {$edge - 1e-6 + $point * 0.5e-9}]]}]
    }
    set baseline [expr {$sum * 0.5e-9 / 3 / 1e-6}]
    lassign [extreme $output $edge [expr {$edge + 2e-6}] 1] peak_time peak
    set peaking [expr {$peak_time - $edge}]
    lassign [extreme $output $peak_time [expr {$peak_time + 20 * $peaking}] -1] - lowest
    set amplitude [expr {$peak - $baseline}]
    dict create baseline $baseline amplitude $amplitude peaking_time $peaking \
        residue [expr {100 * ($baseline - $lowest) / $amplitude}]
}

proc measured {path index} {
    lassign [waveform::columns $path {time v(out) v(qstep)}] times output injection
    set bounds [list [lindex $times 0] {*}[waveform::edges $times $injection] [lindex $times end]]
    lassign [lrange $bounds $index $index+2] from edge to
    set pulse [waveform::pulse $times $output $from $edge $to]
    dict set pulse residue [waveform::undershoot $times $output $pulse $to]
}

proc compare {path index amplitude peaking residue {share 1e-5}} {
    set pulse [measured $path $index]
    list [near [dict get $pulse amplitude] $amplitude [expr {$share * $amplitude}]] \
        [near [dict get $pulse peaking_time] $peaking 0.5e-9] \
        [near [dict get $pulse residue] $residue 1e-3]
}

proc execute {directory script arguments} {
    set errors [file join $::root build tests stderr]
    set ::env(SIGNOFF_DIR) $directory
    set here [pwd]
    cd $::root
    set failed [catch {exec [info nameofexecutable] [file join measure $script] {*}$arguments 2> $errors} output options]
    cd $here
    set status 0
    if {$failed} {
        lassign [dict get $options -errorcode] kind - code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : "error: $output"}]
        set output {}
    }
    set channel [open $errors]
    set message [string trim [read $channel]]
    close $channel
    dict create status $status output $output message $message
}

# A script runs as signoff runs it, from the project's root with SIGNOFF_DIR naming a run folder
# that holds copies of the cases.
proc run {script arguments files} {
    set directory [file join $::root build tests run]
    file delete -force $directory
    file mkdir $directory
    foreach {name target} $files {
        file copy [case $name] [file join $directory $target]
    }
    execute $directory $script $arguments
}

# As run, with the run's files written from texts rather than copied from cases
proc run_texts {script arguments texts} {
    set directory [file join $::root build tests texts]
    file delete -force $directory
    file mkdir $directory
    dict for {name text} $texts {
        set channel [open [file join $directory $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    execute $directory $script $arguments
}

# A record as wrdata writes it, from a header and a command giving each time's row
proc record_text {header times row} {
    set lines [list $header]
    foreach time $times {
        lappend lines [join [concat [format %.9e $time] [lmap value [apply $row $time] {format %.9e $value}]] " "]
    }
    return "[join $lines \n]\n"
}

proc figures {result} {
    set values {}
    foreach line [split [dict get $result output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            return "not a figure line: $line"
        }
        dict set values $name $value
    }
    return $values
}

proc check {values expectations} {
    lmap {name expected tolerance} $expectations {
        if {![dict exists $values $name]} {
            format "%s missing" $name
        } else {
            set verdict [near [dict get $values $name] $expected $tolerance]
            expr {$verdict eq "ok" ? "ok" : "$name: $verdict"}
        }
    }
}
