package require tcltest
namespace import ::tcltest::*
configure {*}$argv
configure -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] atrestboost-tests-[pid]]

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# uniform grid from start to end
proc grid {start end step} {
    set times {}
    set count [expr {int(round(($end - $start) / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend times [expr {$start + $i * $step}]
    }
    return $times
}

# first-order step from level to level + size at edge, time constant tau
proc exponential {times edge level size tau} {
    set values {}
    foreach time $times {
        if {$time <= $edge} {
            lappend values $level
        } else {
            lappend values [expr {$level + $size * (1 - exp(-($time - $edge) / $tau))}]
        }
    }
    return $values
}

# number

test number-1.1 {plain and exponent forms} {
    list [measure::number 1.5] [measure::number -2e-3] [measure::number .5]
} {1.5 -0.002 0.5}

test number-1.2 {nan is refused} -body {
    measure::number nan
} -returnCodes error -match glob -result {not a number*}

test number-1.3 {overflow is refused} -body {
    measure::number 1e400
} -returnCodes error -match glob -result {not a finite number*}

test number-1.4 {letter o for zero is refused} -body {
    measure::number 1.2O0
} -returnCodes error -match glob -result {not a number*}

# read_table

test read_table-1.1 {columns by name} {
    set table [measure::read_table [file join $cases table.dat] {time v(out)}]
    list [dict keys $table] [dict get $table v(out)] [expr {[lindex [dict get $table time] 3] == 3e-6}]
} {{time v(drive) v(out)} {1.15 1.25 1.65 2.149} 1}

test read_table-1.2 {a required column that is missing} -body {
    measure::read_table [file join $cases table.dat] {time v(inp)}
} -returnCodes error -match glob -result {*has no column v(inp)*}

test read_table-1.3 {missing file} -body {
    measure::read_table [file join $cases absent.dat]
} -returnCodes error -match glob -result {no data file*}

test read_table-1.4 {garbled number} -body {
    measure::read_table [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*row 2: not a number*}

test read_table-1.5 {ragged row} -body {
    measure::read_table [file join $cases ragged.dat]
} -returnCodes error -match glob -result {*row 2 has 1 fields for 2 names}

test read_table-1.6 {header alone} -body {
    measure::read_table [file join $cases header.dat]
} -returnCodes error -match glob -result {*fewer than two rows*}

test read_table-1.7 {empty file} -body {
    measure::read_table [file join $cases empty.dat]
} -returnCodes error -match glob -result {*fewer than two rows*}

test read_table-1.8 {a complex vector writes two columns of one name} -body {
    measure::read_table [file join $cases complex.dat]
} -returnCodes error -match glob -result {*repeats a column name*}

test read_table-1.9 {nan in the data} -body {
    measure::read_table [file join $cases nan.dat]
} -returnCodes error -match glob -result {*row 2: not a number*}

# data_file

test data_file-1.1 {file of this run} -setup {
    set directory [makeDirectory run]
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) $directory
    makeFile {} run.sp $directory
    makeFile {} settle.dat $directory
} -body {
    file tail [measure::data_file settle.dat]
} -cleanup {
    unset env(SIGNOFF_DIR)
    array set env $saved
    removeDirectory run
} -result settle.dat

test data_file-1.2 {file older than the deck} -setup {
    set directory [makeDirectory run]
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) $directory
    makeFile {} run.sp $directory
    makeFile {} settle.dat $directory
    file mtime [file join $directory settle.dat] [expr {[file mtime [file join $directory run.sp]] - 60}]
} -body {
    measure::data_file settle.dat
} -cleanup {
    unset env(SIGNOFF_DIR)
    array set env $saved
    removeDirectory run
} -returnCodes error -match glob -result {*older than the deck*}

test data_file-1.3 {file that the run did not write} -setup {
    set directory [makeDirectory run]
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) $directory
} -body {
    measure::data_file settle.dat
} -cleanup {
    unset env(SIGNOFF_DIR)
    array set env $saved
    removeDirectory run
} -returnCodes error -result {the run wrote no settle.dat}

test data_file-1.4 {no run folder} -setup {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    measure::data_file settle.dat
} -cleanup {
    array set env $saved
} -returnCodes error -result {SIGNOFF_DIR is not set}

# value_at, integrate, mean

test value_at-1.1 {linear interpolation} {
    measure::value_at {0 1 3} {0 2 6} 2.5
} 5.0

test value_at-1.2 {integer samples} {
    measure::value_at {0 2} {0 4} 1
} 2.0

test value_at-1.3 {outside the data} -body {
    measure::value_at {0 1 3} {0 2 6} 3.5
} -returnCodes error -match glob -result {*outside the data}

test value_at-1.4 {scale that does not rise} -body {
    measure::value_at {0 1 1 3} {0 2 3 6} 2
} -returnCodes error -match glob -result {scale does not rise*}

test value_at-1.5 {lengths that differ} -body {
    measure::value_at {0 1 3} {0 2} 2
} -returnCodes error -result {scale and values differ in length}

test integrate-1.1 {triangle} {
    measure::integrate {0 1 2} {0 2 0} 0 2
} 2.0

test integrate-1.2 {part of a triangle, cut between samples} {
    measure::integrate {0 1 2} {0 2 0} 0.5 1.5
} 1.5

test integrate-1.3 {empty interval} -body {
    measure::integrate {0 1 2} {0 2 0} 1 1
} -returnCodes error -match glob -result {empty interval*}

test integrate-1.4 {interval beyond the data} -body {
    measure::integrate {0 1 2} {0 2 0} 0 3
} -returnCodes error -match glob -result {*outside the data}

test mean-1.1 {mean of a ramp} {
    measure::mean {0 4} {0 4} 0 4
} 2.0

test mean-1.2 {mean of the late half of a ramp} {
    measure::mean {0 4} {0 4} 2 4
} 3.0

# worst_of

test worst_of-1.1 {largest in the middle} {
    measure::worst_of {1 5 3}
} {1 5.0}

test worst_of-1.2 {largest first} {
    measure::worst_of {5 1 3}
} {0 5.0}

test worst_of-1.3 {largest last} {
    measure::worst_of {3 1 5}
} {2 5.0}

test worst_of-1.4 {negative values} {
    measure::worst_of {-3 -1 -2}
} {1 -1.0}

test worst_of-1.5 {tie goes to the first} {
    measure::worst_of {2 4 4}
} {1 4.0}

test worst_of-1.6 {nothing to compare} -body {
    measure::worst_of {}
} -returnCodes error -result {no values to compare}

test worst_of-1.7 {garbled value} -body {
    measure::worst_of {1 x 3}
} -returnCodes error -match glob -result {not a number*}

# worst_window_mean

test worst_window_mean-1.1 {raised window late} {
    set times [grid 0 10 0.01]
    set values {}
    foreach time $times {
        lappend values [expr {$time > 5.5 && $time < 7.5 ? 3.0 : 1.0}]
    }
    near [measure::worst_window_mean $times $values 0 10 1] 3.0 1e-9
} 1

test worst_window_mean-1.2 {raised window early} {
    set times [grid 0 10 0.01]
    set values {}
    foreach time $times {
        lappend values [expr {$time > 0.5 && $time < 2.5 ? 3.0 : 1.0}]
    }
    near [measure::worst_window_mean $times $values 0 10 1] 3.0 1e-9
} 1

test worst_window_mean-1.3 {a spike is averaged over its window} {
    set times [grid 0 10 0.01]
    set values {}
    foreach time $times {
        lappend values [expr {abs($time - 4.5) < 0.005 ? 101.0 : 1.0}]
    }
    near [measure::worst_window_mean $times $values 0 10 1] 2.0 1e-9
} 1

test worst_window_mean-1.4 {width that is not positive} -body {
    measure::worst_window_mean {0 1} {1 1} 0 1 0
} -returnCodes error -result {window width must be positive}

# edges

test edges-1.1 {rise and fall of a step} {
    measure::edges {0 1 1.01 2 3 3.01 4} {0 0 1 1 1 0 0}
} {1 3}

test edges-1.2 {a 2 mV step is seen} {
    measure::edges {0 1 1.01 2} {1.65 1.65 1.652 1.652}
} 1

test edges-1.3 {a flat top splits a pulse unless the gap covers it} {
    set times {0 1 1.1 1.2 1.3 2}
    set values {0 0 1 1 0 0}
    list [measure::edges $times $values] [measure::edges $times $values 1e-6 0.5]
} {{1 1.2} 1}

test edges-1.4 {a flat signal has none} {
    measure::edges {0 1 2} {1 1 1}
} {}

# settle_time

test settle_time-1.1 {first-order rise, 1 us} {
    set times [grid 0 100e-6 10e-9]
    set values [exponential $times 10e-6 1.15 1.0 1e-6]
    near [measure::settle_time $times $values 10e-6 100e-6 2e-3 2e-6] [expr {log(500) * 1e-6}] 5e-9
} 1

test settle_time-1.2 {first-order fall, 2 us} {
    set times [grid 0 100e-6 10e-9]
    set values [exponential $times 10e-6 2.15 -1.0 2e-6]
    near [measure::settle_time $times $values 10e-6 100e-6 2e-3 2e-6] [expr {2 * log(500) * 1e-6}] 5e-9
} 1

test settle_time-1.3 {band of 1 mV takes longer than one of 2 mV} {
    set times [grid 0 100e-6 10e-9]
    set values [exponential $times 10e-6 1.15 1.0 1e-6]
    near [measure::settle_time $times $values 10e-6 100e-6 1e-3 2e-6] [expr {log(1000) * 1e-6}] 5e-9
} 1

test settle_time-1.4 {own final value, not the target} {
    near [measure::settle_time {0 1 2 3} {0 0 0.99 0.99} 1 3 0.1 0.5] [expr {0.89 / 0.99}] 1e-9
} 1

test settle_time-1.5 {late excursion after settling counts} {
    near [measure::settle_time {0 1 2 3 4 5 6} {0 0 1 1 1.5 1 1} 1 6 0.1 0.5] 3.8 1e-9
} 1

test settle_time-1.6 {never leaves the band} {
    measure::settle_time {0 1 2 3} {1 1.001 1 1} 0 3 0.002 0.5
} 0.0

test settle_time-1.7 {still moving at the end} -body {
    measure::settle_time {0 1 2 3 4} {0 0 1 2 3} 1 4 0.1 0.5
} -returnCodes error -match glob -result {not settled*}

test settle_time-1.8 {window outside the data} -body {
    measure::settle_time {0 1 2 3} {0 0 1 1} 1 5 0.1 0.5
} -returnCodes error -match glob -result {window*does not fit*}

# dc_gain

test dc_gain-1.1 {flat low end} {
    measure::dc_gain {1e-4 1e-3 1e-2} {100.0 99.99 99.5}
} 100.0

test dc_gain-1.2 {sweep that starts above the pole} -body {
    measure::dc_gain {1e-4 1e-3 1e-2} {100.0 95.0 80.0}
} -returnCodes error -match glob -result {gain moves*}

# phase_margin

proc two_pole {frequencies gain pole1 pole2} {
    set magnitude {}
    set phase {}
    foreach f $frequencies {
        set x1 [expr {$f / $pole1}]
        set x2 [expr {$f / $pole2}]
        lappend magnitude [expr {20 * log10($gain / sqrt((1 + $x1 * $x1) * (1 + $x2 * $x2)))}]
        lappend phase [expr {-(atan($x1) + atan($x2)) * 180 / acos(-1)}]
    }
    return [list $magnitude $phase]
}

test phase_margin-1.1 {two poles, second at the gain-bandwidth} {
    set frequencies {}
    for {set i 0} {$i <= 400} {incr i} {
        lappend frequencies [expr {10 ** ($i / 40.0 - 3)}]
    }
    lassign [two_pole $frequencies 1e5 1.0 1e5] magnitude phase
    set x [expr {sqrt((sqrt(5) - 1) / 2)}]
    set expected [expr {90 - atan($x) * 180 / acos(-1)}]
    near [measure::phase_margin $frequencies $magnitude $phase] $expected 0.1
} 1

test phase_margin-1.2 {second pole ten times higher} {
    set frequencies {}
    for {set i 0} {$i <= 400} {incr i} {
        lappend frequencies [expr {10 ** ($i / 40.0 - 3)}]
    }
    lassign [two_pole $frequencies 1e5 1.0 1e6] magnitude phase
    near [measure::phase_margin $frequencies $magnitude $phase] 84.3 0.2
} 1

test phase_margin-1.3 {three crossings, the worst last} {
    measure::phase_margin {1 10 100 1000 10000} {20 -1 1 -1 -20} {0 -100 -120 -140 -170}
} 50.0

test phase_margin-1.4 {three crossings, the worst first} {
    near [measure::phase_margin {1 10 100 1000 10000} {20 -1 1 -1 -20} {0 -150 -100 -90 -80}] [expr {180 - 150 * 20 / 21.0}] 1e-9
} 1

test phase_margin-1.5 {positive feedback at low frequency} -body {
    measure::phase_margin {1 10 100} {40 20 -1} {180 170 100}
} -returnCodes error -match glob -result {*not negative feedback}

test phase_margin-1.6 {no unity-gain crossing} -body {
    measure::phase_margin {1 10 100} {40 30 20} {0 -60 -90}
} -returnCodes error -result {return ratio never crosses unity gain}

# noise_rms

proc log_grid {low high per_decade} {
    set frequencies {}
    set count [expr {int(round(log10($high / $low) * $per_decade))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend frequencies [expr {$low * 10 ** ($i / double($per_decade))}]
    }
    return $frequencies
}

test noise_rms-1.1 {flat density} {
    set frequencies [log_grid 10 1e6 50]
    set density [lrepeat [llength $frequencies] 1e-7]
    near [measure::noise_rms $frequencies $density 10 1e6] [expr {1e-7 * sqrt(1e6 - 10)}] 1e-10
} 1

test noise_rms-1.2 {flicker density} {
    set frequencies [log_grid 10 1e6 50]
    set density {}
    foreach f $frequencies {
        lappend density [expr {sqrt(1e-12 / $f)}]
    }
    near [measure::noise_rms $frequencies $density 10 1e6] [expr {1e-6 * sqrt(log(1e5))}] 1e-10
} 1

test noise_rms-1.3 {density falling as 1/f, cut inside wider data} {
    set frequencies [log_grid 1 1e7 7]
    set density {}
    foreach f $frequencies {
        lappend density [expr {1e-3 / $f}]
    }
    near [measure::noise_rms $frequencies $density 10 1e6] [expr {1e-3 * sqrt(1 / 10.0 - 1 / 1e6)}] 1e-10
} 1

test noise_rms-1.4 {data that stop short} -body {
    set frequencies [log_grid 10 1e5 10]
    measure::noise_rms $frequencies [lrepeat [llength $frequencies] 1e-7] 10 1e6
} -returnCodes error -match glob -result {data span*}

test noise_rms-1.5 {negative density} -body {
    measure::noise_rms {10 100 1000} {1e-7 -1e-7 1e-7} 10 1000
} -returnCodes error -match glob -result {negative noise density*}

# figure

test figure-1.1 {name and number} -body {
    measure::figure rise_us 12.3456
} -output "rise_us = 12.35\n"

test figure-1.2 {a value that is no number} -body {
    measure::figure rise_us {}
} -returnCodes error -match glob -result {not a number*}

# least_of and read_pairs

test least_of-1.1 {smallest in the middle} {
    measure::least_of {a 0.3 b 0.1 c 0.2}
} {b 0.1}

test least_of-1.2 {smallest first, then last, so the order cannot decide} {
    list [measure::least_of {b 0.1 a 0.3}] [measure::least_of {a 0.3 b 0.1}]
} {{b 0.1} {b 0.1}}

test least_of-1.3 {a negative margin wins} {
    measure::least_of {a 0.2 b -0.05 c 0.1}
} {b -0.05}

test least_of-1.4 {tie goes to the first} {
    measure::least_of {a 0.1 b 0.1}
} {a 0.1}

test least_of-1.5 {odd list fails} -body {
    measure::least_of {a 0.1 b}
} -returnCodes error -match glob -result {expected name and value pairs*}

test least_of-1.6 {empty list fails} -body {
    measure::least_of {}
} -returnCodes error -match glob -result {expected name and value pairs*}

test least_of-1.7 {a word for a value fails} -body {
    measure::least_of {a 0.1 b none}
} -returnCodes error -match glob -result {not a number*}

test read_pairs-1.1 {fold margins of a known file} {
    set pairs [measure::read_pairs [file join $cases fold.dat]]
    list [dict size $pairs] [measure::least_of $pairs]
} {8 {fold_bottom_left 0.2046}}

test read_pairs-1.2 {missing file fails} -body {
    measure::read_pairs [file join $cases absent.dat]
} -returnCodes error -match glob -result {no data file*}

test read_pairs-1.3 {an unexpanded ngspice variable fails} -body {
    measure::read_pairs [file join $cases fold_garbled.dat]
} -returnCodes error -match glob -result {not a number*}

test read_pairs-1.4 {a name given twice fails} -body {
    measure::read_pairs [file join $cases fold_twice.dat]
} -returnCodes error -match glob -result {*names fold_bottom_left twice}

test read_pairs-1.5 {empty file fails} -body {
    measure::read_pairs [file join $cases empty.dat]
} -returnCodes error -match glob -result {*does not hold name and value pairs}

# excursion

test excursion-1.1 {dip and return, largest distance from the edge value} {
    set times [grid 0 10e-6 0.1e-6]
    set values {}
    foreach time $times {
        set x [expr {($time - 2e-6) / 1e-6}]
        lappend values [expr {$x < 0 ? 1.0 : 1.0 - 3e-3 * $x * exp(1 - $x)}]
    }
    near [measure::excursion $times $values 2e-6 [lindex $times end]] 3e-3 1e-6
} 1

test excursion-1.2 {a rise counts as much as a dip} {
    set times [grid 0 10e-6 0.1e-6]
    set values {}
    foreach time $times {
        set x [expr {($time - 2e-6) / 1e-6}]
        lappend values [expr {$x < 0 ? 1.0 : 1.0 + 2e-3 * $x * exp(1 - $x)}]
    }
    near [measure::excursion $times $values 2e-6 [lindex $times end]] 2e-3 1e-6
} 1

test excursion-1.3 {a move before the edge does not count} {
    set times [grid 0 10e-6 0.1e-6]
    set values {}
    foreach time $times {
        lappend values [expr {$time < 1e-6 ? 1.5 : 1.0}]
    }
    measure::excursion $times $values 2e-6 [lindex $times end]
} 0.0

test excursion-1.4 {window outside the data fails} -body {
    measure::excursion {0 1 2} {0 0 0} 1 3
} -returnCodes error -match glob -result {window*}

# last_above

test last_above-1.1 {decay crosses twice the rest at a known time} {
    set times [grid 0 100e-6 0.1e-6]
    set values {}
    foreach time $times {
        lappend values [expr {$time < 10e-6 ? 4e-6 : 4e-6 + 40e-6 * exp(-($time - 10e-6) / 10e-6)}]
    }
    near [measure::last_above $times $values 10e-6 [lindex $times end] 8e-6] [expr {10e-6 * log(10)}] 0.05e-6
} 1

test last_above-1.2 {a current that never falls gives the whole window} {
    measure::last_above {0 1 2 3} {5 5 5 5} 1 3 2
} 2.0

test last_above-1.3 {a current below the limit from the edge on gives zero} {
    measure::last_above {0 1 2 3} {5 1 1 1} 1 3 2
} 0.0

test last_above-1.4 {window outside the data fails} -body {
    measure::last_above {0 1 2} {0 0 0} 2 5 1
} -returnCodes error -match glob -result {window*}

# check_rest

test check_rest-1.1 {output at its drive passes and gives its level} {
    measure::check_rest {0 1 2 3 4} {1 1 1 1 1} 4 2 1.005 10e-3
} 1.0

test check_rest-1.2 {output held away from its drive fails} -body {
    measure::check_rest {0 1 2 3 4} {0.2 0.2 0.2 0.2 0.2} 4 2 1.15 10e-3
} -returnCodes error -match glob -result {output rests at 0.2000 V*}

test check_rest-1.3 {output 12 mV above its drive fails} -body {
    measure::check_rest {0 1 2 3 4} {1.162 1.162 1.162 1.162 1.162} 4 2 1.15 10e-3
} -returnCodes error -match glob -result {output rests at 1.1620 V*}

# check_operating_point

proc regulated {args} {
    dict merge {out 1.6502 inp 1.65 flagp 3.3 flagn 0.0 vdd 3.3 supply_ua 4.2 speed 0} $args
}

test operating_point-1.1 {regulated idle point passes and gives its supply current} {
    measure::check_operating_point [regulated] 0
} 4.2

test operating_point-1.2 {the false point of an ac bench fails} -body {
    measure::check_operating_point [regulated out 2.86 inp 1.80 flagn 3.3] 0
} -returnCodes error -match glob -result {*does not regulate: out 2.8600 V for inp 1.8000 V}

test operating_point-1.3 {flagp low at an idle point fails} -body {
    measure::check_operating_point [regulated flagp 0.1] 0
} -returnCodes error -match glob -result {a boost flag is on*}

test operating_point-1.4 {flagn high at an idle point fails} -body {
    measure::check_operating_point [regulated flagn 3.2] 0
} -returnCodes error -match glob -result {a boost flag is on*}

test operating_point-1.5 {no flag at a held boost fails} -body {
    measure::check_operating_point [regulated supply_ua 58] 1
} -returnCodes error -match glob -result {no boost flag is on*}

test operating_point-1.6 {held boost with a flag passes} {
    measure::check_operating_point [regulated flagn 3.3 supply_ua 58] 1
} 58

test operating_point-1.7 {low-power idle current far above its range fails} -body {
    measure::check_operating_point [regulated supply_ua 45] 0
} -returnCodes error -match glob -result {supply current 45 uA*}

test operating_point-1.8 {the same current passes in the fast range} {
    measure::check_operating_point [regulated supply_ua 45 speed 1] 0
} 45

test operating_point-1.9 {a missing value fails} -body {
    measure::check_operating_point [dict remove [regulated] flagn] 0
} -returnCodes error -result {the operating point has no flagn}

# crossing

test crossing-1.1 {a first-order rise passes 63 percent after one time constant} {
    set times [grid 0 10e-6 1e-9]
    set values [exponential $times 1e-6 1.0 0.5 0.8e-6]
    near [expr {[measure::crossing $times $values 1e-6 [expr {1.0 + 0.632 * 0.5}] rise] - 1e-6}] 0.8e-6 5e-9
} 1

test crossing-1.2 {a fall through the same level is found only when asked for a fall} -body {
    set times [grid 0 10e-6 1e-9]
    set values [exponential $times 1e-6 1.0 0.5 0.8e-6]
    measure::crossing $times $values 1e-6 1.316 fall
} -returnCodes error -result {no fall through 1.316 after 1e-6}

test crossing-1.3 {a falling step is timed from its own start} {
    set times [grid 0 10e-6 1e-9]
    set values [exponential $times 2e-6 2.0 -1.0 0.25e-6]
    near [expr {[measure::crossing $times $values 0 1.5 fall] - 2e-6}] [expr {0.25e-6 * log(2)}] 3e-9
} 1

test crossing-1.4 {the first of two passes is taken} {
    set times {0 1 2 3 4}
    measure::crossing $times {0 2 0 2 0} 0 1.0 rise
} 0.5

test crossing-1.5 {a direction other than rise or fall fails} -body {
    measure::crossing {0 1} {0 1} 0 0.5 up
} -returnCodes error -result {direction must be rise or fall, not up}

test crossing-1.6 {a start outside the data fails} -body {
    measure::crossing {0 1} {0 1} 2 0.5 rise
} -returnCodes error -result {start 2 lies outside the data}

cleanupTests

file delete -force [temporaryDirectory]
