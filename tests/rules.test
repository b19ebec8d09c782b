package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set run [file join $root build rules cases]
set rules {
    LU.b M1.wide M1.wide10 M2.wide M2.wide10 M3.wide M3.wide10
    M4.wide M4.wide10 M5.wide M5.wide10 TM2.wide
}
set cases {}

# name, description, drawing script and its arguments, more check arguments, expected outcome
proc case {name description drawing options expected} {
    lappend ::cases [list $name $description $drawing $options $expected]
}

# substrate ties, measured from the far corner of the n+ area

case lu-1.1 {tie at 19 um} {tie 19 0} {} {0 {}}
case lu-1.2 {tie at 21 um, its near edge at 19 um} {tie 21 0} {} {1 {LU.b 1}}
case lu-1.3 {tie at 19.8 um across a corner} {tie 14 14} {} {0 {}}
case lu-1.4 {tie at 21.2 um across a corner} {tie 15 15} {} {1 {LU.b 1}}
case lu-1.5 {strip of n+ with a tie at one end} {strip} {} {1 {LU.b 1}}
case lu-1.6 {p+ inside an n-well is no tie} {well} {} {1 {LU.b 1}}

# wide lines on Metal1 to Metal5

case wide-1.1 {Metal1 neighbour at 0.23 um} {pair layers Metal1 width 0.35 gap 0.23} {} {0 {}}
case wide-1.2 {Metal1 neighbour at 0.21 um} {pair layers Metal1 width 0.35 gap 0.21} {} {1 {M1.wide 1}}
case wide-1.3 {Metal2 neighbour at 0.25 um} {pair gap 0.25} {} {0 {}}
case wide-1.4 {Metal2 neighbour at 0.23 um} {pair gap 0.23} {} {1 {M2.wide 1}}
case wide-1.5 {Metal2 neighbour at 0.22 um over a run of 0.8 um} {pair gap 0.22 run 0.8} {} {0 {}}
case wide-1.6 {Metal2 lines of 0.39 um at 0.22 um} {pair width 0.39 neighbour 0.39 gap 0.22 run 5} {} {0 {}}
case wide-1.7 {Metal3 to Metal5 neighbours at 0.23 um} {pair layers {Metal3 Metal4 Metal5} gap 0.23} {} \
    {1 {M3.wide 1 M4.wide 1 M5.wide 1}}
case wide-1.8 {Metal2 notch of 0.23 um in one wide line} {notch Metal2 0.5 0.23 3} {} {1 {M2.wide 1}}

# lines wider than 10 um, and TopMetal2

case plate-1.1 {neighbour at 0.65 um over 12 um} {pair layers {Metal1 Metal2} width 11 neighbour 0.3 gap 0.65 run 12} {} \
    {0 {}}
case plate-1.2 {neighbour at 0.55 um over 12 um} {pair layers {Metal1 Metal2} width 11 neighbour 0.3 gap 0.55 run 12} {} \
    {1 {M1.wide10 1 M2.wide10 1}}
case plate-1.3 {neighbour at 0.5 um over 9 um} {pair layers {Metal1 Metal2} width 11 neighbour 0.3 gap 0.5 run 9} {} \
    {0 {}}
case top-1.1 {TopMetal2 neighbour at 5.1 um over 60 um} {pair layers TopMetal2 width 6 neighbour 2 gap 5.1 run 60} {} \
    {0 {}}
case top-1.2 {TopMetal2 neighbour at 4.9 um over 60 um} {pair layers TopMetal2 width 6 neighbour 2 gap 4.9 run 60} {} \
    {1 {TM2.wide 1}}
case top-1.3 {TopMetal2 neighbour at 4 um over 40 um} {pair layers TopMetal2 width 6 neighbour 2 gap 4 run 40} {} \
    {0 {}}
case top-1.4 {TopMetal2 neighbour at 4.9 um inside an inductor} \
    {pair layers TopMetal2 width 6 neighbour 2 gap 4.9 run 60 cover IND} {} {0 {}}

# layouts that cannot be checked

case check-1.1 {no gds} {} {} {2 {no file *}}
case check-1.2 {gds of garbage} {garbage} {} {2 {cannot read *}}
case check-1.3 {top cell that is not in the gds} {tie 19 0} {-rd top=absent} {2 {* has no cell absent}}

# draws a case; an empty drawing leaves no file
proc draw {name drawing} {
    set path [file join $::run $name.gds]
    file delete $path
    lassign $drawing script
    if {$script eq "garbage"} {
        set channel [open $path w]
        puts $channel "no stream"
        close $channel
    } elseif {$script ne ""} {
        exec [info nameofexecutable] [file join $::root tests cases rules_$script.tcl] $path {*}[lrange $drawing 1 end]
    }
    return $path
}

# runs the check on each case and keeps exit status and output; two run at a
# time because KLayout alone takes about 2 s to start
proc check_all {} {
    set results [dict create]
    foreach {first second} $::cases {
        set running {}
        foreach case [list $first $second] {
            if {$case eq ""} {
                continue
            }
            lassign $case name description drawing options
            if {[catch {draw $name $drawing} message]} {
                dict set results $name [list draw $message]
                continue
            }
            set command [list klayout -b -r [file join $::root layout rules.drc] \
                -rd gds=[file join $::run $name.gds] -rd report=[file join $::run $name.lyrdb] {*}$options]
            lappend running $name [open |[concat $command 2>@1] r]
        }
        foreach {name channel} $running {
            set output [read $channel]
            set status 0
            if {[catch {close $channel} message options]} {
                lassign [dict get $options -errorcode] kind process code
                set status [expr {$kind eq "CHILDSTATUS" ? $code : $message}]
            }
            dict set results $name [list $status $output]
        }
    }
    return $results
}

# exit status, then the rules with violations, or the check's own message when it printed no counts
proc outcome {status output} {
    set counts [dict create]
    foreach {line name count} [regexp -all -inline -line {^rule (\S+) (\d+)$} $output] {
        if {[dict exists $counts $name]} {
            return [list $status "rule $name printed twice"]
        }
        dict set counts $name $count
    }
    if {[dict size $counts] == 0} {
        set messages {}
        foreach {line message} [regexp -all -inline -line {^rules: (.*)$} $output] {
            lappend messages $message
        }
        if {[llength $messages] == 0} {
            return [list $status [string trim $output]]
        }
        return [list $status [join $messages "; "]]
    }
    if {[lsort [dict keys $counts]] ne [lsort $::rules]} {
        return [list $status "rules printed: [dict keys $counts]"]
    }
    return [list $status [dict filter $counts value {[1-9]*}]]
}

file mkdir $run
set results [check_all]

foreach case $cases {
    lassign $case name description drawing options expected
    test $name $description -body {
        outcome {*}[dict get $results $name]
    } -match glob -result $expected
}

cleanupTests
