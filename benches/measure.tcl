namespace eval measure {
    namespace export *
}

proc measure::number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "not a number: \"$text\""
    }
    set value [expr {double($text)}]
    if {abs($value) > 1e300} {
        error "not a finite number: \"$text\""
    }
    return $value
}

# ngspice wrdata with wr_singlescale and wr_vecnames: one header line of names
proc measure::read_table {path {required {}}} {
    if {![file isfile $path]} {
        error "no data file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "$path holds fewer than two rows of data"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] == 0} {
        error "$path has no header"
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$path repeats a column name (complex vectors write two columns): $names"
    }

    set columns [lrepeat [llength $names] {}]
    set row 1
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path row $row has [llength $fields] fields for [llength $names] names"
        }
        set index 0
        foreach field $fields {
            if {[catch {number $field} value]} {
                error "$path row $row: $value"
            }
            lset columns $index end+1 $value
            incr index
        }
        incr row
    }

    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    foreach name $required {
        if {![dict exists $table $name]} {
            error "$path has no column $name (it has $names)"
        }
    }
    return $table
}

# the run folder is fresh, but a rerun post must never read an old file
proc measure::data_file {name} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set path [file join $::env(SIGNOFF_DIR) $name]
    if {![file isfile $path]} {
        error "the run wrote no $name"
    }
    set deck [file join $::env(SIGNOFF_DIR) run.sp]
    if {[file isfile $deck] && [file mtime $path] < [file mtime $deck]} {
        error "$name is older than the deck of this run"
    }
    return $path
}

proc measure::check_scale {times values} {
    if {[llength $times] != [llength $values]} {
        error "scale and values differ in length"
    }
    if {[llength $times] < 2} {
        error "fewer than two points"
    }
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {$time <= $previous} {
            error "scale does not rise at $time"
        }
        set previous $time
    }
}

proc measure::value_at {times values time} {
    check_scale $times $values
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the data"
    }
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    return [expr {$v0 + ($v1 - $v0) * double($time - $t0) / ($t1 - $t0)}]
}

