source [file join [file dirname [info script]] measure.tcl]

set names {time supply_late bias_late v(out_late) v(inp_late) v(vdd_early) v(out_early) v(inp_early)}
set table [measure::read_table [measure::data_file bias_order.dat] $names]
set times [dict get $table time]
set end [lindex $times end]
set tail 5e-6

# supply before ibias: current while ibias is absent, then settling from its arrival
set bias_edges [measure::edges $times [dict get $table bias_late] 1e-12 1e-6]
if {[llength $bias_edges] != 1} {
    error "expected one late bias ramp, found [llength $bias_edges] edges"
}
set arrival [lindex $bias_edges 0]
set absent [measure::worst_window_mean $times [dict get $table supply_late] [expr {$arrival / 2}] $arrival [expr {$arrival / 10}]]
set out [dict get $table v(out_late)]
set input [measure::mean $times [dict get $table v(inp_late)] [expr {$end - $tail}] $end]
measure::check_rest $times $out $end $tail $input 10e-3
measure::figure absent_ua [expr {$absent * 1e6}]
measure::figure late_us [expr {[measure::settle_time $times $out $arrival $end 2e-3 $tail] * 1e6}]

# ibias before supply: settling from the supply ramp
set supply_edges [measure::edges $times [dict get $table v(vdd_early)] 1e-6 1e-6]
if {[llength $supply_edges] != 1} {
    error "expected one late supply ramp, found [llength $supply_edges] edges"
}
set out [dict get $table v(out_early)]
set input [measure::mean $times [dict get $table v(inp_early)] [expr {$end - $tail}] $end]
measure::check_rest $times $out $end $tail $input 10e-3
measure::figure early_us [expr {[measure::settle_time $times $out [lindex $supply_edges 0] $end 2e-3 $tail] * 1e6}]
