source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [measure::data_file function.dat] {time v(drive) error}]
set times [dict get $table time]
set error [dict get $table error]

set edges [measure::edges $times [dict get $table v(drive)]]
if {[llength $edges] != 9} {
    error "expected 9 stairs after the first, found [llength $edges]"
}

set ends [concat $edges [lindex $times end]]
set tail [expr {([lindex $ends 1] - [lindex $ends 0]) / 50}]
set errors {}
foreach end $ends {
    lappend errors [expr {abs([measure::mean $times $error [expr {$end - $tail}] $end]) * 1e3}]
}
measure::figure error_mv [lindex [measure::worst_of $errors] 1]
