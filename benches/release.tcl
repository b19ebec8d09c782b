source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [measure::data_file release.dat] {time v(drive) v(out) supply}]
set times [dict get $table time]
set drive [dict get $table v(drive)]
set out [dict get $table v(out)]
set supply [dict get $table supply]

set edges [measure::edges $times $drive]
if {[llength $edges] != 4} {
    error "expected four steps, found [llength $edges]"
}

# the boost has let go once the supply stays within twice its rest before the first step
set rest [measure::mean $times $supply [expr {[lindex $edges 0] - 10e-6}] [lindex $edges 0]]
set ends [concat [lrange $edges 1 end] [lindex $times end]]
set delays {}
foreach start $edges end $ends {
    set tail [expr {($end - $start) / 50}]
    measure::check_rest $times $out $end $tail [measure::value_at $times $drive $end] 10e-3
    set settled [measure::settle_time $times $out $start $end 2e-3 $tail]
    set released [measure::last_above $times $supply $start $end [expr {2 * $rest}]]
    lappend delays [expr {($released - $settled) * 1e6}]
}

lassign [measure::worst_of $delays] index worst
puts [format "rest supply %.3f uA, release after settling per step: %s us" [expr {$rest * 1e6}] $delays]
measure::figure release_us $worst
measure::figure worst_step [expr {$index + 1}]

# steps 1 and 3 end at a rail, where one sense pair starves; steps 2 and 4 end at mid-supply
lassign $delays to_low from_low to_high from_high
set middle [expr {max($from_low, $from_high)}]
if {$middle <= 0} {
    error "the boost released before the output settled at mid-supply, so the steps did not boost"
}
measure::figure rail_ratio [expr {max($to_low, $to_high) / $middle}]
