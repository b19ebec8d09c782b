source [file join [file dirname [info script]] .. benches measure.tcl]

set table [measure::read_table [measure::data_file deadzone.dat] {time v(drive) v(out) supply}]
set times [dict get $table time]
set drive [dict get $table v(drive)]
set out [dict get $table v(out)]
set supply [dict get $table supply]

set edges [measure::edges $times $drive 1e-6 1e-6]
if {[llength $edges] != 28} {
    error "expected 28 steps, found [llength $edges]"
}
set rest [measure::mean $times $supply [expr {[lindex $edges 0] - 20e-6}] [lindex $edges 0]]
set ends [concat [lrange $edges 1 end] [lindex $times end]]

# a step is boosted when the supply passes twice its rest within the window
set largest 0.0
set worst 0.0
foreach start $edges end $ends {
    set tail [expr {($end - $start) / 50}]
    set size [expr {abs([measure::value_at $times $drive $end] - [measure::value_at $times $drive [expr {$start - 1e-9}]])}]
    measure::check_rest $times $out $end $tail [measure::value_at $times $drive $end] 10e-3
    set boosted [expr {[measure::last_above $times $supply $start $end [expr {2 * $rest}]] > 0}]
    set settle [expr {[measure::settle_time $times $out $start $end 2e-3 $tail] * 1e6}]
    puts [format "step %5.1f mV: %s, settles in %.2f us" [expr {$size * 1e3}] [expr {$boosted ? "boosted" : "unboosted"}] $settle]
    if {!$boosted} {
        set largest [expr {max($largest, $size * 1e3)}]
        set worst [expr {max($worst, $settle)}]
    }
}
measure::figure largest_unboosted_mv $largest
measure::figure worst_unboosted_us $worst
