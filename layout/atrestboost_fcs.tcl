namespace eval atrestboost_fcs {
    variable width 64.0
    variable height 25.5

    proc rect {layer x1 y1 x2 y2} {
        box $x1 $y1 $x2 $y2
        paint $layer
    }

    # places a kit device with its own origin at x y
    proc device {name type x y args} {
        box 0 0 0 0
        magic::gencell sg13g2::$type $name {*}$args
        select cell $name
        set master [instance list celldef]
        delete
        getcell $master child 0 0 parent $x $y
        identify $name
    }

    proc pad {name x1 y1 x2 y2} {
        rect metal3 $x1 $y1 $x2 $y2
        label $name c metal3
        port make
    }

    proc draw {} {
        variable width
        variable height
        set units [units]
        set snap [snap]
        units microns
        snap internal
        # empty cell
        load atrestboost_fcs -silent
        box -10 -10 [expr {$width + 10}] [expr {$height + 10}]
        select area
        delete
        erase *
        erase labels

        # supply rails
        rect metal1 0 0 $width 2
        rect metal2 0 0 $width 2
        rect metal1 0 [expr {$height - 2}] $width $height
        rect metal2 0 [expr {$height - 2}] $width $height
        rect via1 0.3 1.45 [expr {$width - 0.3}] 1.85
        rect via1 0.3 [expr {$height - 0.65}] [expr {$width - 0.3}] [expr {$height - 0.25}]

        # substrate tie
        rect hvpsd 1.0 1.0 [expr {$width - 1.0}] 2.0
        rect hvpsc 1.07 1.07 [expr {$width - 1.07}] 1.93

        # nwell and its ties
        rect nwell 1.0 9.4 [expr {$width - 1.0}] [expr {$height - 1.0}]
        rect metal1 2.0 [expr {$height - 3.0}] [expr {$width - 2.0}] [expr {$height - 2.0}]
        rect hvnsd 2.0 [expr {$height - 3.0}] [expr {$width - 2.0}] [expr {$height - 2.0}]
        rect hvnsc 2.07 [expr {$height - 2.93}] [expr {$width - 2.07}] [expr {$height - 2.07}]
        rect metal1 2.3 10.1 36.5 11.1
        rect hvnsd 2.3 10.1 36.5 11.1
        rect hvnsc 2.37 10.17 36.43 11.03

        # output mirror row
        # a dummy ties gate, drain and source to vdd, so that netgen drops it.
        set row {dummy M8 M9 M10 M11 M5 M12 M13 M14 M15 dummy}
        set cy 13.9
        for {set i 0} {$i < 11} {incr i} {
            set x [expr {3.2 + 2 * $i}]
            set name [lindex $row $i]
            if {$name eq "dummy"} {
                device dummy$i sg13_hv_pmos $x $cy w 4 l 1 nf 1 botc 0 viagate 0
                rect metal1 [expr {$x + 0.3}] [expr {$cy + 1.6}] [expr {$x + 0.84}] [expr {$cy + 2.205}]
                rect metal1 [expr {$x + 0.54}] 10.5 [expr {$x + 0.84}] [expr {$cy - 1.9}]
                rect via2 [expr {$x - 0.79}] 14.6 [expr {$x - 0.59}] 15.2
            } else {
                device $name sg13_hv_pmos $x $cy w 4 l 1 nf 1 botc 0
                if {$name ne "M5"} {
                    rect via2 [expr {$x - 0.79}] 12.4 [expr {$x - 0.59}] 13.0
                }
            }
            rect via2 [expr {$x + 0.59}] 14.6 [expr {$x + 0.79}] 15.2
        }
        rect metal3 2.5 14.5 35.9 15.3
        rect metal3 4.3 12.3 20.8 13.1

        # hold line
        rect metal2 1.2 16.0 26.64 16.3
        rect metal1 1.2 17.415 1.96 17.775
        rect metal1 1.2 16.0 1.5 17.775
        rect via1 1.25 16.05 1.45 16.25

        # vdd straps
        foreach x {10.5 22.0} {
            rect metal3 $x 15.3 [expr {$x + 0.8}] [expr {$height - 0.3}]
            rect via2 [expr {$x + 0.1}] [expr {$height - 1.6}] [expr {$x + 0.7}] [expr {$height - 1.0}]
        }

        # leak chain
        # four rows in series from hold to vdd, joined at alternate ends; the source and drain
        # columns carry no via1, and the joints keep 0.2 um from the gate strip ends
        foreach name {M7 M19 M20 M21} y {17.5 18.8 20.1 21.4} {
            device $name sg13_hv_pmos 32.0 $y w 0.5 l 60 nf 1 topc 0 viasrc 0 viadrn 0
            rect via2 5.9 [expr {$y - 0.475}] 6.1 [expr {$y - 0.275}]
        }
        rect metal3 5.82 17.5 6.18 21.2
        rect metal1 62.14 17.415 62.44 19.075
        rect metal1 1.56 18.715 1.86 20.375
        rect metal1 62.14 20.015 62.44 21.675
        rect metal1 1.66 21.315 2.06 [expr {$height - 2.0}]

        # stretch switch
        device M4 sg13_hv_pmos 26.0 14.0 w 1 l 0.5 nf 1 topc 0
        rect metal2 26.34 14.4 26.54 16.3
        rect via2 25.46 13.7 25.66 14.0
        rect metal3 25.41 8.9 25.71 14.05
        rect metal2 25.85 8.1 26.15 13.5
        rect via2 25.9 8.15 26.1 8.45

        # stretch source
        device M18 sg13_hv_pmos 30.6 13.9 w 4 l 4 nf 1 botc 0
        rect metal2 30.2 16.1 31.0 17.1
        rect metal2 28.31 8.1 28.51 12.0
        rect via2 28.31 8.15 28.51 8.45
        rect via2 32.69 14.6 32.89 15.2

        # flag inverter
        device M1 sg13_hv_pmos 35.0 14.9 w 0.5 l 1 nf 1 botc 0
        device M2 sg13_hv_nmos 35.0 3.52 w 0.5 l 1 nf 1 topc 0
        rect via2 35.59 14.65 35.79 14.95
        rect metal2 35.59 14.0 35.79 14.6
        rect metal2 35.59 3.8 35.79 4.3
        rect metal2 34.21 3.6 34.41 14.7
        rect via2 34.21 7.35 34.41 7.65
        rect metal2 35.0 15.24 37.1 15.5
        rect metal2 36.8 2.25 37.1 15.5
        rect via2 36.85 2.35 37.05 2.65
        rect via2 34.9 3.045 35.1 3.245
        rect metal1 35.54 3.435 36.2 3.8
        rect metal1 35.9 1.9 36.2 3.8

        # mirror diode sink
        device M6 sg13_hv_nmos 14.7 4.97 w 3.4 l 4 nf 1 topc 0
        rect metal2 12.41 6.6 12.61 12.0
        rect via2 12.41 8.95 12.61 9.25
        rect via2 14.4 3.045 15.0 3.245
        rect metal1 16.74 3.435 17.5 3.8
        rect metal1 17.2 1.9 17.5 3.8

        # stretch pull-downs
        device M16 sg13_hv_nmos 21.0 3.77 w 1 l 0.5 nf 1 topc 0
        device M17 sg13_hv_nmos 24.5 3.77 w 1 l 0.5 nf 1 topc 0
        foreach x {21.0 24.5} {
            rect metal2 [expr {$x - 0.54}] 4.2 [expr {$x - 0.34}] 8.5
            rect via2 [expr {$x - 0.54}] 8.15 [expr {$x - 0.34}] 8.45
            rect metal1 [expr {$x + 0.29}] 3.435 [expr {$x + 0.95}] 3.8
            rect metal1 [expr {$x + 0.65}] 1.9 [expr {$x + 0.95}] 3.8
        }
        rect via2 20.9 3.045 21.1 3.245
        rect metal2 20.86 2.7 21.14 3.1
        rect metal2 24.36 2.7 24.64 3.1
        rect metal3 24.35 2.9 24.65 7.7
        rect via2 24.4 3.045 24.6 3.245

        # channel tracks
        rect metal3 12.3 8.9 25.71 9.3
        rect metal3 20.36 8.1 51.0 8.5
        rect metal3 24.35 7.3 34.51 7.7

        # capacitors
        # the top plates come down through TopVia1, Metal5 islands and Metal4:
        # with the plates, the leaf's only Metal4 and above, all at x > 48 and y < 13.
        device C1 cap_cmim 58.8 5.0 w 5 l 5
        device C2 cap_cmim 50.7 4.5 w 4 l 4
        rect metal5 48.1 1.9 63.4 8.1
        rect metal3 62.1 6.9 63.3 [expr {$height - 0.3}]
        rect via2 62.2 [expr {$height - 1.6}] 63.2 [expr {$height - 0.4}]
        rect metal4 62.1 6.9 63.3 8.0
        rect via3 62.2 7.0 63.2 7.9
        rect via4 62.2 7.0 63.2 7.9
        rect metal6 57.9 7.0 59.7 12.7
        rect metal5 57.8 10.5 59.8 12.5
        rect via5 58.59 11.7 59.21 12.32
        rect metal4 58.45 10.55 59.35 11.25
        rect via4 58.6 10.7 59.2 11.1
        rect via3 58.6 10.7 59.2 11.1
        rect metal3 58.5 10.55 59.1 16.4
        rect metal3 26.2 16.0 59.1 16.4
        rect via2 26.34 16.05 26.54 16.25
        rect metal6 49.8 6.0 51.6 11.8
        rect metal5 49.7 9.6 51.7 11.6
        rect via5 50.39 10.8 51.01 11.42
        rect metal4 50.25 9.65 51.15 10.3
        rect via4 50.4 9.75 51.0 10.15
        rect via3 50.4 9.75 51.0 10.15
        rect metal3 50.4 8.1 51.0 10.3

        # ports
        box 0 [expr {$height - 2}] $width $height
        label vdd c metal2
        port make
        box 0 0 $width 2
        label vss c metal2
        port make
        pad flagp 34.5 1.3 37.2 3.3
        pad flagn 20.0 1.3 22.0 3.3
        pad nsense 13.7 1.3 15.7 3.3
        pad psense 5.0 15.6 7.0 17.6
        pad boost 8.2 11.1 10.2 13.1

        select clear
        writeall force atrestboost_fcs {*}[cellname list children atrestboost_fcs]
        units {*}$units
        snap $snap
    }
}

atrestboost_fcs::draw
