source [file join [file dirname [info script]] waveform.tcl]

namespace eval fit {
    variable boltzmann 1.380649e-23
    variable electron 1.602176634e-19

    # Frequencies of the small-signal fit. The restorer is read two decades under the csa pole, the
    # pole-zero match between them and the csa where its cf dominates. Each stage's gain is read an
    # eighth below, and its pole at, the frequency where the pulse has its energy.
    variable restore_hz 50
    variable match_hz 200
    variable feedback_hz 2000
    variable response_stop_hz 1e7
    variable columns {
        frequency input_re input_im in_re in_im amp_re amp_im sh_re sh_im s1_re s1_im s2_re s2_im out_re out_im
    }
}

proc fit::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "division by a zero response"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc fit::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc fit::thermal_voltage {celsius} {
    variable boltzmann
    variable electron
    expr {$boltzmann * ($celsius + 273.15) / $electron}
}

# The response table must reach its planned last frequency, so that a cut record fails.
proc fit::response {path} {
    variable columns
    variable response_stop_hz
    set data [waveform::columns $path $columns]
    set frequencies [lindex $data 0]
    if {[lindex $frequencies end] < $response_stop_hz * (1 - 1e-6)} {
        error "$path ends at [lindex $frequencies end] Hz, before its planned stop at $response_stop_hz Hz"
    }
    set response [dict create frequency $frequencies]
    foreach {real imaginary} [lrange $columns 1 end] {
        set node [string range $real 0 end-3]
        set values [lmap re [lindex $data [lsearch $columns $real]] im [lindex $data [lsearch $columns $imaginary]] {
            list $re $im
        }]
        dict set response $node $values
    }
    return $response
}

proc fit::sample {response frequency} {
    set frequencies [dict get $response frequency]
    if {$frequency < [lindex $frequencies 0] || $frequency > [lindex $frequencies end]} {
        error "$frequency Hz lies outside the response"
    }

    # nearest point on a logarithmic scale
    set best 0
    set distance Inf
    for {set index 0} {$index < [llength $frequencies]} {incr index} {
        set gap [expr {abs(log([lindex $frequencies $index] / $frequency))}]
        if {$gap < $distance} {
            set distance $gap
            set best $index
        }
    }
    set point [dict create omega [expr {2 * acos(-1) * [lindex $frequencies $best]}]]
    dict for {node values} $response {
        if {$node ne "frequency"} {
            dict set point $node [lindex $values $best]
        }
    }
    return $point
}

proc fit::magnitude {value} {
    lassign $value re im
    expr {hypot($re, $im)}
}

# A stage A / ((1 + j w tau) (1 + j w delay)) gives A from the real part of its inverse well under its
# poles, and both poles from the complex value near them, where the pulse has its energy. The delay
# stands for the amplifiers' and mirrors' own poles. A pair of complex or leading poles is read as one
# pole of the same magnitude.
# gain from the real part of a ratio's inverse
proc fit::gain {low} {
    lassign $low ratio
    lassign [divide {1 0} $ratio] re
    if {$re == 0} {
        error "a response with no real part has no gain"
    }
    expr {1.0 / $re}
}

proc fit::pole {low high} {
    set gain [gain $low]
    lassign $high ratio omega
    lassign [divide [list $gain 0] $ratio] real imaginary
    set sum [expr {$imaginary / $omega}]
    set product [expr {(1 - $real) / ($omega * $omega)}]
    set discriminant [expr {$sum * $sum - 4 * $product}]
    if {$product > 0 && $discriminant >= 0 && $sum > 0} {
        set root [expr {sqrt($discriminant)}]
        return [dict create gain $gain tau [expr {0.5 * ($sum + $root)}] delay [expr {0.5 * ($sum - $root)}]]
    }
    set excess [expr {($gain / [magnitude $ratio]) ** 2 - 1}]
    if {$excess <= 0} {
        error "a stage with no fall of its gain has no pole"
    }
    dict create gain $gain tau [expr {sqrt($excess) / $omega}] delay 0.0
}

# An amplifier A / (1 + j w tau) gives A from the real part of its inverse, and tau from the imaginary part.
# The first is read below, the second at the frequency where the pulse has its energy.
proc fit::lag {low high} {
    set gain [gain $low]
    lassign $high ratio omega
    lassign [divide [list $gain 0] $ratio] - imaginary
    dict create gain $gain tau [expr {$imaginary / $omega}]
}

