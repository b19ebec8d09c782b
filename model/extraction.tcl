namespace eval extraction {
    variable columns {time v(drive) v(out) v(sensep) v(load_level) i(vsupply) v(xcore.gp) v(xcore.gn) \
        v(xcore.flagp) v(xcore.flagn)}
}

# output stage: load current over the move of the output gates
proc extraction::output_gm {on off settled} {
    variable times
    variable load
    variable gp
    variable gn
    set moved 0.0
    foreach gate [list $gp $gn] {
        set moved [expr {$moved + 0.5 * abs([measure::mean $times $gate [expr {$off - $settled}] $off] \
            - [measure::mean $times $gate [expr {$on - $settled}] $on])}]
    }
    if {$moved <= 0} {
        error "the output gates did not move under the load step at $on"
    }
    return [expr {[measure::value_at $times $load [expr {$off - $settled}]] / $moved}]
}

# small signal: the 63 percent time holds both poles, the output's at 100 pF
proc extraction::small_signal_gm {edge end capacitance output_gm} {
    variable times
    variable out
    set before [measure::value_at $times $out $edge]
    set after [measure::value_at $times $out $end]
    set crossing [measure::crossing $times $out $edge [expr {$before + 0.632 * ($after - $before)}] \
        [expr {$after > $before ? "rise" : "fall"}]]
    set gm [expr {$capacitance / ($crossing - $edge - 100e-12 / $output_gm)}]
    if {$gm <= 0} {
        error "the output pole alone is slower than the small step at $edge"
    }
    return $gm
}

# slew rate over the middle half of a 1 V step
proc extraction::slew_rate {edge direction} {
    variable times
    variable out
    set from [measure::value_at $times $out $edge]
    set to [expr {$direction eq "rise" ? $from + 1.0 : $from - 1.0}]
    set start [measure::crossing $times $out $edge [expr {$from + 0.25 * ($to - $from)}] $direction]
    set end [measure::crossing $times $out $start [expr {$from + 0.75 * ($to - $from)}] $direction]
    return [expr {0.5 / ($end - $start)}]
}

# the first of flagp falling and flagn rising through half the supply
proc extraction::flag_time {start supply} {
    variable times
    variable flagp
    variable flagn
    set found {}
    foreach {flag direction} [list $flagp fall $flagn rise] {
        if {![catch {measure::crossing $times $flag $start [expr {$supply / 2}] $direction} time]} {
            lappend found $time
        }
    }
    if {[llength $found] == 0} {
        error "no flag after $start"
    }
    return [tcl::mathfunc::min {*}$found]
}

proc extraction::extract {path capacitance supply speed} {
    variable columns
    variable times
    variable out
    variable load
    variable gp
    variable gn
    variable flagp
    variable flagn
    set table [measure::read_table $path $columns]
    foreach {key name} {times time drive v(drive) out v(out) sense v(sensep) load v(load_level) \
            current i(vsupply) gp v(xcore.gp) gn v(xcore.gn) flagp v(xcore.flagp) flagn v(xcore.flagn)} {
        set $key [dict get $table $name]
    }
    set current [lmap value $current {expr {-$value}}]

    # stimulus edges
    set edges [measure::edges $times $drive]
    if {[llength $edges] != 6} {
        error "expected six input steps, found [llength $edges]"
    }
    lassign $edges small_step rise_idle fall_idle small_held rise_held fall_held
    set sense_edges [measure::edges $times $sense 1e-6 1e-6]
    if {[llength $sense_edges] != 3} {
        error "expected the sense pairs held apart, released and swept, found [llength $sense_edges] edges"
    }
    lassign $sense_edges sense_on release sweep
    set load_edges [measure::edges $times $load 1e-9]
    if {[llength $load_edges] != 4} {
        error "expected two load steps on and off, found [llength $load_edges] edges"
    }
    lassign $load_edges load_on load_off load_held_on load_held_off
    set settled [expr {$speed > 0.5 ? 2e-6 : 10e-6}]

    # loop at rest and with the boost held
    set gm_output [output_gm $load_on $load_off $settled]
    set gm [small_signal_gm $small_step $load_on $capacitance $gm_output]
    set slew_idle [expr {0.5 * ([slew_rate $rise_idle rise] + [slew_rate $fall_idle fall])}]
    set slew_held [expr {0.5 * ([slew_rate $rise_held rise] + [slew_rate $fall_held fall])}]
    set boost_output [expr {[output_gm $load_held_on $load_held_off [expr {$settled / 2}]] / $gm_output}]
    set held_gm [small_signal_gm $small_held $rise_held $capacitance [expr {$gm_output * $boost_output}]]

    # boost: supply current over its rest, attack to 63 percent of the held excess, decay to 1/e of it
    set flag [flag_time $sense_on $supply]
    set rest [measure::mean $times $current [expr {$sense_on - $settled}] $sense_on]
    set held [measure::mean $times $current [expr {$rise_held - $settled}] $rise_held]
    if {$held <= 1.2 * $rest} {
        error [format "held sense pairs raise the supply current only from %.3g to %.3g A" $rest $held]
    }
    set attack [expr {[measure::crossing $times $current $flag [expr {$rest + 0.632 * ($held - $rest)}] rise] - $flag}]
    set released [measure::mean $times $current [expr {$release - $settled}] $release]
    set decay [expr {[measure::crossing $times $current $release \
        [expr {$rest + ($released - $rest) / exp(1)}] fall] - $release}]

    # dead zone: sense imbalance at the first flag of the slow sweep
    set dead_zone [expr {[measure::value_at $times $sense [flag_time $sweep $supply]] \
        - [measure::value_at $times $sense $sweep]}]

    return [dict create gm $gm tail [expr {$slew_idle * $capacitance}] boost [expr {$slew_held / $slew_idle}] \
        boost_gm [expr {$held_gm / $gm}] dead_zone $dead_zone delay [expr {$flag - $sense_on}] \
        attack $attack decay $decay gm_output $gm_output boost_output $boost_output]
}
