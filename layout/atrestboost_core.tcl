set here [file dirname [info script]]
foreach leaf {bias fcs mcs gm output} {
    source [file join $here atrestboost_$leaf.tcl]
}

namespace eval atrestboost_core {
    variable width 282.0
    variable height 283.5

    proc rect {layer x1 y1 x2 y2} {
        box $x1 $y1 $x2 $y2
        paint $layer
    }

    proc square {layer x y w h} {
        rect $layer [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
    }

    proc via3 {x y} {
        square metal4 $x $y 0.45 0.35
        square via3 $x $y 0.3 0.2
    }

    proc via4 {x y} {
        square metal4 $x $y 0.45 0.35
        square metal5 $x $y 0.45 0.35
        square via4 $x $y 0.3 0.2
    }

    # the via stack from a Metal3 pad up to the wire's layer
    proc land {x y layer} {
        via3 $x $y
        if {$layer eq "metal5"} {
            via4 $x $y
        }
    }

    # a wire of net from a pad through the points x y x y ..., on Metal4 where it runs
    # vertical and Metal5 where it runs horizontal, to a pad or to the core's edge;
    # the net's name is there for the reader only.
    proc wire {net points {end pad}} {
        set first 1
        foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
            set layer [expr {$x1 == $x2 ? "metal4" : "metal5"}]
            rect $layer [expr {min($x1, $x2) - 0.25}] [expr {min($y1, $y2) - 0.25}] \
                [expr {max($x1, $x2) + 0.25}] [expr {max($y1, $y2) + 0.25}]
            if {$first} {
                land $x1 $y1 $layer
            } else {
                via4 $x1 $y1
            }
            set first 0
        }
        if {$end eq "pad"} {
            land $x2 $y2 $layer
        }
    }

    # a ring side or a rail extension on Metal1 and Metal2
    proc supply {x1 y1 x2 y2} {
        rect metal1 $x1 $y1 $x2 $y2
        rect metal2 $x1 $y1 $x2 $y2
    }

    proc pin {name layer x1 y1 x2 y2} {
        rect $layer $x1 $y1 $x2 $y2
        label $name c $layer
        port make
    }

    # Metal3 over the inner vss ring, from a leaf's vdd rail end to the outer vdd ring
    proc bridge {span cut1 cut2} {
        rect metal3 {*}$span
        rect via2 {*}$cut1
        rect via2 {*}$cut2
    }

