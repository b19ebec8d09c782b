source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [measure::data_file settle.dat] {time v(drive) v(out)}]
set times [dict get $table time]
set drive [dict get $table v(drive)]
set out [dict get $table v(out)]

set edges [measure::edges $times $drive]
if {[llength $edges] != 2} {
    error "expected a rising and a falling edge, found [llength $edges]"
}
lassign $edges rise fall
if {[measure::value_at $times $drive $fall] <= [measure::value_at $times $drive $rise]} {
    error "the first edge does not rise"
}

set end [lindex $times end]
set tail [expr {($end - $fall) / 50}]
measure::check_rest $times $out $fall $tail [measure::value_at $times $drive $fall] 10e-3
measure::check_rest $times $out $end $tail [measure::value_at $times $drive $end] 10e-3
set rise_time [measure::settle_time $times $out $rise $fall 2e-3 $tail]
set fall_time [measure::settle_time $times $out $fall $end 2e-3 $tail]
measure::figure rise_us [expr {$rise_time * 1e6}]
measure::figure fall_us [expr {$fall_time * 1e6}]
