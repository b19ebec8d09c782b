namespace eval atrestboost_bias {
    variable width 73.0
    variable height 122.0

    proc um {v} {expr {round($v * 200) / 200.0}}

    proc rect {layer x1 y1 x2 y2} {
        box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
            [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
        paint $layer
    }

    proc square {layer x y h} {
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }

    proc via1 {x y} {square metal1 $x $y 0.15; square metal2 $x $y 0.15; square via1 $x $y 0.1}
    proc via2 {x y} {square metal2 $x $y 0.15; square metal3 $x $y 0.15; square via2 $x $y 0.1}

    # places a kit device with its own origin at x y, turned by angle
    proc device {name type angle x y args} {
        box 0 0 0 0
        magic::gencell sg13g2::$type $name {*}$args
        select cell $name
        set master [instance list celldef]
        delete
        if {$angle == 0} {
            getcell $master child 0 0 parent $x $y
        } else {
            getcell $master $angle child 0 0 parent $x $y
        }
        identify $name
    }

    # mosfet with its diffusion's lower edge at yb, gate contact on top
    proc mos {name type w l x yb} {
        variable dev
        device $name sg13_hv_${type}mos 0 $x [expr {$yb + $w / 2.0 + 0.095}] w $w l $l nf 1 botc 0
        set dev($name) [list $x $yb $w $l]
    }

    proc sdx {name side} {
        lassign $::atrestboost_bias::dev($name) x yb w l
        expr {$side eq "left" ? $x - $l / 2.0 - 0.19 : $x + $l / 2.0 + 0.19}
    }

    proc gy {name} {
        lassign $::atrestboost_bias::dev($name) x yb w l
        expr {$yb + $w + 0.22}
    }

    # metal3 tracks are collected by net and height and drawn by wires
    proc hook {net x y} {
        via2 $x $y
        point $net $x $y
    }

    proc point {net x y} {
        variable points
        dict lappend points $net [list $x $y]
    }

    # source or drain to a track inside the diffusion or below it
    proc sd {name side net y} {
        lassign $::atrestboost_bias::dev($name) x0 yb w
        set x [sdx $name $side]
        if {$y > $yb + $w - 0.15} {error "$name: track $y above the diffusion"}
        if {$y < $yb + 0.15} {rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$yb + 0.3}]}
        hook $net $x $y
    }

    # gate to a track at or above its contact; a narrow riser keeps clear of short devices' contacts
    proc gate {name net y} {
        set x [lindex $::atrestboost_bias::dev($name) 0]
        if {$y > [gy $name]} {rect metal2 [expr {$x - 0.1}] [gy $name] [expr {$x + 0.1}] $y}
        hook $net $x $y
    }

    # source to the supply strip at ys
    proc tie {name side ys} {
        lassign $::atrestboost_bias::dev($name) x yb w
        set x [sdx $name $side]
        rect metal1 [expr {$x - 0.15}] $ys [expr {$x + 0.15}] [expr {$yb + $w / 2.0}]
        # a narrow device gets more metal2 on its contact, because the kit's is below the minimum area
        if {$w < 1} {rect metal2 [expr {$x - 0.1}] [expr {$yb - 0.4}] [expr {$x + 0.1}] [expr {$yb + 0.3}]}
    }

    # gate joined to the drain in metal1
    proc diode {name side} {
        lassign $::atrestboost_bias::dev($name) x yb w l
        if {$side eq "left"} {
            rect metal1 [expr {$x - $l / 2.0 - 0.34}] [expr {$yb + $w - 0.3}] [expr {$x - $l / 2.0 + 0.8}] [expr {[gy $name] + 0.105}]
        } else {
            rect metal1 [expr {$x + $l / 2.0 - 0.8}] [expr {$yb + $w - 0.3}] [expr {$x + $l / 2.0 + 0.34}] [expr {[gy $name] + 0.105}]
        }
    }

    # every terminal on the supply strip, so that netgen drops it
    proc dummy {name type w l x yb ys} {
        mos $name $type $w $l $x $yb
        tie $name left $ys
        tie $name right $ys
        rect metal1 [expr {$x - $l / 2.0 - 0.34}] [expr {$yb + $w - 0.3}] [expr {$x + $l / 2.0 + 0.34}] [expr {[gy $name] + 0.105}]
    }

    # substrate (p) or well (n) tie strip with one row of contacts
    proc tap {type x1 y1 x2 y2} {
        rect metal1 $x1 $y1 $x2 $y2
        rect hv${type}subdiff $x1 $y1 $x2 $y2
        if {$x2 - $x1 > $y2 - $y1} {
            set yc [expr {($y1 + $y2) / 2.0}]
            rect hv${type}subdiffcont [expr {$x1 + 0.15}] [expr {$yc - 0.1}] [expr {$x2 - 0.15}] [expr {$yc + 0.1}]
        } else {
            set xc [expr {($x1 + $x2) / 2.0}]
            rect hv${type}subdiffcont [expr {$xc - 0.1}] [expr {$y1 + 0.3}] [expr {$xc + 0.1}] [expr {$y2 - 0.3}]
        }
    }

    # row of equal units at pitch 5.2 um: D dummy, I diode on the gate track, else a drain track
    proc mirror {row yb pattern tracks} {
        set ys [expr {$yb - 0.9}]
        tap p 1.3 [expr {$ys - 0.25}] 55.5 [expr {$ys + 0.25}]
        set k 0
        foreach unit [split $pattern ""] {
            set name ${row}_$k
            set x [expr {11.0 + 5.2 * $k}]
            incr k
            if {$unit eq "D"} {
                dummy $name n 2 4 $x $yb $ys
                continue
            }
            mos $name n 2 4 $x $yb
            tie $name right $ys
            gate $name ibias [gy $name]
            if {$unit eq "I"} {
                diode $name left
            } else {
                lassign [dict get $tracks $unit] net y
                sd $name left $net $y
            }
        }
    }

    proc pad {name x y} {
        rect metal3 [expr {$x - 1}] [expr {$y - 1}] [expr {$x + 1}] [expr {$y + 1}]
        box [um $x] [um $y] [um $x] [um $y]
        label $name c metal3
        port make
    }

    # each net's tracks run between its outermost hooks; a net with a spine
    # reaches it on every track, and the spine spans them all.
    # a net written NET.local is a track of NET that stays off the spine.
    proc wires {spines} {
        variable points
        dict for {net list} $points {
            set rows {}
            foreach p $list {dict lappend rows [lindex $p 1] [lindex $p 0]}
            if {[dict exists $spines $net]} {
                set xs [dict get $spines $net]
                set ys [lsort -real [dict keys $rows]]
                rect metal2 [expr {$xs - 0.15}] [lindex $ys 0] [expr {$xs + 0.15}] [lindex $ys end]
                foreach y $ys {
                    via2 $xs $y
                    dict lappend rows $y $xs
                }
            }
            dict for {y xl} $rows {
                set xl [lsort -real $xl]
                rect metal3 [expr {[lindex $xl 0] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $xl end] + 0.15}] [expr {$y + 0.15}]
            }
        }
    }

    proc draw {} {
        variable width
        variable height
        variable points {}
        variable dev
        array unset dev
        set units [units]
        set snap [snap]
        units microns
        snap internal
        # empty cell
        load atrestboost_bias -silent
        box -10 -10 [expr {$width + 10}] [expr {$height + 10}]
        select area
        delete
        erase *
        erase labels

        # supply rails
        foreach y [list 0 [expr {$height - 2}]] {
            rect metal1 0 $y $width [expr {$y + 2}]
            rect metal2 0 $y $width [expr {$y + 2}]
            rect via1 0.5 [expr {$y + 0.5}] [expr {$width - 0.5}] [expr {$y + 1.5}]
        }
        tap p 1.3 1.3 60.0 1.8

        # vss strap on the left edge, vdd strap right of the pmos rows
        rect metal1 1.0 0 1.6 91.0
        rect metal1 46.5 62.4 47.5 $height

        # nwell over the pmos rows and the leak column
        rect nwell 1.0 60.0 71.9 105.0
        rect nwell 63.1 3.0 71.9 105.0

        # sense and boost
        set yb 8.0
        set ys 7.1
        tap p 1.3 6.85 55.5 7.35
        mos Mnsense n 2 4 11.0 $yb
        sd Mnsense left nsense 5.4
        diode Mnsense left
        tie Mnsense right $ys
        dummy boost_l n 1 4 16.2 $yb $ys
        foreach name {Mboost_a Mboostadd Mboostlowpower Mboost_b} x {21.4 26.6 31.8 37.0} \
                net {boost pb boost_lowpower boost} y {5.4 6.05 6.7 5.4} {
            mos $name n 1 4 $x $yb
            sd $name left $net $y
            tie $name right $ys
            gate $name boost [gy $name]
        }
        diode Mboost_a left
        diode Mboost_b left
        dummy boost_r n 1 4 42.2 $yb $ys
        mos Mncas n 1 3 47.4 $yb
        sd Mncas left ncas 7.35
        diode Mncas left
        tie Mncas right $ys
        mos Mboostclamp n 1 0.5 51.2 $yb
        sd Mboostclamp left boost 5.4
        tie Mboostclamp right $ys
        gate Mboostclamp unbiased 10.2

        # ibias mirror units, 2/4 um
        # I Mibias, M Mmain, S Msense, R Mrampref, K Mrampsink, P Mpresent, F Mmainfast, G Msensefast
        mirror a1 17.0 DIMISIRID {M {pb 17.35} S {psense 18.0} R {rampref 18.65}}
        mirror a2 26.0 DFGFGFGFD {F {main_fast 26.35} G {sense_fast 27.0}}
        mirror a3 35.0 DGFGFGFGD {F {main_fast 35.35} G {sense_fast 36.0}}
        mirror a4 44.0 DPPKIPPPD {P {unbiased 44.35} K {ramp_down 45.0}}

        # speed inverter, ramp discharge and range switches
        set yb 53.0
        set ys 52.1
        tap p 1.3 51.85 47.0 52.35
        mos Minvn n 1 1 9.5 $yb
        sd Minvn left lowpower 52.85
        tie Minvn right $ys
        gate Minvn speed 54.22
        mos Mrampdown n 1 1 11.9 $yb
        sd Mrampdown left fastramp 53.5
        sd Mrampdown right ramp_down 52.2
        gate Mrampdown lowpower 55.22
        foreach name {Msenseswitch Mmainswitch Mnabswitch Mpabswitch} x {14.3 16.2 18.1 20.0} \
                source {sense_fast main_fast nab pab_fast} ysource {51.55 50.9 48.95 47.65} \
                drain {psense pb nab_fast pab} ydrain {50.25 49.6 48.3 47.0} {
            mos $name n 2 0.45 $x $yb
            sd $name left $source $ysource
            sd $name right $drain $ydrain
            gate $name fastramp 55.9
        }

        # nb mirror units, 2/2 um, and the nab diode
        dummy nb_l n 2 2 25.0 $yb $ys
        foreach name {Mpcassource Mnb Mpabsource Mpabfast Mnab} w {2 2 2 0.75 2} x {28.2 31.4 34.6 37.8 41.0} \
                net {pcas nb pab pab_fast nab} y {54.15 53.5 47.0 47.65 48.95} {
            mos $name n $w 2 $x $yb
            sd $name left $net $y
            tie $name right $ys
        }
        foreach name {Mpcassource Mnb Mpabsource Mpabfast} {gate $name nb 55.22}
        diode Mnb left
        diode Mnab left
        dummy nb_r n 2 2 44.2 $yb $ys

        # speed inverter, ramp charge and boost switch
        set yb 64.0
        set ys 62.9
        tap n 8.0 62.4 47.5 63.4
        mos Minvp p 1 1 9.5 $yb
        sd Minvp left lowpower 64.5
        tie Minvp right $ys
        gate Minvp speed 65.22
        mos Mrampup p 1 1 11.9 $yb
        sd Mrampup left fastramp 63.85
        sd Mrampup right ramp_up 63.2
        gate Mrampup lowpower 65.9
        mos Mboostswitch p 2 0.45 14.3 $yb
        sd Mboostswitch left pb 62.55
        sd Mboostswitch right boost_lowpower 61.9
        gate Mboostswitch fastramp 66.85

        # pb mirror units, 4/2 um, and the pab and pcas diodes
        dummy pb_l p 4 2 18.0 $yb $ys
        foreach name {Mnbsource Mpb Mncassource Mnabsource Mnabfast Mpab Mpcas} w {4 4 4 4 1.5 4 1} \
                x {21.2 24.4 27.6 30.8 34.0 37.2 40.4} \
                net {nb pb ncas nab nab_fast pab pcas} y {67.1 66.45 65.8 65.15 64.5 63.85 63.2} {
            mos $name p $w 2 $x $yb
            sd $name left $net $y
            tie $name right $ys
        }
        foreach name {Mnbsource Mpb Mncassource Mnabsource Mnabfast} {gate $name pb 68.22}
        foreach name {Mpb Mpab Mpcas} {diode $name left}
        dummy pb_r p 4 2 43.6 $yb $ys

        # sense and ramp pmos pairs, 4/4 um, ramp source 2/4 um
        set yb 75.0
        set ys 73.9
        tap n 8.0 73.4 47.5 74.4
        dummy sense_l p 4 4 11.0 $yb $ys
        foreach name {Mpsense Mnsensesource Mrampdiode Mrampsource} x {16.2 21.4 26.6 31.8} \
                net {psense nsense rampref ramp_up} y {78.1 77.45 76.8 76.15} \
                g {psense psense rampref rampref} w {4 4 4 2} {
            mos $name p $w 4 $x $yb
            sd $name left $net $y
            tie $name right $ys
            gate $name $g.local 79.22
        }
        diode Mpsense left
        diode Mrampdiode left
        dummy sense_r p 4 4 37.0 $yb $ys

        # leak chain, four columns in series
        # turned on end, each has its gate strip on the right and its contacts 50.19 um above and below yc;
        # the contacts' metal2 is below the minimum area, so it gets an outward stub.
        set yc 54.0
        set xs {64.3 65.9 67.5 69.1}
        foreach name {Mleak1 Mleak2 Mleak3 Mleak4} x $xs {
            device $name sg13_hv_pmos 90 $x $yc w 0.3 l 100 nf 1 botc 0
            hook vss [expr {$x + 0.275}] 6.0
            foreach end {-1 1} {
                rect metal2 [expr {$x - 0.24}] [expr {$yc + $end * 50.1}] [expr {$x + 0.05}] [expr {$yc + $end * 50.75}]
            }
        }

        # series links, vdd and unbiased at the top ends
        foreach {k end} {0 -1 1 1 2 -1} {
            set x1 [lindex $xs $k]
            set x2 [lindex $xs [expr {$k + 1}]]
            set y1 [expr {$yc + $end * 50.04}]
            set y2 [expr {$yc + $end * 50.9}]
            rect metal1 [expr {$x1 - 0.2}] $y1 [expr {$x1 + 0.01}] $y2
            rect metal1 [expr {$x2 - 0.2}] $y1 [expr {$x2 + 0.01}] $y2
            rect metal1 [expr {$x1 - 0.2}] [expr {$yc + $end * 50.6}] [expr {$x2 + 0.01}] $y2
        }
        set x [lindex $xs 0]
        rect metal1 [expr {$x - 0.2}] [expr {$yc + 50.04}] [expr {$x + 0.01}] [expr {$height - 1}]
        set x [lindex $xs 3]
        rect metal1 [expr {$x - 0.2}] [expr {$yc + 50.04}] [expr {$x + 0.01}] [expr {$yc + 50.9}]
        hook unbiased [expr {$x - 0.095}] [expr {$yc + 50.6}]

        # leak gates to the vss rail
        rect metal3 63.0 1.6 63.3 6.15
        point vss 63.15 6.0
        via2 63.15 1.75

        # well tie column
        tap n 70.2 4.0 71.2 104.0
        rect metal1 70.2 104.0 71.2 [expr {$height - 1}]

        # ramp capacitor, top left corner
        # the top plate comes down through TopVia1, a Metal5 island and Metal4:
        # with the plate, the leaf's only Metal4 and above.
        device Cramp cap_cmim 0 17.6 103.4 w 30 l 30
        rect metal6 3.15 84.1 4.95 89.2
        rect metal5 3.05 83.3 5.05 85.3
        rect via5 3.74 84.5 4.36 85.12
        rect metal4 3.6 83.35 4.5 84.05
        rect via4 3.75 83.5 4.35 83.9
        rect via3 3.75 83.5 4.35 83.9
        rect metal3 3.7 82.85 4.4 84.05
        hook fastramp 4.05 83.0
        # bottom plate to the vss strap
        rect metal5 1.0 89.8 2.2 91.2
        rect metal4 1.0 90.2 1.6 90.8
        rect via4 1.1 90.3 1.5 90.7
        rect via3 1.1 90.3 1.5 90.7
        rect metal3 1.0 90.2 1.6 90.8
        via2 1.3 90.5
        via1 1.3 90.5
        rect metal2 1.15 90.2 1.45 90.8

        # ports
        foreach {net y} {unbiased 12.5 nb 23.0 pb 29.5 ncas 38.0 pcas 41.5 nab 58.0 pab 72.0} {
            point $net 70.8 $y
            pad $net 70.8 $y
        }
        hook psense 61.05 3.6
        pad psense 61.05 3.6
        pad nsense 9.0 4.4
        pad boost 21.2 4.4
        hook ibias 2.1 22.5
        pad ibias 2.1 22.5
        hook speed 2.75 58.5
        pad speed 2.75 58.5
        box 0 0 $width 2
        label vss c metal2
        port make
        box 0 [expr {$height - 2}] $width $height
        label vdd c metal2
        port make

        # tracks and spines, left channel and right channel
        wires {
            ibias 2.1 speed 2.75 nsense 3.4 fastramp 4.05 lowpower 4.7
            ramp_up 5.35 rampref 6.0 ramp_down 6.65 main_fast 7.3 sense_fast 7.95
            pb 56.5 nb 57.15 ncas 57.8 pcas 58.45 nab 59.1
            pab 59.75 unbiased 60.4 psense 61.05 boost_lowpower 61.7 nab_fast 62.35
        }

        select clear
        writeall force atrestboost_bias {*}[cellname list children atrestboost_bias]
        units {*}$units
        snap $snap
    }
}

atrestboost_bias::draw