proc fit::ratio {point numerator denominator} {
    list [divide [dict get $point $numerator] [dict get $point $denominator]] [dict get $point omega]
}

proc fit::stages {path peaking_time pole_zero_ratio} {
    variable restore_hz
    variable match_hz
    variable feedback_hz
    set response [response $path]
    set stage_hz [expr {1.0 / (acos(-1) * $peaking_time)}]
    set gain_hz [expr {$stage_hz / 8}]

    # charge amplifier, admittance gf + j w cf
    set point [sample $response $feedback_hz]
    lassign [divide [dict get $point input] [dict get $point amp]] re im
    set conductance [expr {-$re}]
    set cf [expr {-$im / [dict get $point omega]}]

    # A pole-zero mismatch leaves a doublet at the csa pole, so the shaper's response times the csa
    # admittance and the shaper's poles read match times gf times n rs in its real part. The match and
    # the shaper's fit need each other, so two rounds are made from a perfect match.
    set point [sample $response $match_hz]
    set omega [dict get $point omega]
    set low [sample $response $gain_hz]
    set high [sample $response $stage_hz]

    # The csa's own gain, amp against in, sets how much of the sensor's charge stays on the sensor and how
    # fast the rest moves through Cf. Every other fit is taken against the pin current, which hides both.
    set amplifier [lag [ratio $low amp in] [ratio $high amp in]]
    set csa_gain [expr {-[dict get $amplifier gain]}]
    set csa_tau [dict get $amplifier tau]

    set match 1.0
    for {set round 0} {$round < 2} {incr round} {
        set shaped {}
        foreach sampled [list $low $high] {
            set frequency [dict get $sampled omega]
            set doublet [divide [list $conductance [expr {$frequency * $cf}]] \
                [list [expr {$match * $conductance}] [expr {$frequency * $cf}]]]
            lappend shaped [list [multiply [divide [dict get $sampled sh] [dict get $sampled input]] $doublet] $frequency]
        }
        set shaper [pole {*}$shaped]
        set product [multiply [divide [dict get $point sh] [dict get $point input]] \
            [multiply [list 1 [expr {$omega * [dict get $shaper tau]}]] [list 1 [expr {$omega * [dict get $shaper delay]}]]]]
        set product [multiply $product [list $conductance [expr {$omega * $cf}]]]
        set match [expr {[lindex $product 0] / ($conductance * [dict get $shaper gain])}]
    }
    set rs [expr {[dict get $shaper gain] / $pole_zero_ratio}]
    set cs [expr {[dict get $shaper tau] / $rs}]

    # inverting gm-c stages
    set first [pole [ratio $low s1 sh] [ratio $high s1 sh]]
    set second [pole [ratio $low s2 s1] [ratio $high s2 s1]]
    set gain1 [expr {-[dict get $first gain]}]
    set gain2 [expr {-[dict get $second gain]}]

    # follower
    set follower [lindex [divide [dict get $low out] [dict get $low s2]] 0]

    # The restorer makes a high pass j w tau / (1 + j w tau) of the stages' gain.
    set point [sample $response $restore_hz]
    lassign [divide [divide [dict get $point s2] [dict get $point sh]] [list [expr {$gain1 * $gain2}] 0]] re im
    lassign [divide {1 0} [list $re $im]] - inverse
    if {$inverse >= 0} {
        error "the second stage shows no baseline restorer at $restore_hz Hz"
    }
    set restore [expr {-1.0 / ([dict get $point omega] * $inverse)}]

    foreach {name value} [list csa_gain $csa_gain csa_tau $csa_tau cf $cf conductance $conductance \
        rs $rs cs $cs gain1 $gain1 gain2 $gain2 follower $follower match $match] {
        if {$value <= 0} {
            error "$path gives a $name of $value, which no working stage has"
        }
    }
    dict create csa_gain $csa_gain csa_tau $csa_tau cf $cf conductance $conductance \
        rs $rs cs $cs delay_shaper [dict get $shaper delay] \
        gain1 $gain1 tau1 [dict get $first tau] delay1 [dict get $first delay] \
        gain2 $gain2 tau2 [dict get $second tau] delay2 [dict get $second delay] \
        follower $follower restore_tau $restore pole_zero_match $match
}

