package require tcltest
namespace import ::tcltest::*
configure {*}$argv
configure -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] atrestboost-tests-[pid]]

set root [file dirname [file dirname [file normalize [info script]]]]

# a copy of the makefile and schematics, so a planted slip never touches the project
proc copy_sources {name} {
    set directory [makeDirectory $name]
    file copy [file join $::root Makefile] [file join $::root xschem] $directory
    return $directory
}

proc make_netlist {directory cell args} {
    set code [catch {exec env {*}$args make -C $directory build/xschem/$cell.spice 2>@1} output]
    return [list $code [file exists [file join $directory build xschem $cell.spice]]]
}

test netlist-1.1 {a clean schematic gives its netlist} -setup {
    set directory [copy_sources clean]
} -body {
    make_netlist $directory atrestboost_fcs
} -cleanup {
    removeDirectory clean
} -result {0 1}

test netlist-1.2 {a mistyped device symbol fails the build} -setup {
    set directory [copy_sources mistyped]
    set path [file join $directory xschem atrestboost_bias.sch]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub {sg13g2_pr/sg13_hv_nmos\.sym} $text {sg13g2_pr/sg13_hv_nmoss.sym}]
    close $channel
} -body {
    make_netlist $directory atrestboost_bias
} -cleanup {
    removeDirectory mistyped
} -result {1 0}

test netlist-1.3 {the kit is found without PDK_ROOT} -setup {
    set directory [copy_sources default]
} -body {
    make_netlist $directory atrestboost_output -u PDK_ROOT
} -cleanup {
    removeDirectory default
} -result {0 1}

cleanupTests
file delete -force [temporaryDirectory]
