source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [measure::data_file toggle.dat] {time v(speed_drive) v(inp) v(out)}]
set times [dict get $table time]
set speed [dict get $table v(speed_drive)]
set out [dict get $table v(out)]

set edges [measure::edges $times $speed]
if {[llength $edges] != 2} {
    error "expected a change to fast and one back, found [llength $edges] edges"
}
lassign $edges to_fast to_lowpower
if {[measure::value_at $times $speed $to_lowpower] <= [measure::value_at $times $speed $to_fast]} {
    error "the first speed change is not to the fast range"
}

set end [lindex $times end]
# an output stuck away from the input shows no excursion, so each window must end at the input
set tail [expr {($to_lowpower - $to_fast) / 50}]
set input [dict get $table v(inp)]
foreach window_end [list $to_lowpower $end] {
    measure::check_rest $times $out $window_end $tail [measure::mean $times $input [expr {$window_end - $tail}] $window_end] 10e-3
}
measure::figure to_fast_mv [expr {[measure::excursion $times $out $to_fast $to_lowpower] * 1e3}]
measure::figure to_lowpower_mv [expr {[measure::excursion $times $out $to_lowpower $end] * 1e3}]