    proc draw {} {
        variable width
        variable height
        units microns
        snap internal
        load atrestboost_core -silent
        box -10 -10 [expr {$width + 10}] [expr {$height + 10}]
        select area
        delete
        erase *
        erase labels

        # leaves
        foreach {name cell x y} {
            xmcs atrestboost_mcs 9 9
            xfcs atrestboost_fcs 9 124
            xbias atrestboost_bias 9 152.5
            xgm atrestboost_gm 102 9
            xoutput atrestboost_output 183 9
        } {
            box $x $y $x $y
            getcell $cell child 0 0 parent $x $y
            identify $name
        }

        # supply ring
        foreach inset {0 4} {
            set right [expr {$width - $inset}]
            set top [expr {$height - $inset}]
            foreach {x1 y1 x2 y2} [list $inset $inset $right [expr {$inset + 3}] \
                                      $inset [expr {$top - 3}] $right $top \
                                      $inset $inset [expr {$inset + 3}] $top \
                                      [expr {$right - 3}] $inset $right $top] {
                supply $x1 $y1 $x2 $y2
                rect via1 [expr {$x1 + 1}] [expr {$y1 + 1}] [expr {$x2 - 1}] [expr {$y2 - 1}]
            }
        }

        # vss rails to the ring
        foreach r {{7 7 275 9} {7 9 9 11} {99 9 102 11} {180 9 183 11} {273 9 275 11}
                   {7 124 9 126} {7 152.5 9 154.5}} {
            supply {*}$r
        }

        # vdd rails to the ring
        rect metal2 7.6 119 9 121
        bridge {0.3 119.1 8.95 120.9} {0.4 119.3 2.6 120.7} {7.8 119.3 8.8 120.7}
        rect metal2 7.6 147.5 9 149.5
        bridge {0.3 147.6 8.95 149.4} {0.4 147.8 2.6 149.2} {7.8 147.8 8.8 149.2}
        rect metal2 7.6 272.5 9 274.5
        bridge {0.3 272.6 8.95 274.4} {0.4 272.8 2.6 274.2} {7.8 272.8 8.8 274.2}
        rect metal2 30 274.5 40 275.9
        bridge {30 274.8 40 283.2} {30.3 274.9 39.7 275.7} {30.3 280.9 39.7 283.1}
        rect metal2 60 274.5 70 275.9
        bridge {60 274.8 70 283.2} {60.3 274.9 69.7 275.7} {60.3 280.9 69.7 283.1}
        rect metal2 273 157 274.4 159
        bridge {273.05 157.1 281.7 158.9} {273.2 157.3 274.2 158.7} {279.4 157.3 281.6 158.7}

        # gm vdd straps
        # the gm cell's vdd rail reaches neither ring, so Metal2 straps in the gaps
        # join it to the vdd rails of the MCS and of the output stage.
        rect metal2 99.6 84 101.4 121
        rect metal2 99.6 84 102 86
        rect metal2 99 119 101.4 121
        rect metal2 180.6 84 182.4 159
        rect metal2 180 84 182.4 86
        rect metal2 180.6 157 183 159

        # mcs and fcs
        # the MCS pads lie 0.65 um apart, so each wire leaves its pad along its own row first
        wire nsense {95.6 39 95.6 35 23.7 35 23.7 156.9 18 156.9}
        via3 23.7 126.3
        wire flagn {96.25 42.5 96.25 47 30 47 30 126.3}
        wire flagp {94.95 74 44.85 74 44.85 126.3}
        wire psense {96.9 79 15 79 15 151 70.05 151 70.05 156.1}
        via3 15 140.6
        wire boost {18.2 136.1 30.2 136.1 30.2 156.9}

        # bias to gm
        wire nb {79.8 175.5 139.5 175.5 139.5 41.5 141.5 41.5}
        wire pb {79.8 182 141.5 182 141.5 47}
        wire ncas {79.8 190.5 157.52 190.5 157.52 27.6}
        wire pcas {79.8 194 173 194 173 58}

        # bias to output
        wire nab {79.8 210.5 165 210.5 165 14 228 14}
        wire pab {79.8 224.5 229 224.5 229 148.4}
        wire unbiased {79.8 165 225.5 165 225.5 151.2}

        # gm to output
        wire gp {178 68 178 146.5 185 146.5}
        wire gn {178 25.4 178 21.5 185 21.5}

        # ports
        box 0 0 $width 3
        label vdd c metal2
        port make
        box 4 4 [expr {$width - 4}] 7
        label vss c metal2
        port make
        wire inp {104.1 49 101 49 101 0.25} edge
        pin inp metal4 100.75 0 101.25 1
        wire inn {104.1 46.4 104.1 0.25} edge
        pin inn metal4 103.85 0 104.35 1
        wire sensep {69.4 39 69.4 0.25} edge
        pin sensep metal4 69.15 0 69.65 1
        wire sensen {70.05 42.5 67 42.5 67 0.25} edge
        pin sensen metal4 66.75 0 67.25 1
        wire out {270.5 84 281.75 84} edge
        pin out metal5 [expr {$width - 1}] 83.75 $width 84.25
        wire ibias {11.1 175 0.25 175} edge
        pin ibias metal5 0 174.75 1 175.25
        wire speed {11.75 211 0.25 211} edge
        pin speed metal5 0 210.75 1 211.25

        select clear
        save atrestboost_core
        gds write atrestboost_core.gds
    }
}

atrestboost_core::draw
quit -noprompt
