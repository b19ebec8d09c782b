set root [pwd]
if {[info exists env(SIGNOFF_DIR)]} {
    file mkdir $env(SIGNOFF_DIR)
    cd $env(SIGNOFF_DIR)
}

proc fail {message} {
    puts stderr $message
    exit 1
}

# compile
set sources [list [file join $root model atrestboost.sv] [file join $root model atrestboost_tb.sv]]
if {[catch {exec iverilog -g2012 -o atrestboost_tb.vvp {*}$sources >& compile.log}]} {
    fail "atrestboost_tb does not compile, see [file join [pwd] compile.log]"
}

# run
if {[catch {exec vvp -n atrestboost_tb.vvp >& atrestboost_tb.log}]} {
    fail "vvp failed, see [file join [pwd] atrestboost_tb.log]"
}
set channel [open atrestboost_tb.log]
set log [read $channel]
close $channel

# figures
if {![regexp -line {^failures = (\d+)$} $log -> failures] || ![regexp -line {^checks = (\d+)$} $log -> checks]} {
    fail "no 'failures =' or 'checks =' line in [file join [pwd] atrestboost_tb.log]"
}
if {$checks == 0} {
    fail "the testbench made no checks"
}
foreach line [split $log \n] {
    if {[string match FAIL* $line]} {puts stderr $line}
}
puts "failures = $failures"
puts "checks = $checks"
