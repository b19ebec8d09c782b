source [file join [file dirname [info script]] rules_gds.tcl]
set path [lindex $argv 0]
set options {layers Metal2 width 0.5 neighbour 0.2 gap 0.25 run 2 cover {}}
foreach {name value} [lrange $argv 1 end] {
    if {![dict exists $options $name]} {
        error "unknown option $name"
    }
    dict set options $name $value
}
dict with options {}

gds::open $path rules_case

# a wide line and a neighbour beside it over the run
foreach layer $layers {
    gds::box $layer 0 0 [expr {$run + 4}] $width
    set y [expr {$width + $gap}]
    gds::box $layer 2 $y [expr {2 + $run}] [expr {$y + $neighbour}]
}
if {$cover ne ""} {
    gds::box $cover -1 -1 [expr {$run + 5}] [expr {$y + $neighbour + 1}]
}

gds::close
