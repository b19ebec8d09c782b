namespace eval atrestboost_gm {
    variable width 78.0
    variable height 77.0

    proc rect {layer x1 y1 x2 y2} {
        box [format %.3f [expr {min($x1, $x2)}]] [format %.3f [expr {min($y1, $y2)}]] \
            [format %.3f [expr {max($x1, $x2)}]] [format %.3f [expr {max($y1, $y2)}]]
        paint $layer
    }

    proc square {layer x y h} {
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }

    proc via1 {x y} {square metal1 $x $y 0.15; square metal2 $x $y 0.15; square via1 $x $y 0.1}
    proc via2 {x y} {square metal2 $x $y 0.15; square metal3 $x $y 0.15; square via2 $x $y 0.1}
    proc horizontal {layer y x1 x2} {rect $layer $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]}
    proc vertical {layer x y1 y2} {rect $layer [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2}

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

    # one row of fingers with its diffusion centred at x y and gate contacts on one side;
    # the kit's generator moves such a diffusion 0.095 um off the cell origin, so the origin is offset back
    proc mos {name type w l nf x y side} {
        variable row
        if {$side eq "top"} {
            device $name $type $x [expr {$y + 0.095}] w $w l $l nf $nf botc 0 viagate 0
        } else {
            device $name $type $x [expr {$y - 0.095}] w $w l $l nf $nf topc 0 viagate 0
        }
        set row [list $x $y $w $l $nf $side]
    }

    # x of source/drain column k and of finger k in the last row placed
    proc column {k} {
        variable row
        lassign $row x y w l nf
        expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}
    }
    proc finger {k} {
        variable row
        lassign $row x y w l nf
        expr {$x + ($k + 0.5 - $nf / 2.0) * ($l + 0.38)}
    }
    # y of the gate contacts and of the diffusion edge beside them
    proc contact {} {
        variable row
        lassign $row x y w l nf side
        expr {$side eq "top" ? $y + $w / 2.0 + 0.22 : $y - $w / 2.0 - 0.22}
    }
    proc edge {} {
        variable row
        lassign $row x y w l nf side
        expr {$side eq "top" ? $y + $w / 2.0 : $y - $w / 2.0}
    }

    # joins the gate contacts of fingers k1 to k2
    proc gates {k1 k2} {
        set y [contact]
        rect metal1 [finger $k1] [expr {$y - 0.105}] [finger $k2] [expr {$y + 0.105}]
    }

    # joins column k to the gate contact beside it (end dummies and diodes)
    proc tie {k {toward 1}} {
        set x [column $k]
        set y [contact]
        set end [edge]
        set sign [expr {$y > $end ? 1 : -1}]
        rect metal1 [expr {$x - 0.15 * $toward}] [expr {$end - 0.3 * $sign}] \
            [expr {$x + 0.35 * $toward}] [expr {$y + 0.105 * $sign}]
    }

    # metal1 from column k across the side without contacts to y
    proc drop {k y} {
        variable row
        lassign $row x centre w l nf side
        set end [expr {$side eq "top" ? $centre - $w / 2.0 + 0.3 : $centre + $w / 2.0 - 0.3}]
        vertical metal1 [column $k] $end $y
    }

    # via2 from column k to a metal3 bus at y
    proc bus {k y} {via2 [column $k] $y}

    proc tap {type x1 y1 x2 y2} {
        rect hv${type}sd $x1 $y1 $x2 $y2
        rect metal1 $x1 $y1 $x2 $y2
        rect hv${type}sc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    }

    proc ring {type x1 y1 x2 y2} {
        tap $type $x1 $y1 $x2 [expr {$y1 + 1.0}]
        tap $type $x1 [expr {$y2 - 1.0}] $x2 $y2
        tap $type $x1 $y1 [expr {$x1 + 1.0}] $y2
        tap $type [expr {$x2 - 1.0}] $y1 $x2 $y2
    }

    proc pad {name x y} {
        rect metal3 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        box [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        label $name c metal3
        port make
    }

    # input pair in two rows, d A A B B d over d B B A A d, inside a guard ring from y base;
    # the rows share source columns and the end dummies tie to the tail
    proc pair {name type ring base tail_x a_x b_x} {
        ring $ring 2.0 $base 32.6 [expr {$base + 17.0}]
        foreach part {a b} offset {4.5 12.5} side {top bottom} tail {3.0 14.0} \
            a_bus {4.5 11.0} b_bus {6.0 12.5} a_column {2 4} {
            mos ${name}_$part $type 5 4 6 17.29 [expr {$base + $offset}] $side
            gates 1 2
            gates 3 4
            tie 0
            tie 6 -1
            set y [expr {$base + $tail}]
            foreach k {0 1 3 5 6} {bus $k $y}
            horizontal metal3 $y 4.0 $tail_x
            via2 $tail_x $y
            # equal drain buses: both run on to the second trunk, so each crosses the other's
            foreach k [list $a_column [expr {6 - $a_column}]] offset [list $a_bus $b_bus] x [list $a_x $b_x] {
                set y [expr {$base + $offset}]
                bus $k $y
                horizontal metal3 $y [column $k] [expr {$b_x + 0.15}]
                via2 $x $y
            }
        }
        # gates cross in the channel: inn on the lower line, inp on the upper
        set inn [expr {$base + 8.2}]
        set inp [expr {$base + 9.0}]
        foreach k {1 4 2 3} from {7.22 7.22 9.78 9.78} to [list $inn $inp $inp $inn] {
            via1 [finger $k] [expr {$base + $from}]
            vertical metal2 [finger $k] [expr {$base + $from}] $to
            via2 [finger $k] $to
        }
        horizontal metal3 $inn 2.05 19.63
        horizontal metal3 $inp 2.75 24.01
        via2 2.2 $inn
        via2 2.9 $inp
        vertical metal2 $tail_x [expr {$base + 3.0}] [expr {$base + 14.0}]
    }

    proc draw {} {
        variable width
        variable height
        set units [units]
        set snap [snap]
        units microns
        snap internal
        # empty cell
        load atrestboost_gm -silent
        box -10 -10 [expr {$width + 10}] [expr {$height + 10}]
        select area
        delete
        erase *
        erase labels
        set top [expr {$height - 2.0}]

        # supply rails
        rect metal1 0 0 $width 2
        rect metal2 0 0 $width 2
        rect metal1 0 $top $width $height
        rect metal2 0 $top $width $height
        rect via1 0.3 0.35 [expr {$width - 0.3}] 0.75
        rect via1 0.3 [expr {$height - 0.75}] [expr {$width - 0.3}] [expr {$height - 0.35}]

        # substrate ties
        foreach y {1.0 10.0 19.0} {tap p 1.0 $y 77.0 [expr {$y + 1.0}]}
        tap p 37.5 25.0 77.0 26.0
        rect metal1 1.0 0 1.6 20.0
        rect metal1 76.4 0 77.0 26.0
        rect metal1 2.0 19.5 3.0 21.5

        # nwell and its ties
        rect nwell 1.0 40.0 77.0 [expr {$height - 1.0}]
        tap n 37.5 47.5 76.0 48.5
        tap n 2.0 [expr {$height - 3.0}] 76.0 [expr {$height - 2.0}]
        rect metal1 75.4 47.5 76.0 $height
        rect metal1 2.0 57.0 2.6 $height

        # fold mirror and its replica
        # rows share source columns; the stack replica sits beside the lower mirror row
        foreach name {M9_M10_a M9_M10_b Mstackn1} x {18.29 18.29 56.0} y {6.0 15.0 6.0} strip {1.5 10.5 1.5} {
            mos $name sg13_hv_nmos 6 5 6 $x $y top
            gates 1 4
            tie 0
            tie 6 -1
            foreach k {0 1 3 5 6} {drop $k $strip}
            switch $name {
                M9_M10_a {
                    bus 2 8.0
                    horizontal metal3 8.0 [column 2] 35.8
                    bus 4 4.0
                    horizontal metal3 4.0 [column 4] 36.6
                    via1 [finger 2] [contact]
                    set lower [contact]
                }
                M9_M10_b {
                    bus 4 14.0
                    horizontal metal3 14.0 [column 4] 63.91
                    bus 2 14.8
                    horizontal metal3 14.8 [column 2] 59.59
                    via1 [finger 2] [contact]
                    vertical metal2 [finger 2] $lower [contact]
                    via2 [finger 2] 15.6
                    horizontal metal3 15.6 [finger 2] 63.03
                }
                Mstackn1 {
                    tie 2
                    tie 4
                    foreach k {2 4} {bus $k 7.5}
                    horizontal metal3 7.5 [column 2] 74.2
                }
            }
        }
        foreach x {35.8 36.6 35.8 36.6 37.4} y {8.0 4.0 14.0 14.8 15.6} {via2 $x $y}

        # stack source round the cascodes
        via2 74.2 7.5
        vertical metal2 74.2 7.5 20.6
        via2 74.2 20.6
        horizontal metal3 20.6 59.51 74.2
        via2 59.51 20.6
        vertical metal2 59.51 20.6 22.0

        # fold cascodes, nmos
        # A B B A in four-finger pieces above the stack replica, end dummies tied to vss;
        # the upper mirror row's buses run on to the cascodes
        foreach name {dummy_n1 M11_1 M12_1 M12_2 M11_2 dummy_n2} x {46.04 49.04 53.36 57.68 62.0 65.0} nf {1 4 4 4 4 1} {
            mos $name sg13_hv_nmos 3 0.5 $nf $x 15.2 top
            if {$nf == 1} {
                rect metal1 [expr {$x - 0.59}] 10.5 [expr {$x + 0.59}] [expr {[contact] + 0.105}]
                continue
            }
            if {[string match M11* $name]} {
                foreach k {0 2 4} {bus $k 14.0}
                foreach k {1 3} {bus $k 15.6}
            } else {
                foreach k {0 2 4} {bus $k 14.8}
                foreach k {1 3} {bus $k 16.4}
            }
        }
        rect metal1 47.72 [expr {[contact] - 0.105}] 63.32 [expr {[contact] + 0.105}]
        horizontal metal3 16.4 52.33 77.0
        vertical metal1 55.52 [contact] 17.95
        via1 55.52 17.8
        vertical metal2 55.52 17.8 18.8
        via2 55.52 18.8

        # trunks between the input pairs and the folds
        vertical metal2 35.8 8.0 52.0
        vertical metal2 36.6 4.0 53.5
        vertical metal2 37.4 15.6 21.8
        vertical metal2 34.2 25.5 65.0
        vertical metal2 35.0 27.0 67.0
        vertical metal2 33.4 22.5 35.0

        # input pairs
        pair M1_M2 sg13_hv_nmos p 21.0 33.4 34.2 35.0
        pair M3_M4 sg13_hv_pmos n 41.0 33.4 35.8 36.6
        vertical metal2 2.2 29.2 49.2
        vertical metal2 2.9 30.0 50.0

        # tails and stack sources
        mos Mtailn sg13_hv_nmos 2 2 1 40.0 22.5 top
        drop 0 19.5
        bus 1 22.5
        mos Mstackp0 sg13_hv_nmos 2 2 1 43.18 22.5 top
        drop 0 19.5
        bus 1 22.5
        rect metal1 40.0 [expr {[contact] - 0.105}] 43.18 [expr {[contact] + 0.105}]
        via1 40.0 [contact]
        vertical metal2 40.0 [contact] 32.5
        horizontal metal3 22.5 33.4 41.19
        via2 33.4 22.5
        horizontal metal3 22.5 44.37 58.71
        via2 58.71 22.5
        vertical metal2 58.71 22.5 43.0

        # floating source, nmos side
        mos Mstackn2 sg13_hv_nmos 2 2 1 60.7 22.5 top
        tie 1 -1
        vertical metal2 61.89 22.0 44.8
        mos Mfloatn sg13_hv_nmos 2 8 1 71.0 22.5 top
        rect metal1 60.7 [expr {[contact] - 0.105}] 71.0 [expr {[contact] + 0.105}]
        bus 1 21.8
        horizontal metal3 21.8 37.4 75.19
        via2 37.4 21.8
        vertical metal2 75.19 21.8 44.0
        vertical metal2 66.81 22.0 69.0

        # tail and stack sources, pmos
        mos Mtailp sg13_hv_pmos 4 2 1 40.0 44.0 bottom
        drop 0 48.0
        bus 1 44.0
        mos Mstackn0 sg13_hv_pmos 4 2 1 43.18 44.0 bottom
        drop 0 48.0
        bus 1 44.8
        rect metal1 40.0 [expr {[contact] - 0.105}] 43.18 [expr {[contact] + 0.105}]
        via1 40.0 [contact]
        vertical metal2 40.0 38.0 [contact]
        via2 40.0 38.0
        horizontal metal3 44.0 33.4 41.34
        horizontal metal3 44.8 44.22 61.89
        via2 61.89 44.8

        # floating source, pmos side
        mos Mstackp2 sg13_hv_pmos 4 2 1 57.52 44.0 bottom
        tie 1 -1
        vertical metal2 56.33 45.5 61.4
        via2 56.33 61.4
        horizontal metal3 61.4 20.02 56.48
        via2 20.17 61.4
        vertical metal2 20.17 61.4 63.2
        mos Mfloatp sg13_hv_pmos 4 8 1 71.0 44.0 bottom
        rect metal1 57.52 [expr {[contact] - 0.105}] 71.0 [expr {[contact] + 0.105}]

        # fold cascodes, pmos
        # A B B A in two-finger pieces, end dummies tied to vdd
        foreach name {dummy_p1 M7_1 M8_1 M8_2 M7_2 dummy_p2} x {39.34 43.71 49.27 54.83 60.39 64.76} nf {1 2 2 2 2 1} {
            mos $name sg13_hv_pmos 10 2 $nf $x 55.0 bottom
            if {$nf == 1} {
                rect metal1 [expr {$x - 1.34}] 48.0 [expr {$x + 1.34}] 50.3
                continue
            }
            if {[string match M7* $name]} {
                foreach k {0 2} {bus $k 56.0}
                bus 1 58.0
            } else {
                foreach k {0 2} {bus $k 57.0}
                bus 1 59.0
            }
        }
        rect metal1 42.52 [expr {[contact] - 0.105}] 61.58 [expr {[contact] + 0.105}]
        horizontal metal3 56.0 34.2 62.92
        horizontal metal3 57.0 35.0 57.36
        horizontal metal3 58.0 43.56 66.96
        horizontal metal3 59.0 49.12 77.0
        foreach x {34.2 35.0 66.81} y {56.0 57.0 58.0} {via2 $x $y}
        via1 61.58 [contact]
        vertical metal2 61.58 49.0 [contact]
        via2 61.58 49.0
        horizontal metal3 49.0 61.43 71.0

        # summing mirror, A A B B B B A A
        mos M5_M6 sg13_hv_pmos 10 2.5 10 51.5 68.0 bottom
        gates 1 8
        tie 0
        tie 10 -1
        foreach k {0 1 3 5 7 9 10} {drop $k 74.5}
        foreach k {2 8} {bus $k 65.0}
        foreach k {4 6} {bus $k 67.0}
        horizontal metal3 65.0 34.2 [column 8]
        horizontal metal3 67.0 35.0 [column 6]
        via2 34.2 65.0
        via2 35.0 67.0
        via1 [finger 8] [contact]
        vertical metal2 [finger 8] [contact] 69.0
        via2 [finger 8] 69.0
        horizontal metal3 69.0 [finger 8] 66.96
        via2 66.81 69.0

        # stack replica of the summing mirror, diode
        mos Mstackp1 sg13_hv_pmos 10 2.5 6 17.29 68.0 bottom
        gates 1 4
        tie 0
        tie 6 -1
        tie 2
        tie 4
        foreach k {0 1 3 5 6} {drop $k 74.5}

        # ports
        box 0 $top $width $height
        label vdd c metal2
        port make
        box 0 0 $width 2
        label vss c metal2
        port make
        pad inn 2.1 37.4
        pad inp 2.1 40.0
        via2 2.2 37.4
        via2 2.9 40.0
        pad nb 39.5 32.5
        via2 40.0 32.5
        pad pb 39.5 38.0
        pad ncas 55.52 18.6
        pad pcas 71.0 49.0
        pad gn 76.0 16.4
        pad gp 76.0 59.0

        select clear
        writeall force atrestboost_gm {*}[cellname list children atrestboost_gm]
        units {*}$units
        snap $snap
    }
}

atrestboost_gm::draw
