package require tcltest
namespace import ::tcltest::*
configure {*}$argv
configure -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] atrestboost-tests-[pid]]

set root [file dirname [file dirname [file normalize [info script]]]]

proc write_table {path names columns} {
    set channel [open $path w]
    puts $channel " [join $names { }]"
    set count [llength [lindex $columns 0]]
    for {set i 0} {$i < $count} {incr i} {
        set row {}
        foreach column $columns {
            lappend row [format %.10e [lindex $column $i]]
        }
        puts $channel " [join $row { }]"
    }
    close $channel
}

# runs a post script on a run folder; returns its exit code and output
proc post {bench directory {folder benches}} {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $directory
    set code [catch {exec tclsh [file join $::root $folder $bench.tcl] 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    return [list $code $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no figure $name in: $output"
    }
    return $value
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc grid {end step} {
    set times {}
    set count [expr {int(round($end / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend times [expr {$i * $step}]
    }
    return $times
}

# the last column, the output, held at one level
proc stick_output {path level} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set kept [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        lappend kept " [join [lreplace $line end end [format %.10e $level]] { }]"
    }
    set channel [open $path w]
    puts $channel [join $kept \n]
    close $channel
}

# a regulated operating point, idle or with the boost held
proc operating_point {directory boosted} {
    set channel [open [file join $directory op.dat] w]
    puts $channel "out 1.6501 inp 1.65 flagp 3.3 flagn [expr {$boosted ? 3.3 : 0.0}] vdd 3.3 supply_ua 4.1 speed 0"
    close $channel
}

# settle: rise with 1 us, fall with 2 us

proc settle_data {path} {
    set times [grid 250e-6 20e-9]
    set drive {}
    set out {}
    set i 0
    foreach time $times {
        if {$i <= 2500} {
            lappend drive 1.15
            lappend out 1.15
        } elseif {$i <= 7500} {
            lappend drive 2.15
            lappend out [expr {2.15 - exp(-($i - 2500) * 20e-9 / 1e-6)}]
        } else {
            lappend drive 1.15
            lappend out [expr {1.15 + exp(-($i - 7500) * 20e-9 / 2e-6)}]
        }
        incr i
    }
    write_table $path {time v(drive) v(out)} [list $times $drive $out]
}

test settle-1.1 {rise and fall each from its own edge} -setup {
    set directory [makeDirectory run]
    settle_data [file join $directory settle.dat]
} -body {
    lassign [post settle $directory] code output
    list $code [near [figure $output rise_us] [expr {log(500)}] 0.002] \
        [near [figure $output fall_us] [expr {2 * log(500)}] 0.002]
} -cleanup {
    removeDirectory run
} -result {0 1 1}

test settle-1.2 {no data file} -setup {
    set directory [makeDirectory run]
} -body {
    lassign [post settle $directory] code output
    list $code [string match "*the run wrote no settle.dat*" $output] [regexp -line {^\w+ = } $output]
} -cleanup {
    removeDirectory run
} -result {1 1 0}

test settle-1.3 {garbled data file} -setup {
    set directory [makeDirectory run]
    file copy [file join $root tests cases garbled.dat] [file join $directory settle.dat]
} -body {
    lindex [post settle $directory] 0
} -cleanup {
    removeDirectory run
} -result 1

test settle-1.4 {stuck output} -setup {
    set directory [makeDirectory run]
    settle_data [file join $directory settle.dat]
    stick_output [file join $directory settle.dat] 0.2
} -body {
    lassign [post settle $directory] code output
    list $code [string match "*output rests at 0.2000 V*" $output] [regexp -line {^\w+ = } $output]
} -cleanup {
    removeDirectory run
} -result {1 1 0}

# wakeup: 36 input steps of 10 mV and two kicks of 100 mV, one slow step

proc wakeup_data {path slow} {
    set dwell 20e-6
    set times [grid [expr {20e-6 + 38 * $dwell}] 20e-9]
    set drive {}
    set kick {}
    set out {}
    foreach time $times {
        set step [expr {int(floor(($time - 20e-6) / $dwell - 1e-9)) + 1}]
        set since [expr {$time - 20e-6 - ($step - 1) * $dwell}]
        set tau [expr {$step == $slow ? 2e-6 : 0.5e-6}]
        if {$step < 1} {
            lappend drive 1.65
            lappend kick 0
            lappend out 1.65
        } elseif {$step <= 36} {
            set level [expr {$step % 2 ? 1.66 : 1.65}]
            set sign [expr {$step % 2 ? 1 : -1}]
            lappend drive $level
            lappend kick 0
            lappend out [expr {$level - $sign * 0.01 * exp(-$since / $tau)}]
        } else {
            set sign [expr {$step == 37 ? 1 : -1}]
            lappend drive 1.65
            lappend kick [expr {$since < 30e-9 && $since > 0 ? $sign : 0}]
            lappend out [expr {1.65 + $sign * 0.1 * exp(-$since / $tau)}]
        }
    }
    write_table $path {time v(drive) v(kick) v(out)} [list $times $drive $kick $out]
}

test wakeup-1.1 {slow step in the middle} -setup {
    set directory [makeDirectory run]
    wakeup_data [file join $directory wakeup.dat] 7
} -body {
    lassign [post wakeup $directory] code output
    list $code [near [figure $output settle_us] [expr {2 * log(5)}] 0.05] [figure $output worst_step]
} -cleanup {
    removeDirectory run
} -result {0 1 7}

test wakeup-1.2 {slow kick at the end} -setup {
    set directory [makeDirectory run]
    wakeup_data [file join $directory wakeup.dat] 38
} -body {
    lassign [post wakeup $directory] code output
    list $code [near [figure $output settle_us] [expr {2 * log(50)}] 0.05] [figure $output worst_step]
} -cleanup {
    removeDirectory run
} -result {0 1 38}

test wakeup-1.4 {stuck output} -setup {
    set directory [makeDirectory run]
    wakeup_data [file join $directory wakeup.dat] 7
    stick_output [file join $directory wakeup.dat] 0.2
} -body {
    lassign [post wakeup $directory] code output
    list $code [string match "*output rests at 0.2000 V*" $output] [regexp -line {^\w+ = } $output]
} -cleanup {
    removeDirectory run
} -result {1 1 0}

test wakeup-1.5 {output that drifts away after a kick} -setup {
    set directory [makeDirectory run]
    wakeup_data [file join $directory wakeup.dat] 7
    set channel [open [file join $directory wakeup.dat] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set kept [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        if {[lindex $line 0] > 760e-6} {
            set line [lreplace $line end end [format %.10e [expr {[lindex $line end] + 0.05}]]]
        }
        lappend kept " [join $line { }]"
    }
    set channel [open [file join $directory wakeup.dat] w]
    puts $channel [join $kept \n]
    close $channel
} -body {
    lassign [post wakeup $directory] code output
    list $code [string match "*output rests at*" $output]
} -cleanup {
    removeDirectory run
} -result {1 1}

test wakeup-1.3 {a step missing from the run} -setup {
    set directory [makeDirectory run]
    wakeup_data [file join $directory wakeup.dat] 7
    set table [open [file join $directory wakeup.dat]]
    set lines [split [string trim [read $table]] \n]
    close $table
    set kept [lrange $lines 0 [expr {[llength $lines] * 2 / 3}]]
    set table [open [file join $directory wakeup.dat] w]
    puts $table [join $kept \n]
    close $table
} -body {
    lassign [post wakeup $directory] code output
    list $code [string match "*expected 38 steps*" $output]
} -cleanup {
    removeDirectory run
} -result {1 1}

# function: error read at the end of each stair, not in its middle

proc function_data {path worst} {
    set times [grid 1e-3 0.5e-6]
    set drive {}
    set error {}
    foreach time $times {
        set stair [expr {max(1, min(10, int(floor($time / 100e-6 - 1e-9)) + 1))}]
        set since [expr {$time - ($stair - 1) * 100e-6}]
        lappend drive [expr {0.3 + ($stair - 1) * 0.3}]
        if {$stair == $worst && $since > 90e-6} {
            lappend error -3e-3
        } elseif {$stair == 6 && abs($since - 50e-6) < 2e-6} {
            lappend error 10e-3
        } else {
            lappend error 0.1e-3
        }
    }
    write_table $path {time v(drive) error} [list $times $drive $error]
}

test function-1.1 {worst at the end of the fourth stair} -setup {
    set directory [makeDirectory run]
    function_data [file join $directory function.dat] 4
} -body {
    lassign [post function $directory] code output
    list $code [near [figure $output error_mv] 3.0 1e-6]
} -cleanup {
    removeDirectory run
} -result {0 1}

test function-1.2 {worst at the end of the last stair} -setup {
    set directory [makeDirectory run]
    function_data [file join $directory function.dat] 10
} -body {
    lassign [post function $directory] code output
    list $code [near [figure $output error_mv] 3.0 1e-6]
} -cleanup {
    removeDirectory run
} -result {0 1}

test function-1.3 {no staircase in the data} -setup {
    set directory [makeDirectory run]
    write_table [file join $directory function.dat] {time v(drive) error} {{0 1 2} {1 1 1} {0 0 0}}
} -body {
    lindex [post function $directory] 0
} -cleanup {
    removeDirectory run
} -result 1

# swing: 10 mV from ground, 20 mV from the supply

test swing-1.1 {low and high kept apart} -setup {
    set directory [makeDirectory run]
    set times [grid 450e-6 0.5e-6]
    set drive {}
    set out {}
    foreach time $times {
        if {$time <= 50e-6} {
            lappend drive 1.65
            lappend out 1.65
        } elseif {$time <= 250e-6} {
            lappend drive 0
            lappend out 0.01
        } else {
            lappend drive 3.3
            lappend out 3.28
        }
    }
    write_table [file join $directory swing.dat] {time v(drive) v(vdd) v(out)} \
        [list $times $drive [lrepeat [llength $times] 3.3] $out]
} -body {
    lassign [post swing $directory] code output
    list $code [near [figure $output low_mv] 10 1e-6] [near [figure $output high_mv] 20 1e-6]
} -cleanup {
    removeDirectory run
} -result {0 1 1}

# startup: output rises to mid-supply with 5 us

proc startup_data {path final} {
    set times [grid 250e-6 50e-9]
    set supply {}
    set out {}
    foreach time $times {
        lappend supply [expr {min(3.3, 3.3 * $time / 10e-6)}]
        lappend out [expr {$final * (1 - exp(-$time / 5e-6))}]
    }
    write_table $path {time v(vdd) v(inp) v(out)} [list $times $supply [lrepeat [llength $times] 1.65] $out]
}

test startup-1.1 {first-order start} -setup {
    set directory [makeDirectory run]
    startup_data [file join $directory startup.dat] 1.65
} -body {
    lassign [post startup $directory] code output
    list $code [near [figure $output settle_us] [expr {5 * log(825)}] 0.01]
} -cleanup {
    removeDirectory run
} -result {0 1}

test startup-1.2 {output that rests away from its input} -setup {
    set directory [makeDirectory run]
    startup_data [file join $directory startup.dat] 0.5
} -body {
    lassign [post startup $directory] code output
    list $code [string match "*output rests at*" $output]
} -cleanup {
    removeDirectory run
} -result {1 1}

# offset and rest power

proc offset_data {path drift} {
    set times [grid 300e-6 1e-6]
    set error {}
    foreach time $times {
        lappend error [expr {1.5e-3 + $drift * $time / 300e-6}]
    }
    write_table $path {time error power} [list $times $error [lrepeat [llength $times] 12e-6]]
}

test offset-1.1 {settled sample} -setup {
    set directory [makeDirectory run]
    offset_data [file join $directory offset.dat] 0
} -body {
    lassign [post offset $directory] code output
    list $code [near [figure $output offset_mv] 1.5 1e-9] [near [figure $output rest_power_uw] 12 1e-9]
} -cleanup {
    removeDirectory run
} -result {0 1 1}

test offset-1.2 {output still moving} -setup {
    set directory [makeDirectory run]
    offset_data [file join $directory offset.dat] 6e-3
} -body {
    lassign [post offset $directory] code output
    list $code [string match "*still moves*" $output]
} -cleanup {
    removeDirectory run
} -result {1 1}

# quiescent: a 200 us bump of 15 uW on 13 uW

test quiescent-1.1 {worst window over the ramp} -setup {
    set directory [makeDirectory run]
    set times [grid 10.5e-3 2e-6]
    set drive {}
    set power {}
    foreach time $times {
        lappend drive [expr {$time <= 300e-6 ? 0.3 : min(3.0, 0.3 + 2.7 * ($time - 300e-6) / 10e-3)}]
        lappend power [expr {$time > 4.9e-3 && $time < 5.5e-3 ? 15e-6 : 13e-6}]
    }
    write_table [file join $directory quiescent.dat] {time v(drive) power} [list $times $drive $power]
} -body {
    lassign [post quiescent $directory] code output
    list $code [near [figure $output power_uw] 15 1e-6]
} -cleanup {
    removeDirectory run
} -result {0 1}

# gain, stability and noise from frequency data

test gain-1.1 {flat open-loop gain} -setup {
    set directory [makeDirectory run]
    operating_point $directory 0
    write_table [file join $directory gain.dat] {frequency gain} {{1e-4 1.58e-4 2.5e-4} {101.2 101.2 101.19}}
} -body {
    lassign [post gain $directory] code output
    list $code [figure $output gain_db]
} -cleanup {
    removeDirectory run
} -result {0 101.2}

test stability-1.1 {one crossing} -setup {
    set directory [makeDirectory run]
    operating_point $directory 0
    write_table [file join $directory stability.dat] {frequency gain phase} {{1e-3 1e4 1e5} {120 20 -20} {0 -100 -140}}
    file copy [file join $root tests cases fold.dat] [file join $directory fold.dat]
} -body {
    lassign [post stability $directory] code output
    list $code [figure $output pm_deg] [figure $output fold_margin_mv]
} -cleanup {
    removeDirectory run
} -result {0 60 204.6}

test stability_boost-1.1 {return ratio of the wrong sign} -setup {
    set directory [makeDirectory run]
    operating_point $directory 1
    write_table [file join $directory stability_boost.dat] {frequency gain phase} {{1e-3 1e4 1e5} {120 20 -20} {180 80 40}}
} -body {
    lassign [post stability_boost $directory] code output
    list $code [string match "*not negative feedback*" $output]
} -cleanup {
    removeDirectory run
} -result {1 1}

test noise-1.1 {flat density} -setup {
    set directory [makeDirectory run]
    operating_point $directory 0
    write_table [file join $directory noise.dat] {frequency onoise_spectrum} {{10 1e3 1e6} {1e-7 1e-7 1e-7}}
} -body {
    lassign [post noise $directory] code output
    list $code [near [figure $output noise_uvrms] [expr {0.1 * sqrt(1e6 - 10)}] 0.01]
} -cleanup {
    removeDirectory run
} -result {0 1}

# toggle: a dip of 1.5 mV on the change to fast, a rise of 0.8 mV on the way back

proc toggle_data {path {first_up 1}} {
    set times [grid 260e-6 0.05e-6]
    set speed {}
    set out {}
    foreach time $times {
        set fast [expr {$time >= 100e-6 && $time < 160e-6}]
        lappend speed [expr {($fast == $first_up) ? 3.3 : 0.0}]
        set x [expr {($time - 100e-6) / 1e-6}]
        set y [expr {($time - 160e-6) / 1e-6}]
        set level 1.65
        if {$x > 0} {
            set level [expr {$level - 1.5e-3 * $x * exp(1 - $x)}]
        }
        if {$y > 0} {
            set level [expr {$level + 0.8e-3 * $y * exp(1 - $y)}]
        }
        lappend out $level
    }
    write_table $path {time v(speed_drive) v(inp) v(out)} [list $times $speed [lrepeat [llength $times] 1.65] $out]
}

test toggle-1.1 {dip to fast and rise back, each from its own edge} -setup {
    set directory [makeDirectory run]
    toggle_data [file join $directory toggle.dat]
} -body {
    lassign [post toggle $directory] code output
    list $code [near [figure $output to_fast_mv] 1.5 0.01] [near [figure $output to_lowpower_mv] 0.8 0.01]
} -cleanup {
    removeDirectory run
} -result {0 1 1}

test toggle-1.2 {a first change to the low-power range fails} -setup {
    set directory [makeDirectory run]
    toggle_data [file join $directory toggle.dat] 0
} -body {
    lassign [post toggle $directory] code output
    list $code [string match "*not to the fast range*" $output]
} -cleanup {
    removeDirectory run
} -result {1 1}

test toggle-1.4 {stuck output} -setup {
    set directory [makeDirectory run]
    toggle_data [file join $directory toggle.dat]
    stick_output [file join $directory toggle.dat] 0.2
} -body {
    lassign [post toggle $directory] code output
    list $code [string match "*output rests at 0.2000 V*" $output] [regexp -line {^\w+ = } $output]
} -cleanup {
    removeDirectory run
} -result {1 1 0}

test toggle-1.3 {no data file} -setup {
    set directory [makeDirectory run]
} -body {
    lassign [post toggle $directory] code output
    list $code [string match "*the run wrote no toggle.dat*" $output]
} -cleanup {
    removeDirectory run
} -result {1 1}

# release: four steps, each settling with 2 us, the supply decaying to its rest with its own time constant

proc release_data {path decays} {
    set edges {100e-6 250e-6 400e-6 550e-6}
    set levels {0.3 1.65 3.0 1.65}
    set times [grid 700e-6 0.1e-6]
    set drive {}
    set out {}
    set supply {}
    foreach time $times {
        set step [expr {$time < 100e-6 ? -1 : min(3, int(floor(($time - 100e-6) / 150e-6 + 1e-9)))}]
        if {$step < 0} {
            lappend drive 1.65
            lappend out 1.65
            lappend supply 4e-6
            continue
        }
        set since [expr {$time - [lindex $edges $step]}]
        set level [lindex $levels $step]
        set before [expr {$step == 0 ? 1.65 : [lindex $levels $step-1]}]
        lappend drive $level
        lappend out [expr {$level + ($before - $level) * exp(-$since / 2e-6)}]
        lappend supply [expr {4e-6 + 40e-6 * exp(-$since / [lindex $decays $step])}]
    }
    write_table $path {time v(drive) v(out) supply} [list $times $drive $out $supply]
}

test release-1.1 {the slow third step is the worst} -setup {
    set directory [makeDirectory run]
    release_data [file join $directory release.dat] {10e-6 10e-6 30e-6 10e-6}
} -body {
    lassign [post release $directory] code output
    set expected [expr {(30 * log(10) - 2 * log(1.35 / 2e-3))}]
    set ratio [expr {$expected / (10 * log(10) - 2 * log(1.35 / 2e-3))}]
    list $code [near [figure $output release_us] $expected 0.1] [figure $output worst_step] \
        [near [figure $output rail_ratio] $ratio 0.01]
} -cleanup {
    removeDirectory run
} -result {0 1 3 1}

test release-1.2 {the slow first step is the worst} -setup {
    set directory [makeDirectory run]
    release_data [file join $directory release.dat] {30e-6 10e-6 10e-6 10e-6}
} -body {
    lassign [post release $directory] code output
    set expected [expr {(30 * log(10) - 2 * log(1.35 / 2e-3))}]
    list $code [near [figure $output release_us] $expected 0.1] [figure $output worst_step] \
        [expr {[figure $output rail_ratio] > 3}]
} -cleanup {
    removeDirectory run
} -result {0 1 1 1}

test release-1.4 {a slow step back to mid-supply is no rail excess} -setup {
    set directory [makeDirectory run]
    release_data [file join $directory release.dat] {10e-6 30e-6 10e-6 10e-6}
} -body {
    lassign [post release $directory] code output
    list $code [figure $output worst_step] [expr {[figure $output rail_ratio] < 0.4}]
} -cleanup {
    removeDirectory run
} -result {0 2 1}

test release-1.3 {stuck output} -setup {
    set directory [makeDirectory run]
    release_data [file join $directory release.dat] {10e-6 10e-6 10e-6 10e-6}
    set channel [open [file join $directory release.dat] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set kept [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        lappend kept " [join [lreplace $line 2 2 [format %.10e 1.65]] { }]"
    }
    set channel [open [file join $directory release.dat] w]
    puts $channel [join $kept \n]
    close $channel
} -body {
    lassign [post release $directory] code output
    list $code [string match "*output rests at 1.6500 V*" $output]
} -cleanup {
    removeDirectory run
} -result {1 1}

# bias order: ibias 100 us after the supply, settling with 5 us; supply 50 us after ibias, settling with 3 us

proc bias_order_data {path {stuck 0}} {
    set times [grid 250e-6 0.1e-6]
    set columns [lrepeat 7 {}]
    foreach time $times {
        set late [expr {$time - 100e-6}]
        set early [expr {$time - 50e-6}]
        set row [list [expr {$late < 0 ? 2e-9 : 4e-6}] \
            [expr {$late < 0 ? 0 : min(250e-9, 250e-9 * $late / 10e-6)}] \
            [expr {$late < 0 || $stuck ? 0 : 1.65 * (1 - exp(-$late / 5e-6))}] 1.65 \
            [expr {$early < 0 ? 0 : min(3.3, 3.3 * $early / 10e-6)}] \
            [expr {$early < 0 ? 0 : 1.65 * (1 - exp(-$early / 3e-6))}] \
            [expr {$early < 0 ? 0 : min(1.65, 1.65 * $early / 10e-6)}]]
        for {set i 0} {$i < 7} {incr i} {
            lset columns $i end+1 [lindex $row $i]
        }
    }
    write_table $path {time supply_late bias_late v(out_late) v(inp_late) v(vdd_early) v(out_early) v(inp_early)} \
        [linsert $columns 0 $times]
}

test bias_order-1.1 {known current and settling in both orders} -setup {
    set directory [makeDirectory run]
    bias_order_data [file join $directory bias_order.dat]
} -body {
    lassign [post bias_order $directory] code output
    list $code [near [figure $output absent_ua] 0.002 1e-6] \
        [near [figure $output late_us] [expr {5 * log(825)}] 0.05] \
        [near [figure $output early_us] [expr {3 * log(825)}] 0.05]
} -cleanup {
    removeDirectory run
} -result {0 1 1 1}

test bias_order-1.2 {an output that never comes up fails} -setup {
    set directory [makeDirectory run]
    bias_order_data [file join $directory bias_order.dat] 1
} -body {
    lassign [post bias_order $directory] code output
    list $code [string match "*output rests at 0.0000 V*" $output] [regexp -line {^\w+ = } $output]
} -cleanup {
    removeDirectory run
} -result {1 1 0}

test bias_order-1.3 {garbled data file} -setup {
    set directory [makeDirectory run]
    file copy [file join $root tests cases garbled.dat] [file join $directory bias_order.dat]
} -body {
    lindex [post bias_order $directory] 0
} -cleanup {
    removeDirectory run
} -result 1

# operating point of the ac benches

test operating_point-2.1 {the stability post fails on a false point} -setup {
    set directory [makeDirectory run]
    set channel [open [file join $directory op.dat] w]
    puts $channel "out 2.86 inp 1.8 flagp 3.3 flagn 3.3 vdd 3.6 supply_ua 40 speed 0"
    close $channel
    file copy [file join $root tests cases table.dat] [file join $directory stability.dat]
} -body {
    lassign [post stability $directory] code output
    list $code [string match "*does not regulate*" $output] [regexp -line {^pm_deg = } $output]
} -cleanup {
    removeDirectory run
} -result {1 1 0}

test operating_point-2.2 {the gain post fails without its operating point} -setup {
    set directory [makeDirectory run]
} -body {
    lassign [post gain $directory] code output
    list $code [string match "*the run wrote no op.dat*" $output]
} -cleanup {
    removeDirectory run
} -result {1 1}

# core at rest: output at its input, 4 uA drawn

proc core_rest_data {path {level 1.6502}} {
    set times [grid 400e-6 1e-6]
    set count [llength $times]
    write_table $path {time v(inp) v(out) supply} \
        [list $times [lrepeat $count 1.65] [lrepeat $count $level] [lrepeat $count 4e-6]]
}

test core_rest-1.1 {known supply current} -setup {
    set directory [makeDirectory run]
    core_rest_data [file join $directory core_rest.dat]
} -body {
    lassign [post core_rest $directory] code output
    list $code [near [figure $output supply_ua] 4 1e-6]
} -cleanup {
    removeDirectory run
} -result {0 1}

test core_rest-1.2 {output at a rail fails} -setup {
    set directory [makeDirectory run]
    core_rest_data [file join $directory core_rest.dat] 3.3
} -body {
    lassign [post core_rest $directory] code output
    list $code [string match "*output rests at 3.3000 V*" $output] [regexp -line {^\w+ = } $output]
} -cleanup {
    removeDirectory run
} -result {1 1 0}

test core_rest-1.3 {no data file} -setup {
    set directory [makeDirectory run]
} -body {
    lassign [post core_rest $directory] code output
    list $code [string match "*the run wrote no core_rest.dat*" $output]
} -cleanup {
    removeDirectory run
} -result {1 1}

# dead zone: steps of 10 to 62 mV away from 0.3 V and back, 50 us apart, settling with 2 us;
# steps of 30 mV and more draw the boost; settling counts from the last sample before each step

proc deadzone_data {path {slow {}} {count 28} {stuck 0}} {
    set rest 100e-6
    set dwell 50e-6
    set times [grid [expr {$rest + $count * $dwell}] 0.05e-6]
    set drive {}
    set out {}
    set supply {}
    foreach time $times {
        set step [expr {$time < $rest ? -1 : min($count - 1, int(floor(($time - $rest) / $dwell + 1e-9)))}]
        if {$step < 0} {
            lappend drive 0.3
            lappend out 0.3
            lappend supply 4e-6
            continue
        }
        set size [expr {(10 + 4 * ($step / 2)) * 1e-3}]
        set level [expr {$step % 2 == 0 ? 0.3 + $size : 0.3}]
        set before [expr {$step % 2 == 0 ? 0.3 : 0.3 + $size}]
        set since [expr {$time - $rest - $step * $dwell}]
        set tau [expr {$step in $slow ? 5e-6 : 2e-6}]
        lappend drive $level
        lappend out [expr {$stuck ? 0.2 : $level + ($before - $level) * exp(-$since / $tau)}]
        lappend supply [expr {$size >= 0.03 ? 4e-6 + 40e-6 * exp(-$since / 10e-6) : 4e-6}]
    }
    write_table $path {time v(drive) v(out) supply} [list $times $drive $out $supply]
}

test deadzone-1.1 {largest unboosted step and its settling} -setup {
    set directory [makeDirectory run]
    deadzone_data [file join $directory deadzone.dat]
} -body {
    lassign [post deadzone $directory sweeps] code output
    list $code [near [figure $output largest_unboosted_mv] 26 1e-3] \
        [near [figure $output worst_unboosted_us] [expr {2 * log(13)}] 0.1]
} -cleanup {
    removeDirectory run
} -result {0 1 1}

test deadzone-1.2 {a slow small step is the worst} -setup {
    set directory [makeDirectory run]
    deadzone_data [file join $directory deadzone.dat] {1}
} -body {
    lassign [post deadzone $directory sweeps] code output
    list $code [near [figure $output largest_unboosted_mv] 26 1e-3] \
        [near [figure $output worst_unboosted_us] [expr {5 * log(5)}] 0.1]
} -cleanup {
    removeDirectory run
} -result {0 1 1}

test deadzone-1.3 {a boosted slow step is not counted} -setup {
    set directory [makeDirectory run]
    deadzone_data [file join $directory deadzone.dat] {27}
} -body {
    lassign [post deadzone $directory sweeps] code output
    list $code [near [figure $output worst_unboosted_us] [expr {2 * log(13)}] 0.1]
} -cleanup {
    removeDirectory run
} -result {0 1}

test deadzone-1.4 {a missing step fails} -setup {
    set directory [makeDirectory run]
    deadzone_data [file join $directory deadzone.dat] {} 27
} -body {
    lassign [post deadzone $directory sweeps] code output
    list $code [string match "*expected 28 steps, found 27*" $output]
} -cleanup {
    removeDirectory run
} -result {1 1}

test deadzone-1.5 {stuck output} -setup {
    set directory [makeDirectory run]
    deadzone_data [file join $directory deadzone.dat] {} 28 1
} -body {
    lassign [post deadzone $directory sweeps] code output
    list $code [string match "*output rests at 0.2000 V*" $output] [regexp -line {^\w+ = } $output]
} -cleanup {
    removeDirectory run
} -result {1 1 0}

test deadzone-1.6 {garbled data file} -setup {
    set directory [makeDirectory run]
    file copy [file join $root tests cases garbled.dat] [file join $directory deadzone.dat]
} -body {
    lindex [post deadzone $directory sweeps] 0
} -cleanup {
    removeDirectory run
} -result 1

# hand-over: ramp from 0.3 to 3.0 V, NMOS tail off below 0.45 V, PMOS tail off above 2.75 V

proc handover_data {path {nmos 0.45} {pmos 2.75}} {
    set drive {}
    set nmos_tail {}
    set pmos_tail {}
    for {set i 0} {$i <= 2700} {incr i} {
        set level [expr {0.3 + $i * 1e-3}]
        lappend drive $level
        lappend nmos_tail [expr {50e-9 / (1 + exp(-($level - $nmos) / 0.02))}]
        lappend pmos_tail [expr {100e-9 / (1 + exp(-($pmos - $level) / 0.02))}]
    }
    set times [grid 2.7e-3 1e-6]
    write_table $path {time v(drive) nmos_tail pmos_tail} [list $times $drive $nmos_tail $pmos_tail]
}

test handover-1.1 {each tail falls to half at its own level} -setup {
    set directory [makeDirectory run]
    handover_data [file join $directory handover.dat]
} -body {
    lassign [post handover $directory sweeps] code output
    list $code [near [figure $output nmos_handover_v] 0.45 2e-3] [near [figure $output pmos_handover_v] 2.75 2e-3]
} -cleanup {
    removeDirectory run
} -result {0 1 1}

test handover-1.2 {levels moved the other way} -setup {
    set directory [makeDirectory run]
    handover_data [file join $directory handover.dat] 0.6 2.4
} -body {
    lassign [post handover $directory sweeps] code output
    list $code [near [figure $output nmos_handover_v] 0.6 2e-3] [near [figure $output pmos_handover_v] 2.4 2e-3]
} -cleanup {
    removeDirectory run
} -result {0 1 1}

test handover-1.3 {a tail that never falls fails} -setup {
    set directory [makeDirectory run]
    handover_data [file join $directory handover.dat] -1.0
} -body {
    lassign [post handover $directory sweeps] code output
    list $code [string match "*nmos tail never falls*" $output]
} -cleanup {
    removeDirectory run
} -result {1 1}

test handover-1.4 {no data file} -setup {
    set directory [makeDirectory run]
} -body {
    lassign [post handover $directory sweeps] code output
    list $code [string match "*the run wrote no handover.dat*" $output]
} -cleanup {
    removeDirectory run
} -result {1 1}

cleanupTests

file delete -force [temporaryDirectory]
