namespace eval gds {
    variable channel
    variable layers {
        Activ {1 0} GatPoly {5 0} Cont {6 0} Metal1 {8 0} Metal2 {10 0} pSD {14 0}
        IND {27 0} Metal3 {30 0} NWell {31 0} ThickGateOx {44 0} Metal4 {50 0} Metal5 {67 0}
        TopMetal2 {134 0}
    }
}

proc gds::record {type data} {
    variable channel
    puts -nonewline $channel [binary format Su [expr {[string length $data] + 4}]][binary format H4 $type]$data
}

proc gds::text {value} {
    if {[string length $value] % 2} {
        append value \0
    }
    return $value
}

# eight-byte excess-64 real with a base-16 exponent
proc gds::real {value} {
    set exponent 0
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide(round($value * 2.0 ** 56))}]
    return [binary format c [expr {64 + $exponent}]][string range [binary format W $mantissa] 1 end]
}

# database unit 1 nm, coordinates in um
proc gds::open {path cell} {
    variable channel
    file mkdir [file dirname $path]
    set channel [::open $path wb]
    record 0002 [binary format S 600]
    record 0102 [binary format S12 [lrepeat 12 0]]
    record 0206 [text rules]
    record 0305 [real 1e-3][real 1e-9]
    record 0502 [binary format S12 [lrepeat 12 0]]
    record 0606 [text $cell]
}

proc gds::box {layer x1 y1 x2 y2} {
    variable layers
    lassign [dict get $layers $layer] number datatype
    set points {}
    foreach {x y} [list $x1 $y1 $x1 $y2 $x2 $y2 $x2 $y1 $x1 $y1] {
        lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
    }
    record 0800 {}
    record 0D02 [binary format S $number]
    record 0E02 [binary format S $datatype]
    record 1003 [binary format I* $points]
    record 1100 {}
}

proc gds::close {} {
    variable channel
    record 0700 {}
    record 0400 {}
    ::close $channel
}
