source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [measure::data_file quiescent.dat] {time v(drive) power}]
set times [dict get $table time]
set power [dict get $table power]

set edges [measure::edges $times [dict get $table v(drive)]]
if {[llength $edges] != 1} {
    error "expected one ramp, found [llength $edges] edges"
}

set worst [measure::worst_window_mean $times $power [lindex $edges 0] [lindex $times end] 200e-6]
measure::figure power_uw [expr {$worst * 1e6}]
