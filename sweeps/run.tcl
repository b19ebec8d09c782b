# runs signoff sim jobs side by side, one ngspice thread each, and keeps each log
# usage: tclsh sweeps/run.tcl OUT JOBS_FILE, one job a line: CONFIG BENCH CORNER [NAME=VALUE;NAME=VALUE]

lassign $argv out jobs_file
if {$out eq "" || ![file isfile $jobs_file]} {
    puts stderr "usage: tclsh sweeps/run.tcl OUT JOBS_FILE"
    exit 2
}
file mkdir $out
set cores [expr {[info exists env(JOBS)] ? $env(JOBS) : [exec nproc]}]

set jobs {}
set channel [open $jobs_file r]
foreach line [split [read $channel] \n] {
    if {[string trim $line] ne "" && [string index [string trim $line] 0] ne "#"} {
        lappend jobs $line
    }
}
close $channel

proc tag {job} {
    lassign $job config bench corner at
    return [string map {= _ , _ . p ; _} "${bench}_${corner}[expr {$at eq {} ? {} : "_$at"}]"]
}

# a job that cannot run is reported and counted, never skipped
set running [dict create]
set failed 0
proc finished {channel job log} {
    global running failed out
    if {[gets $channel line] >= 0} {
        puts $log $line
        return
    }
    close $log
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} {
        incr failed
        puts "failed: $job (see [file join $out [tag $job].log])"
    } else {
        puts "done: $job"
    }
    dict unset running $channel
}

while {[llength $jobs] > 0 || [dict size $running] > 0} {
    while {[llength $jobs] > 0 && [dict size $running] < $cores} {
        set jobs [lassign $jobs job]
        lassign $job config bench corner at
        set command [list signoff sim $config $bench --corner $corner --out [file join $out [tag $job]]]
        foreach setting [split $at ";"] {
            lappend command --at $setting
        }
        set log [open [file join $out [tag $job].log] w]
        set channel [open |[concat $command [list 2>@1]] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finished $channel $job $log]
        dict set running $channel $job
    }
    vwait running
}
puts "[expr {$failed == 0 ? {all jobs ran} : "$failed jobs failed"}]; logs in $out"
exit [expr {$failed > 0}]
