package require tcltest
namespace import ::tcltest::*
configure {*}$argv
configure -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] atrestboost-tests-[pid]]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
source [file join $root model extraction.tcl]

proc near {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# first-order move from one level to the next, starting at edge
proc first_order {time edge from to tau} {
    if {$time <= $edge} {
        return $from
    }
    return [expr {$to + ($from - $to) * exp(-($time - $edge) / $tau)}]
}

# straight slew from one level to the next at rate volts a second
proc slew {time edge from to rate} {
    if {$time <= $edge} {
        return $from
    }
    set moved [expr {$rate * ($time - $edge)}]
    return [expr {$to > $from ? min($to, $from + $moved) : max($to, $from - $moved)}]
}

# the stimulus of model/parameters.sp in the fast range, with a response of known parameters:
# gm 8 pF / 0.7 us, slew 0.075 V/us idle (rise and fall given) and 0.6 V/us held, output gm 1 mS
# idle and 2 mS held, held gm 8 pF / 0.15 us, flag 0.35 us after the sense step, attack 0.15 us,
# decay 10 us, dead zone 28 mV
proc synthetic {path args} {
    set options [dict merge {rise 0.075e6 fall 0.075e6 first flagp delay 0.35e-6 rows 6} $args]
    set channel [open $path w]
    puts $channel "time v(drive) v(out) v(sensep) v(load_level) i(vsupply) v(xcore.gp) v(xcore.gn) v(xcore.flagp) v(xcore.flagn)"
    set edges {200e-6 230e-6 250e-6 278e-6 280e-6 290e-6}
    set levels {1.15 1.16 2.16 1.16 1.15 2.16 1.16}
    if {[dict get $options rows] == 5} {
        set edges [lrange $edges 0 end-1]
        set levels [lrange $levels 0 end-1]
    }
    set flag [expr {270e-6 + [dict get $options delay]}]
    for {set i 0} {$i <= 20750} {incr i} {
        set time [expr {$i * 20e-9}]
        set drive [lindex $levels 0]
        foreach edge $edges level [lrange $levels 1 end] {
            if {$time > $edge} {
                set drive $level
            }
        }
        if {$time < 230e-6} {
            set out [first_order $time 200e-6 1.15 1.16 0.8e-6]
        } elseif {$time < 250e-6} {
            set out [slew $time 230e-6 1.16 2.16 [dict get $options rise]]
        } elseif {$time < 278e-6} {
            set out [slew $time 250e-6 2.16 1.16 [dict get $options fall]]
        } elseif {$time < 280e-6} {
            set out [first_order $time 278e-6 1.16 1.15 0.2e-6]
        } elseif {$time < 290e-6} {
            set out [slew $time 280e-6 1.15 2.16 0.6e6]
        } else {
            set out [slew $time 290e-6 2.16 1.16 0.6e6]
        }
        set sense [expr {$time > 270e-6 && $time <= 300e-6 ? 2.15 : 1.15}]
        if {$time > 360e-6} {
            set sense [expr {1.15 + 2e3 * ($time - 360e-6)}]
        }
        set load [expr {($time > 210e-6 && $time <= 220e-6) || ($time > 273e-6 && $time <= 277e-6) ? 1e-6 : 0}]
        set gate [expr {$time > 210e-6 && $time <= 220e-6 ? 1e-3 : ($time > 273e-6 && $time <= 277e-6 ? 0.5e-3 : 0)}]
        if {$time <= $flag} {
            set supply 50e-6
        } elseif {$time <= 300e-6} {
            set supply [first_order $time $flag 50e-6 300e-6 0.15e-6]
        } else {
            set supply [first_order $time 300e-6 [first_order 300e-6 $flag 50e-6 300e-6 0.15e-6] 50e-6 10e-6]
        }
        set on [expr {($time > $flag && $time <= 300e-6) || $time > 374e-6}]
        set flagp [expr {$on && [dict get $options first] eq "flagp" ? 0.0 : 3.3}]
        set flagn [expr {$on && [dict get $options first] eq "flagn" ? 3.3 : 0.0}]
        puts $channel [format "%.9e %.6f %.9f %.9f %.3e %.6e %.9f %.9f %.3f %.3f" $time $drive $out $sense \
            $load [expr {-$supply}] [expr {2.6 + $gate}] [expr {0.7 + $gate}] $flagp $flagn]
    }
    close $channel
    return $path
}

set known [synthetic [makeFile {} known.dat]]

test extraction-1.1 {known small-signal and output gm} {
    set found [extraction::extract $known 8e-12 3.3 1]
    list [near [dict get $found gm] [expr {8e-12 / 0.7e-6}] 0.02] [near [dict get $found gm_output] 1e-3 0.01]
} {1 1}

test extraction-1.2 {known tail current and boost of the slew} {
    set found [extraction::extract $known 8e-12 3.3 1]
    list [near [dict get $found tail] 0.6e-6 0.01] [near [dict get $found boost] 8 0.01]
} {1 1}

test extraction-1.3 {known boost of the output gm and of the input gm} {
    set found [extraction::extract $known 8e-12 3.3 1]
    list [near [dict get $found boost_output] 2 0.01] \
        [near [dict get $found boost_gm] [expr {0.7 / 0.15}] 0.03]
} {1 1}

test extraction-1.4 {known delay, attack, decay and dead zone} {
    set found [extraction::extract $known 8e-12 3.3 1]
    list [near [dict get $found delay] 0.35e-6 0.02] [near [dict get $found attack] 0.15e-6 0.05] \
        [near [dict get $found decay] 10e-6 0.01] [near [dict get $found dead_zone] 0.028 0.02]
} {1 1 1 1}

test extraction-1.5 {rise and fall slews are averaged in either order} {
    set slow_rise [extraction::extract [synthetic [makeFile {} slow_rise.dat] rise 0.07e6 fall 0.08e6] 8e-12 3.3 1]
    set slow_fall [extraction::extract [synthetic [makeFile {} slow_fall.dat] rise 0.08e6 fall 0.07e6] 8e-12 3.3 1]
    list [near [dict get $slow_rise tail] 0.6e-6 0.01] [near [dict get $slow_fall tail] 0.6e-6 0.01]
} {1 1}

test extraction-1.6 {the first flag counts, whichever of the two it is} {
    set found [extraction::extract [synthetic [makeFile {} flagn.dat] first flagn delay 0.5e-6] 8e-12 3.3 1]
    near [dict get $found delay] 0.5e-6 0.05
} 1

test extraction-1.7 {a twice larger capacitance doubles gm and tail} {
    set found [extraction::extract $known 16e-12 3.3 1]
    list [near [dict get $found tail] 1.2e-6 0.01] [near [dict get $found gm] [expr {16e-12 / 0.7e-6}] 0.02]
} {1 1}

test extraction-1.8 {a missing input step fails} -body {
    extraction::extract [synthetic [makeFile {} five.dat] rows 5] 8e-12 3.3 1
} -returnCodes error -result {expected six input steps, found 5}

test extraction-1.9 {a missing column fails} -body {
    set path [makeFile "time v(drive)\n0 1\n1 1\n2 1" short.dat]
    extraction::extract $path 8e-12 3.3 1
} -returnCodes error -match glob -result {*has no column v(out)*}

test extraction-1.10 {a missing file fails} -body {
    extraction::extract [file join [temporaryDirectory] none.dat] 8e-12 3.3 1
} -returnCodes error -match glob -result {no data file *}

# testbench script

# a copy of the model folder in its own root, with one pattern replaced
proc model_copy {name pattern to} {
    set directory [makeDirectory $name]
    file copy [file join $::root model] $directory
    set path [file join $directory model atrestboost.sv]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regsub $pattern $text $to text]} {
        error "no '$pattern' in the model"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $directory
}

proc run_testbench {directory} {
    set code [catch {exec env SIGNOFF_DIR=[file join $directory run] tclsh model/testbench.tcl \
        << {} 2> [file join $directory stderr.txt]} output]
    return [list $code $output]
}

test testbench-1.1 {a model without its boost fails the fast steps} -setup {
    set directory [model_copy boostless {BOOST_FAST\s*=\s*[0-9.]+} {BOOST_FAST = 1.0}]
} -body {
    cd $directory
    lassign [run_testbench $directory] code output
    list $code [regexp -line {^failures = [1-9][0-9]*$} $output] [regexp -line {^checks = 37$} $output]
} -cleanup {
    cd $root
    removeDirectory boostless
} -result {0 1 1}

test testbench-1.2 {a model that does not compile fails} -setup {
    set directory [model_copy broken {endmodule\s*$} {}]
} -body {
    cd $directory
    lindex [run_testbench $directory] 0
} -cleanup {
    cd $root
    removeDirectory broken
} -result 1

cleanupTests
file delete -force [temporaryDirectory]
