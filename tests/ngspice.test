package require tcltest
namespace import ::tcltest::*
configure {*}$argv
configure -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] atrestboost-tests-[pid]]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]

test ngspice-1.1 {settling of a written first-order step} -setup {
    set directory [makeDirectory ngspice]
    set here [pwd]
    cd $directory
    exec ngspice -b [file join $root tests cases pwl.sp] >& ngspice.log
    cd $here
} -body {
    set table [measure::read_table [file join $directory pwl.dat] {time v(drive) v(out)}]
    set times [dict get $table time]
    set edges [measure::edges $times [dict get $table v(drive)]]
    set settle [measure::settle_time $times [dict get $table v(out)] [lindex $edges 0] [lindex $times end] 2e-3 1e-6]
    list $edges [expr {abs($settle - (log(500) * 1e-6 + 5e-9)) < 10e-9}]
} -cleanup {
    removeDirectory ngspice
} -result {1e-5 1}

cleanupTests
file delete -force [temporaryDirectory]
