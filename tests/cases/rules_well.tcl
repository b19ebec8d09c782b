source [file join [file dirname [info script]] rules_gds.tcl]
lassign $argv path

gds::open $path rules_case

gds::box Activ 0 0 2 1
gds::box GatPoly 0.8 -0.4 1.2 1.4

# p+ inside an n-well 5 um away, a pmos and no tie
gds::box NWell 6 -1.5 12 2.5
gds::box Activ 7 0 11 1
gds::box pSD 6.8 -0.2 11.2 1.2
gds::box GatPoly 8.8 -0.4 9.2 1.4

gds::close
