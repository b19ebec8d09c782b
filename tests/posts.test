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
proc post {bench directory} {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $directory
    set code [catch {exec tclsh [file join $::root benches $bench.tcl] 2>@1} output]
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

# wakeup: 28 input steps of 10 mV and two kicks of 100 mV, one slow step

proc wakeup_data {path slow} {
    set dwell 20e-6
    set times [grid [expr {20e-6 + 30 * $dwell}] 20e-9]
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
        } elseif {$step <= 28} {
            set level [expr {$step % 2 ? 1.66 : 1.65}]
            set sign [expr {$step % 2 ? 1 : -1}]
            lappend drive $level
            lappend kick 0
            lappend out [expr {$level - $sign * 0.01 * exp(-$since / $tau)}]
        } else {
            set sign [expr {$step == 29 ? 1 : -1}]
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
    wakeup_data [file join $directory wakeup.dat] 30
} -body {
    lassign [post wakeup $directory] code output
    list $code [near [figure $output settle_us] [expr {2 * log(50)}] 0.05] [figure $output worst_step]
} -cleanup {
    removeDirectory run
} -result {0 1 30}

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
    list $code [string match "*expected 30 steps*" $output]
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
    write_table [file join $directory gain.dat] {frequency gain} {{1e-4 1.58e-4 2.5e-4} {101.2 101.2 101.19}}
} -body {
    lassign [post gain $directory] code output
    list $code [figure $output gain_db]
} -cleanup {
    removeDirectory run
} -result {0 101.2}

test stability-1.1 {one crossing} -setup {
    set directory [makeDirectory run]
    write_table [file join $directory stability.dat] {frequency gain phase} {{1e-3 1e4 1e5} {120 20 -20} {0 -100 -140}}
} -body {
    lassign [post stability $directory] code output
    list $code [figure $output pm_deg]
} -cleanup {
    removeDirectory run
} -result {0 60}

test stability_boost-1.1 {return ratio of the wrong sign} -setup {
    set directory [makeDirectory run]
    write_table [file join $directory stability_boost.dat] {frequency gain phase} {{1e-3 1e4 1e5} {120 20 -20} {180 80 40}}
} -body {
    lassign [post stability_boost $directory] code output
    list $code [string match "*not negative feedback*" $output]
} -cleanup {
    removeDirectory run
} -result {1 1}

test noise-1.1 {flat density} -setup {
    set directory [makeDirectory run]
    write_table [file join $directory noise.dat] {frequency onoise_spectrum} {{10 1e3 1e6} {1e-7 1e-7 1e-7}}
} -body {
    lassign [post noise $directory] code output
    list $code [near [figure $output noise_uvrms] [expr {0.1 * sqrt(1e6 - 10)}] 0.01]
} -cleanup {
    removeDirectory run
} -result {0 1}

cleanupTests

file delete -force [temporaryDirectory]
