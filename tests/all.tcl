set here [file dirname [file normalize [info script]]]

# known misses: one test name a line, then its reason
set misses [dict create]
set path [file join $here misses]
if {[file isfile $path]} {
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        dict set misses [lindex $line 0] [string trim [string range $line [string length [lindex $line 0]] end]]
    }
    close $channel
}

set passed 0
set failed {}
foreach file [lsort [glob -directory $here *.test]] {
    set code [catch {exec [info nameofexecutable] $file -verbose {pass error} 2>@1} output]
    set names_passed [regexp -all -inline -line {^\+\+\+\+ (\S+) PASSED} $output]
    set names_failed [regexp -all -inline -line {^==== (\S+) FAILED} $output]
    incr passed [expr {[llength $names_passed] / 2}]
    foreach {line name} $names_failed {
        lappend failed $name
    }
    # a file that stops early or counts no test is one failure of its own
    if {![regexp -line {Total\s+\d+\s+Passed\s+\d+\s+Skipped\s+\d+\s+Failed\s+\d+} $output] || $code != 0} {
        lappend failed [file tail $file]
    }
    if {[llength $names_failed] > 0 || [lindex $failed end] eq [file tail $file]} {
        puts $output
    }
}

set unexpected 0
foreach name $failed {
    if {[dict exists $misses $name]} {
        puts "known miss $name: [dict get $misses $name]"
    } else {
        puts "failed $name"
        incr unexpected
    }
}
foreach name [dict keys $misses] {
    if {$name ni $failed} {
        puts "listed miss $name now passes"
    }
}

puts "tests: $passed passed, [llength $failed] failed"
exit [expr {$unexpected > 0}]
