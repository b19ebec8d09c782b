source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [measure::data_file settle.dat] {time v(drive) v(out)}]
lassign [measure::step_settling [dict get $table time] [dict get $table v(drive)] [dict get $table v(out)]] \
    rise_time fall_time
measure::figure rise_us [expr {$rise_time * 1e6}]
measure::figure fall_us [expr {$fall_time * 1e6}]
