source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [measure::data_file core_rest.dat] {time v(inp) v(out) supply}]
set times [dict get $table time]
set end [lindex $times end]
set tail 50e-6

set input [measure::mean $times [dict get $table v(inp)] [expr {$end - $tail}] $end]
measure::check_rest $times [dict get $table v(out)] $end $tail $input 10e-3
measure::figure supply_ua [expr {[measure::mean $times [dict get $table supply] [expr {$end - $tail}] $end] * 1e6}]
