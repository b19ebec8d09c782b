source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [measure::data_file swing.dat] {time v(drive) v(vdd) v(out)}]
set times [dict get $table time]
set drive [dict get $table v(drive)]
set out [dict get $table v(out)]

set edges [measure::edges $times $drive]
if {[llength $edges] != 2} {
    error "expected a falling and a rising edge, found [llength $edges]"
}
lassign $edges fall rise
if {[measure::value_at $times $drive $rise] >= [measure::value_at $times $drive $fall]} {
    error "the first edge does not fall"
}

set end [lindex $times end]
set tail 5e-6
set low [measure::mean $times $out [expr {$rise - $tail}] $rise]
set high [measure::mean $times $out [expr {$end - $tail}] $end]
set supply [measure::mean $times [dict get $table v(vdd)] [expr {$end - $tail}] $end]
measure::figure low_mv [expr {$low * 1e3}]
measure::figure high_mv [expr {($supply - $high) * 1e3}]