# Mf's current I + offset = isat (exp(V / (m Ut)) - 1), least squares in isat and offset at each m.
proc fit::feedback {path celsius} {
    lassign [waveform::columns $path {i-sweep voltage}] currents voltages
    if {[llength $currents] < 4} {
        error "$path holds too few points for the feedback law"
    }
    set thermal [thermal_voltage $celsius]
    set best {}
    for {set step 0} {$step <= 1500} {incr step} {
        set slope [expr {0.8 + 0.001 * $step}]
        set sx 0.0
        set sxx 0.0
        set sy 0.0
        set sxy 0.0
        set count 0
        foreach current $currents voltage $voltages {
            set x [expr {exp($voltage / ($slope * $thermal)) - 1}]
            set sx [expr {$sx + $x}]
            set sxx [expr {$sxx + $x * $x}]
            set sy [expr {$sy + $current}]
            set sxy [expr {$sxy + $x * $current}]
            incr count
        }
        set determinant [expr {$count * $sxx - $sx * $sx}]
        set isat [expr {($count * $sxy - $sx * $sy) / $determinant}]
        set offset [expr {($sxx * $sy - $sx * $sxy) / $determinant}]
        set residue 0.0
        foreach current $currents voltage $voltages {
            set error [expr {$isat * (exp($voltage / ($slope * $thermal)) - 1) + $offset - $current}]
            set residue [expr {$residue + $error * $error}]
        }
        if {$best eq {} || $residue < [lindex $best 0]} {
            set best [list $residue $slope $isat $offset]
        }
    }
    lassign $best residue slope isat offset
    if {$isat <= 0} {
        error "$path gives no positive saturation current"
    }
    if {$slope <= 0.8 || $slope >= 2.3} {
        error "$path puts the slope factor at the edge of its search, $slope"
    }
    dict create isat $isat slope_voltage [expr {$slope * $thermal}] \
        offset_current [expr {-$offset}] rms_error [expr {sqrt($residue / [llength $currents])}]
}

# A unit's current I = Imax tanh(gm x / Imax) gives its limit Imax / gm in input volts, read at the
# most positive input, the side that a pulse drives.
proc fit::limit {path} {
    lassign [waveform::columns $path {v-sweep current}] inputs currents
    set zero [lsearch -sorted -real -bisect $inputs 0]
    if {$zero < 0 || $zero >= [llength $inputs] - 1} {
        error "$path does not sweep through zero"
    }
    lassign [lrange $inputs $zero $zero+1] x0 x1
    lassign [lrange $currents $zero $zero+1] i0 i1
    set gm [expr {($i1 - $i0) / ($x1 - $x0)}]
    set top [lindex $inputs end]
    set current [expr {[lindex $currents end] - ($i0 - $gm * $x0)}]
    if {$gm <= 0 || $top <= 0 || $current <= 0} {
        error "$path shows no transconductance on its positive side"
    }

    # bisection on the compression tanh(y) / y
    set wanted [expr {$current / ($gm * $top)}]
    if {$wanted >= 1} {
        error "$path shows no compression at [expr {$top}] V"
    }
    set low 1e-9
    set high 50.0
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {tanh($middle) / $middle > $wanted} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {$top / (0.5 * ($low + $high))}
}

# The follower is taken as out = w ln(1 + exp(y / w)) of its straight line y, the tangent at its input's
# rest level. At the input where the tangent reaches zero, out is w ln 2.
proc fit::floor {path level} {
    lassign [waveform::columns $path {v-sweep output}] inputs outputs
    set index [lsearch -sorted -real -bisect $inputs $level]
    if {$index < 1 || $index >= [llength $inputs] - 1} {
        error "$path does not sweep through the rest level of [format %.4g $level] V"
    }
    lassign [lrange $inputs $index-1 $index+1] x0 - x2
    lassign [lrange $outputs $index-1 $index+1] y0 - y2
    set gain [expr {($y2 - $y0) / ($x2 - $x0)}]
    set rest [waveform::at $inputs $outputs $level]
    if {$gain <= 0 || $rest <= 0} {
        error "$path shows no follower at its rest level"
    }
    set foot [expr {$level - $rest / $gain}]
    if {$foot <= [lindex $inputs 0]} {
        error "$path does not reach the foot of the follower's line at [format %.4g $foot] V"
    }
    set width [expr {[waveform::at $inputs $outputs $foot] / log(2)}]
    if {$width <= 0} {
        error "$path gives no floor width"
    }
    return $width
}

