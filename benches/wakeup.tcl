source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [measure::data_file wakeup.dat] {time v(drive) v(kick) v(out)}]
set times [dict get $table time]
set drive [dict get $table v(drive)]
set out [dict get $table v(out)]

# the deck holds 36 input steps and 2 output kicks, each kick with a flat top
set drive_edges [measure::edges $times $drive 1e-6 1e-6]
set kick_edges [measure::edges $times [dict get $table v(kick)] 1e-6 1e-6]
set edges [lsort -real [concat $drive_edges $kick_edges]]
if {[llength $edges] != 38} {
    error "expected 38 steps, found [llength $edges]"
}

set ends [concat [lrange $edges 1 end] [lindex $times end]]
# each window ends at its drive level, or after a kick at the level before it
set times_us {}
foreach start $edges end $ends {
    set tail [expr {($end - $start) / 50}]
    if {$start in $kick_edges} {
        set expected [measure::mean $times $out [expr {$start - $tail}] $start]
    } else {
        set expected [measure::value_at $times $drive $end]
    }
    measure::check_rest $times $out $end $tail $expected 10e-3
    lappend times_us [expr {[measure::settle_time $times $out $start $end 2e-3 $tail] * 1e6}]
}

lassign [measure::worst_of $times_us] index worst
set start [lindex $edges $index]
set end [lindex $ends $index]
puts [format "worst step %d at %.1f us: input %.4f V to %.4f V" [expr {$index + 1}] [expr {$start * 1e6}] \
    [measure::value_at $times $drive $start] [measure::value_at $times $drive $end]]
measure::figure settle_us $worst
measure::figure worst_step [expr {$index + 1}]
