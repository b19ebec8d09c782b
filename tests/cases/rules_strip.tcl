source [file join [file dirname [info script]] rules_gds.tcl]
lassign $argv path

gds::open $path rules_case

# 30 um of n+ with a tie at one end only
gds::box Activ 0 0 30 1
gds::box ThickGateOx -0.6 -0.6 30.6 1.6
gds::box Activ -2 0 -1 1
gds::box pSD -2.2 -0.2 -0.8 1.2

gds::close
