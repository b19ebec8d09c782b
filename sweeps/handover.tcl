source [file join [file dirname [info script]] .. benches measure.tcl]

set table [measure::read_table [measure::data_file handover.dat] {time v(drive) nmos_tail pmos_tail}]
set drive [dict get $table v(drive)]

# each pair hands over where its tail carries half of its mid-supply current
foreach pair {nmos pmos} {
    set tail [dict get $table ${pair}_tail]
    set middle {}
    foreach level $drive current $tail {
        if {abs($level - [lindex $drive end] / 2 - [lindex $drive 0] / 2) < 0.05} {
            lappend middle $current
        }
    }
    if {[llength $middle] == 0} {
        error "the ramp never passes mid-supply"
    }
    set half [expr {[tcl::mathop::+ {*}$middle] / [llength $middle] / 2}]
    set crossing ""
    for {set i 1} {$i < [llength $drive]} {incr i} {
        set a [lindex $tail $i-1]
        set b [lindex $tail $i]
        if {($a - $half) * ($b - $half) < 0} {
            set va [lindex $drive $i-1]
            set vb [lindex $drive $i]
            set crossing [expr {$va + ($vb - $va) * ($half - $a) / ($b - $a)}]
        }
    }
    if {$crossing eq ""} {
        error "the $pair tail never falls to half its mid-supply current"
    }
    measure::figure ${pair}_handover_v $crossing
}