proc measure::integrate {times values start end} {
    check_scale $times $values
    if {$end <= $start} {
        error "empty interval $start to $end"
    }
    if {$start < [lindex $times 0] || $end > [lindex $times end]} {
        error "interval $start to $end lies outside the data"
    }
    set previous_time $start
    set previous_value [value_at $times $values $start]
    set sum 0.0
    foreach time $times value $values {
        if {$time <= $start} {
            continue
        }
        if {$time >= $end} {
            break
        }
        set sum [expr {$sum + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    set value [value_at $times $values $end]
    return [expr {$sum + 0.5 * ($value + $previous_value) * ($end - $previous_time)}]
}

proc measure::mean {times values start end} {
    return [expr {[integrate $times $values $start $end] / double($end - $start)}]
}

# largest value and its index; the first one wins a tie
proc measure::worst_of {values} {
    if {[llength $values] == 0} {
        error "no values to compare"
    }
    set index 0
    set worst [number [lindex $values 0]]
    for {set i 1} {$i < [llength $values]} {incr i} {
        set value [number [lindex $values $i]]
        if {$value > $worst} {
            set worst $value
            set index $i
        }
    }
    return [list $index $worst]
}

# smallest value of a name-value list and its name; the first one wins a tie
proc measure::least_of {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2 != 0} {
        error "expected name and value pairs, got \"$pairs\""
    }
    set least {}
    foreach {name value} $pairs {
        set value [number $value]
        if {$least eq "" || $value < [lindex $least 1]} {
            set least [list $name $value]
        }
    }
    return $least
}

# one line of name and value pairs, as ngspice's echo writes them
proc measure::read_pairs {path} {
    if {![file isfile $path]} {
        error "no data file $path"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    if {$text eq "" || [llength $text] % 2 != 0} {
        error "$path does not hold name and value pairs"
    }
    set pairs {}
    foreach {name value} $text {
        if {[dict exists $pairs $name]} {
            error "$path names $name twice"
        }
        dict set pairs $name [number $value]
    }
    return $pairs
}

proc measure::worst_window_mean {times values start end width} {
    if {$width <= 0} {
        error "window width must be positive"
    }
    set count [expr {max(1, int(floor(($end - $start) / $width)))}]
    set step [expr {double($end - $start) / $count}]
    set means {}
    for {set i 0} {$i < $count} {incr i} {
        set from [expr {$start + $i * $step}]
        lappend means [mean $times $values $from [expr {$from + $step}]]
    }
    return [lindex [worst_of $means] 1]
}

# times where a piecewise-constant stimulus starts to move after resting longer than gap
proc measure::edges {times values {threshold 1e-6} {gap 0}} {
    check_scale $times $values
    set edges {}
    set stopped {}
    for {set i 0} {$i < [llength $times] - 1} {incr i} {
        set step [expr {abs([lindex $values $i+1] - [lindex $values $i])}]
        if {$step <= $threshold} {
            continue
        }
        if {$stopped eq "" || [lindex $times $i] - $stopped > $gap} {
            lappend edges [lindex $times $i]
        }
        set stopped [lindex $times $i+1]
    }
    return $edges
}

# time from the edge to the last exit from the band around the own final value
proc measure::settle_time {times values edge end band tail} {
    check_scale $times $values
    if {$band <= 0 || $tail <= 0} {
        error "band and tail must be positive"
    }
    if {$edge < [lindex $times 0] || $end > [lindex $times end] || $end - $tail <= $edge} {
        error "window $edge to $end does not fit the data or the tail"
    }
    set final [mean $times $values [expr {$end - $tail}] $end]

    set first [lsearch -sorted -real -bisect $times $edge]
    if {[lindex $times $first] < $edge} {
        incr first
    }
    set last [lsearch -sorted -real -bisect $times $end]

    for {set i $last} {$i >= $first} {incr i -1} {
        set value [lindex $values $i]
        if {abs($value - $final) > $band} {
            if {$i == $last} {
                error "not settled within $band of $final by $end"
            }
            set limit [expr {$value > $final ? $final + $band : $final - $band}]
            set t0 [lindex $times $i]
            set t1 [lindex $times $i+1]
            set v1 [lindex $values $i+1]
            set crossing [expr {$t0 + ($t1 - $t0) * double($value - $limit) / ($value - $v1)}]
            return [expr {$crossing - $edge}]
        }
    }
    return 0.0
}

# an output that rests away from where it should has not settled, however quickly it got there
proc measure::check_rest {times values end tail expected limit} {
    set final [mean $times $values [expr {$end - $tail}] $end]
    if {abs($final - $expected) > $limit} {
        error [format "output rests at %.4f V by %.6g s, not within %.4g V of %.4f V" $final $end $limit $expected]
    }
    return $final
}

# largest distance from the value at the edge, over the edge to end
proc measure::excursion {times values edge end} {
    check_scale $times $values
    if {$edge < [lindex $times 0] || $end > [lindex $times end] || $end <= $edge} {
        error "window $edge to $end does not fit the data"
    }
    set start [value_at $times $values $edge]
    set largest 0.0
    set first [lsearch -sorted -real -bisect $times $edge]
    set last [lsearch -sorted -real -bisect $times $end]
    for {set i [expr {$first + 1}]} {$i <= $last} {incr i} {
        set largest [expr {max($largest, abs([lindex $values $i] - $start))}]
    }
    return $largest
}

# time after the edge from which values stay at or below limit until end; end if they never do
proc measure::last_above {times values edge end limit} {
    check_scale $times $values
    if {$edge < [lindex $times 0] || $end > [lindex $times end] || $end <= $edge} {
        error "window $edge to $end does not fit the data"
    }
    set first [lsearch -sorted -real -bisect $times $edge]
    set last [lsearch -sorted -real -bisect $times $end]
    if {[lindex $values $last] > $limit} {
        return [expr {double($end - $edge)}]
    }
    for {set i $last} {$i > $first} {incr i -1} {
        if {[lindex $values $i-1] > $limit} {
            set t0 [lindex $times $i-1]
            set t1 [lindex $times $i]
            set v0 [lindex $values $i-1]
            set v1 [lindex $values $i]
            return [expr {$t0 + ($t1 - $t0) * double($v0 - $limit) / ($v0 - $v1) - $edge}]
        }
    }
    return 0.0
}

# settling of a rising then a falling input step, each to 2 mV of the output's own final value;
# an output that rests more than 10 mV from its input has not settled
proc measure::step_settling {times drive out} {
    set edges [edges $times $drive]
    if {[llength $edges] != 2} {
        error "expected a rising and a falling edge, found [llength $edges]"
    }
    lassign $edges rise fall
    if {[value_at $times $drive $fall] <= [value_at $times $drive $rise]} {
        error "the first edge does not rise"
    }
    set end [lindex $times end]
    set tail [expr {($end - $fall) / 50}]
    check_rest $times $out $fall $tail [value_at $times $drive $fall] 10e-3
    check_rest $times $out $end $tail [value_at $times $drive $end] 10e-3
    return [list [settle_time $times $out $rise $fall 2e-3 $tail] [settle_time $times $out $fall $end 2e-3 $tail]]
}

# first time after start at which values pass level in the direction given, rise or fall
proc measure::crossing {times values start level direction} {
    check_scale $times $values
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    if {$start < [lindex $times 0] || $start >= [lindex $times end]} {
        error "start $start lies outside the data"
    }
    set sign [expr {$direction eq "rise" ? 1 : -1}]
    set first [lsearch -sorted -real -bisect $times $start]
    for {set i [expr {max($first, 0)}]} {$i < [llength $times] - 1} {incr i} {
        set v0 [expr {$sign * ([lindex $values $i] - $level)}]
        set v1 [expr {$sign * ([lindex $values $i+1] - $level)}]
        if {$v0 < 0 && $v1 >= 0} {
            set t0 [lindex $times $i]
            set t1 [lindex $times $i+1]
            return [expr {max($start, $t0 + ($t1 - $t0) * double(-$v0) / ($v1 - $v0))}]
        }
    }
    error "no $direction through $level after $start"
}

# a point where the loop does not regulate, or the boost sits in the wrong state, gives
# figures that mean nothing, so the bench fails on it
proc measure::check_operating_point {pairs boosted} {
    foreach name {out inp flagp flagn vdd supply_ua speed} {
        if {![dict exists $pairs $name]} {
            error "the operating point has no $name"
        }
    }
    dict with pairs {}
    if {abs($out - $inp) > 5e-3} {
        error [format "the operating point does not regulate: out %.4f V for inp %.4f V" $out $inp]
    }
    set flag_on [expr {$flagp < $vdd / 2 || $flagn > $vdd / 2}]
    if {$boosted && !$flag_on} {
        error "no boost flag is on at an operating point that holds the boost"
    }
    if {!$boosted && $flag_on} {
        error [format "a boost flag is on at the idle operating point (flagp %.3f V, flagn %.3f V)" $flagp $flagn]
    }
    set most [expr {$boosted ? 1000.0 : ($speed > 0.5 ? 100.0 : 10.0)}]
    if {$supply_ua <= 0 || $supply_ua > $most} {
        error [format "supply current %.4g uA at the operating point lies outside 0 to %g uA" $supply_ua $most]
    }
    return $supply_ua
}

# open-loop gain taken at the lowest frequency, which must lie on the flat part
proc measure::dc_gain {frequencies gain_db {flatness 0.1}} {
    check_scale $frequencies $gain_db
    set first [lindex $gain_db 0]
    set second [lindex $gain_db 1]
    if {abs($first - $second) > $flatness} {
        error "gain moves by [expr {$first - $second}] dB between the two lowest frequencies"
    }
    return $first
}

# phase margin of a return ratio, the least over every unity-gain crossing
proc measure::phase_margin {frequencies gain_db phase_deg} {
    check_scale $frequencies $gain_db
    if {[llength $phase_deg] != [llength $frequencies]} {
        error "phase and frequency differ in length"
    }
    if {abs([lindex $phase_deg 0]) > 45} {
        error "return ratio starts at [lindex $phase_deg 0] degrees, so the loop is not negative feedback"
    }
    if {[lindex $gain_db 0] <= 0} {
        error "return ratio starts below unity gain"
    }
    set margins {}
    for {set i 0} {$i < [llength $frequencies] - 1} {incr i} {
        set g0 [lindex $gain_db $i]
        set g1 [lindex $gain_db $i+1]
        if {($g0 >= 0) == ($g1 >= 0)} {
            continue
        }
        set share [expr {double($g0) / ($g0 - $g1)}]
        set p0 [lindex $phase_deg $i]
        set p1 [lindex $phase_deg $i+1]
        lappend margins [expr {180.0 + $p0 + $share * ($p1 - $p0)}]
    }
    if {[llength $margins] == 0} {
        error "return ratio never crosses unity gain"
    }
    return [tcl::mathfunc::min {*}$margins]
}

# rms over f_low to f_high of a density in V/sqrt(Hz), each segment a power law
proc measure::noise_rms {frequencies density low high} {
    check_scale $frequencies $density
    set tolerance 1e-6
    if {[lindex $frequencies 0] > $low * (1 + $tolerance) || [lindex $frequencies end] < $high * (1 - $tolerance)} {
        error "data span [lindex $frequencies 0] to [lindex $frequencies end] Hz, not $low to $high Hz"
    }
    set power 0.0
    for {set i 0} {$i < [llength $frequencies] - 1} {incr i} {
        set fa [lindex $frequencies $i]
        set fb [lindex $frequencies $i+1]
        set from [expr {max($fa, $low)}]
        set to [expr {min($fb, $high)}]
        if {$to <= $from} {
            continue
        }
        set da [lindex $density $i]
        set db [lindex $density $i+1]
        if {$da < 0 || $db < 0} {
            error "negative noise density at $fa Hz"
        }
        set sa [expr {$da * $da}]
        set sb [expr {$db * $db}]
        if {$sa == 0 || $sb == 0} {
            set sfrom [expr {$sa + ($sb - $sa) * ($from - $fa) / ($fb - $fa)}]
            set sto [expr {$sa + ($sb - $sa) * ($to - $fa) / ($fb - $fa)}]
            set power [expr {$power + 0.5 * ($sfrom + $sto) * ($to - $from)}]
            continue
        }
        set slope [expr {log($sb / $sa) / log($fb / $fa)}]
        if {abs($slope + 1) < 1e-9} {
            set power [expr {$power + $sa * $fa * log($to / $from)}]
        } else {
            set power [expr {$power + $sa * $fa / ($slope + 1) * (pow($to / $fa, $slope + 1) - pow($from / $fa, $slope + 1))}]
        }
    }
    return [expr {sqrt($power)}]
}

proc measure::figure {name value {format %.4g}} {
    puts "$name = [format $format [number $value]]"
}
