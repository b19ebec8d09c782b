source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [measure::data_file startup.dat] {time v(vdd) v(inp) v(out)}]
set times [dict get $table time]
set out [dict get $table v(out)]

set edges [measure::edges $times [dict get $table v(vdd)]]
if {[llength $edges] != 1} {
    error "expected one supply ramp, found [llength $edges] edges"
}

# an output that rests away from its input has not started, however quickly it got there
set end [lindex $times end]
set tail 5e-6
set input [measure::mean $times [dict get $table v(inp)] [expr {$end - $tail}] $end]
set final [measure::mean $times $out [expr {$end - $tail}] $end]
if {abs($final - $input) > 10e-3} {
    error [format "output rests at %.4f V for an input of %.4f V" $final $input]
}

set settle [measure::settle_time $times $out [lindex $edges 0] $end 2e-3 $tail]
measure::figure settle_us [expr {$settle * 1e6}]