proc fit::levels {path} {
    set text [waveform::text $path]
    set levels [dict create]
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line - name value]} {
            error "$path has a line that is no level: $line"
        }
        dict set levels $name [waveform::number $value]
    }
    foreach name {va vb s2 out supply} {
        if {![dict exists $levels $name]} {
            error "$path gives no $name"
        }
    }
    return $levels
}

# instance parameters of the model from the fits of both ranges
proc fit::parameters {feedback limits levels ranges floor} {
    lassign $ranges slow fast
    set follower [dict get $slow follower]
    set parameters [dict create \
        va [dict get $levels va] \
        csa_gain_2us [dict get $slow csa_gain] csa_gain_0p5us [dict get $fast csa_gain] \
        csa_tau_2us [dict get $slow csa_tau] csa_tau_0p5us [dict get $fast csa_tau] \
        cf_2us [dict get $slow cf] cf_0p5us [dict get $fast cf] \
        isat [dict get $feedback isat] slope_voltage [dict get $feedback slope_voltage] \
        pole_zero_match [dict get $slow pole_zero_match] \
        rs_2us [dict get $slow rs] rs_0p5us [dict get $fast rs] \
        cs_2us [dict get $slow cs] cs_0p5us [dict get $fast cs] \
        delay_shaper_2us [dict get $slow delay_shaper] delay_shaper_0p5us [dict get $fast delay_shaper] \
        gain1_2us [dict get $slow gain1] gain1_0p5us [dict get $fast gain1] \
        tau1_2us [dict get $slow tau1] tau1_0p5us [dict get $fast tau1] \
        delay1_2us [dict get $slow delay1] delay1_0p5us [dict get $fast delay1] \
        gain2_2us [dict get $slow gain2] gain2_0p5us [dict get $fast gain2] \
        tau2_2us [dict get $slow tau2] tau2_0p5us [dict get $fast tau2] \
        delay2_2us [dict get $slow delay2] delay2_0p5us [dict get $fast delay2] \
        limit1_input [dict get $limits wide] limit1_load [dict get $limits wide] \
        limit2_input [dict get $limits wide] limit2_load [dict get $limits narrow] \
        vb [dict get $levels vb] \
        restore_tau [dict get $slow restore_tau] \
        follower_gain $follower \
        follower_offset [expr {$follower * [dict get $levels vb] - [dict get $levels out]}] \
        floor_width $floor \
        supply_current [dict get $levels supply]]
    return $parameters
}

proc fit::instance {parameters} {
    set lines {}
    dict for {name value} $parameters {
        lappend lines "+ $name=[format %.8g $value]"
    }
    join $lines \n
}

# model against transistors, in percent of the transistors' figure
proc fit::error_pct {model transistors} {
    if {$transistors <= 0} {
        error "a transistor amplitude of $transistors cannot be compared"
    }
    expr {100.0 * abs($model - $transistors) / $transistors}
}

# The threshold of each code from the threshold bench's log, as a line in (code + 1) by least squares
proc fit::threshold {path} {
    set heights [dict create]
    foreach {- code value} [regexp -all -line -inline {^threshold_(\d+)_mv = (\S+)$} [waveform::text $path]] {
        dict set heights $code [expr {1e-3 * [waveform::number $value]}]
    }
    set sums [dict create x 0.0 y 0.0 xx 0.0 xy 0.0]
    for {set code 0} {$code < 16} {incr code} {
        if {![dict exists $heights $code]} {
            error "$path gives no threshold for code $code"
        }
        set x [expr {$code + 1.0}]
        set y [dict get $heights $code]
        dict set sums x [expr {[dict get $sums x] + $x}]
        dict set sums y [expr {[dict get $sums y] + $y}]
        dict set sums xx [expr {[dict get $sums xx] + $x * $x}]
        dict set sums xy [expr {[dict get $sums xy] + $x * $y}]
    }
    dict with sums {
        set unit [expr {(16 * $xy - $x * $y) / (16 * $xx - $x * $x)}]
        set zero [expr {($y - $unit * $x) / 16}]
    }
    if {$unit <= 0} {
        error "$path gives a threshold that falls with the code"
    }
    dict create threshold_unit $unit threshold_zero $zero
}

