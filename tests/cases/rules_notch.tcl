source [file join [file dirname [info script]] rules_gds.tcl]
lassign $argv path layer arm gap depth

gds::open $path rules_case

# one polygon bent into a u, its arms facing over the depth
set right [expr {2 * $arm + $gap}]
gds::box $layer 0 0 $right $arm
gds::box $layer 0 0 $arm [expr {$arm + $depth}]
gds::box $layer [expr {$arm + $gap}] 0 $right [expr {$arm + $depth}]

gds::close
