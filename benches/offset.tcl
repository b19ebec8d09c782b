source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [measure::data_file offset.dat] {time error power}]
set times [dict get $table time]
set error [dict get $table error]
set end [lindex $times end]
set window 50e-6
set start [expr {$end - $window}]
set middle [expr {$end - $window / 2}]

# a sample whose output still moves would give a wrong offset, so it fails instead
set drift [expr {[measure::mean $times $error $middle $end] - [measure::mean $times $error $start $middle]}]
if {abs($drift) > 0.1e-3} {
    error "output still moves by [expr {$drift * 1e3}] mV over the last [expr {$window * 1e6}] us"
}

measure::figure offset_mv [expr {[measure::mean $times $error $start $end] * 1e3}]
measure::figure rest_power_uw [expr {[measure::mean $times [dict get $table power] $start $end] * 1e6}]
