source [file join [file dirname [info script]] rules_gds.tcl]
lassign $argv path dx dy

gds::open $path rules_case

# high-voltage nmos
gds::box Activ 0 0 2 1
gds::box GatPoly 0.8 -0.4 1.2 1.4
gds::box ThickGateOx -0.6 -0.6 2.6 1.6

# substrate tie, its nearest corner dx and dy from the far corner of the nmos
gds::box Activ $dx $dy [expr {$dx + 1}] [expr {$dy + 1}]
gds::box pSD [expr {$dx - 0.2}] [expr {$dy - 0.2}] [expr {$dx + 1.2}] [expr {$dy + 1.2}]
gds::box Cont [expr {$dx + 0.42}] [expr {$dy + 0.42}] [expr {$dx + 0.58}] [expr {$dy + 0.58}]

# n-well tap far from any tie
gds::box NWell -60 -5 -50 5
gds::box Activ -57 -2 -53 2

gds::close
