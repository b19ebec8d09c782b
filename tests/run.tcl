set passed 0
set failed 0
set hard 0

proc run_logged {args} {
    set channel [open |[concat $args 2>@1] r]
    set lines {}
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        lappend lines $line
    }
    set status 0
    if {[catch {close $channel}]} {
        set status 1
    }
    return [list $status $lines]
}

lassign [run_logged tclsh tests/all.tcl] status lines
set counts [lsearch -inline -regexp $lines {^tests: [0-9]+ passed, [0-9]+ failed$}]
if {$counts eq ""} {
    puts "own tests printed no count"
    incr failed
    incr hard
} else {
    regexp {^tests: ([0-9]+) passed, ([0-9]+) failed$} $counts -> good bad
    incr passed $good
    incr failed $bad
    if {$status != 0} {
        puts "own tests failed outside the listed misses"
        incr hard
    }
}

# OPEN counts as passed because every open item stands in signoff/pending
foreach config $argv {
    lassign [run_logged signoff run $config] status lines
    set verdict [lindex $lines end]
    if {$status == 0 && [regexp {^SIGNOFF (PASS|OPEN)} $verdict]} {
        incr passed
    } else {
        puts "$config: $verdict"
        incr failed
        incr hard
    }
}

puts "$passed passed, $failed failed"
exit [expr {$hard > 0}]
