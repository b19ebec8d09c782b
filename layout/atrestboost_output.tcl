namespace eval atrestboost_output {
    variable width 90.0
    variable height 150.0
    variable trunk
    variable taps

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

    proc via2 {x y} {
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }

    # a metal2 stub from a device terminal at y0 to a metal3 track at y, joined by a via2
    proc stub {x1 x2 y0 y} {
        rect metal2 $x1 [expr {min($y0, $y - 0.25)}] $x2 [expr {max($y0, $y + 0.25)}]
        via2 [expr {($x1 + $x2) / 2.0}] $y
    }

    # a metal3 track over the points xs, carried on to the net's trunk
    proc track {net y xs} {
        variable trunk
        variable taps
        if {[dict exists $trunk $net]} {
            set x [dict get $trunk $net]
            lappend xs $x
            via2 $x $y
            dict lappend taps $net $y
        }
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
    }

    # one row of single-finger devices: each is {name type x w l left right gate}, a net
    # name, or vdd or vss for a source strapped on Metal1 to the tap strip at tap
    proc row {flip bottom tap tracks devices} {
        set pins [dict create]
        foreach entry $devices {
            lassign $entry name type x w l left right gate
            # bottom is the diffusion edge next to the tap strip
            set cy [expr {$bottom + $flip * $w / 2.0}]
            # a device with gate contacts on one side only has its origin 0.095 um off the channel centre
            set origin [expr {$cy + $flip * 0.095}]
            if {$flip > 0} {
                device $name $type $x $origin w $w l $l nf 1 botc 0
            } else {
                device $name $type $x $origin w $w l $l nf 1 topc 0
            }
            set channel_end [expr {$cy + $flip * ($w / 2.0 - 0.2)}]
            set tap_end [expr {$cy - $flip * ($w / 2.0 - 0.075)}]
            set gate_y [expr {$cy + $flip * ($w / 2.0 + 0.22)}]
            set offset [expr {$l / 2.0 + 0.19}]
            foreach net [list $left $right] side {-1 1} {
                set strip [expr {$x + $side * $offset}]
                if {$net in {vdd vss}} {
                    rect metal1 [expr {$strip - 0.15}] [expr {min($tap_end, $tap)}] \
                        [expr {$strip + 0.15}] [expr {max($tap_end, $tap)}]
                } else {
                    # the stub stands off the strip, outwards, to keep clear of the gate pad
                    set centre [expr {$strip + $side * 0.07}]
                    dict lappend pins $net [list [expr {$centre - 0.15}] [expr {$centre + 0.15}] $channel_end]
                }
            }
            dict lappend pins $gate [list [expr {$x - 0.13}] [expr {$x + 0.13}] $gate_y]
        }
        if {[llength [dict keys $pins]] != [llength [dict keys $tracks]]} {
            error "row pins [dict keys $pins] against tracks [dict keys $tracks]"
        }
        foreach {net y} $tracks {
            set edges {}
            foreach pin [dict get $pins $net] {
                lassign $pin x1 x2 y0
                stub $x1 $x2 $y0 $y
                lappend edges $x1 $x2
            }
            track $net $y $edges
        }
    }

    # a tap ring 1 um wide
    proc ring {diffusion contact x1 y1 x2 y2} {
        foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 1}] $x1 [expr {$y2 - 1}] $x2 $y2 \
                              $x1 $y1 [expr {$x1 + 1}] $y2 [expr {$x2 - 1}] $y1 $x2 $y2] {
            rect $diffusion $a $b $c $d
            rect $contact [expr {$a + 0.07}] [expr {$b + 0.07}] [expr {$c - 0.07}] [expr {$d - 0.07}]
        }
    }

    # a top plate brought down from TopMetal1 to a Metal3 pad below it at x y
    proc plate {x y} {
        rect metal5 [expr {$x - 1}] [expr {$y - 1}] [expr {$x + 1}] [expr {$y + 1}]
        rect via5 [expr {$x - 0.31}] [expr {$y + 0.2}] [expr {$x + 0.31}] [expr {$y + 0.82}]
        bottom $x [expr {$y - 0.6}]
    }

    # a Metal5 bottom plate brought down to Metal3 at x y
    proc bottom {x y} {
        rect metal4 [expr {$x - 0.45}] [expr {$y - 0.35}] [expr {$x + 0.45}] [expr {$y + 0.35}]
        rect metal3 [expr {$x - 0.45}] [expr {$y - 0.35}] [expr {$x + 0.45}] [expr {$y + 0.35}]
        rect via4 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
        rect via3 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    }

    # gds record
    proc record {type data} {
        return [binary format Sa2a* [expr {[string length $data] + 4}] [binary format H4 $type] $data]
    }

    # Magic writes rhigh without nSD (7/0) and EXTBlock (111/0), so a cell read from a
    # small GDS file with gds readonly adds both over each resistor.
    proc marks {name shapes} {
        if {[cellname list exists $name] ne 0} {
            return
        }
        set stamp [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
        set text $name
        if {[string length $text] % 2} { append text \0 }
        set data [record 0002 [binary format S 600]]
        append data [record 0102 $stamp] [record 0206 $text]
        append data [record 0305 [binary format H32 3e4189374bc6a7f03944b82fa09b5a54]]
        append data [record 0502 $stamp] [record 0606 $text]
        foreach {layer type x1 y1 x2 y2} $shapes {
            append data [record 0800 {}] [record 0d02 [binary format S $layer]]
            append data [record 0e02 [binary format S $type]]
            append data [record 1003 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]]
            append data [record 1100 {}]
        }
        append data [record 0700 {}] [record 0400 {}]
        set path [file normalize $name.gds]
        set file [open $path wb]
        puts -nonewline $file $data
        close $file
        set readonly [gds readonly]
        gds readonly true
        gds read $path
        gds readonly $readonly
    }

    proc draw {} {
        variable width
        variable height
        variable trunk
        variable taps
        set units [units]
        set snap [snap]
        units microns
        snap internal
        marks atrestboost_output_rhigh {7 0 -680 -4110 680 4110 111 0 -680 -4110 680 4110}
        # empty cell
        load atrestboost_output -silent
        box -10 -10 [expr {$width + 10}] [expr {$height + 10}]
        select area
        delete
        erase *
        erase labels

        # supply rails
        set top [expr {$height - 2}]
        rect metal1 0 0 $width 2
        rect metal2 0 0 $width 2
        rect metal1 0 $top $width $height
        rect metal2 0 $top $width $height
        rect via1 0.3 0.6 [expr {$width - 0.3}] 1.0
        rect via1 0.3 [expr {$height - 1.0}] [expr {$width - 0.3}] [expr {$height - 0.6}]

        # substrate ties
        rect hvpsd 1.2 1.2 [expr {$width - 1.2}] 2.0
        rect hvpsc 1.27 1.27 [expr {$width - 1.27}] 1.93
        foreach y {19.0 27.2} {
            rect hvpsd 60.8 $y 85.5 [expr {$y + 0.8}]
            rect hvpsc 60.87 [expr {$y + 0.07}] 85.43 [expr {$y + 0.73}]
            rect metal1 60.8 $y 85.5 [expr {$y + 0.8}]
        }
        rect metal1 60.8 0 61.6 28.0

        # nwell and its ties
        rect nwell 60.0 113.0 89.0 149.0
        rect hvnsd 60.8 146.9 88.2 147.9
        rect hvnsc 60.87 146.97 88.13 147.83
        rect metal1 60.8 146.9 88.2 $top
        foreach y {118.2 128.6} {
            rect hvnsd 60.8 $y 76.0 [expr {$y + 1}]
            rect hvnsc 60.87 [expr {$y + 0.07}] 75.93 [expr {$y + 0.93}]
            rect metal1 60.8 $y 76.0 [expr {$y + 1}]
        }
        rect metal1 60.8 118.2 61.6 $height

        # trunks
        # they run on Metal2 under the Ccn column, which leaves the right column to the devices.
        set trunk [dict create gn 52.0 gp 52.7 ab_cascode_n 53.4 ab_gate_p 54.1 ab_gate_n 54.8 \
                       ab_stack_n 55.5 ab_stack_p 56.2 biased 56.9 unbiased 57.6 pab 58.3 nab 59.0]
        set taps [dict create]

        # output pmos
        device Moutp sg13_hv_pmos 79.5 139.405 w 10 l 0.5 nf 10 topc 0
        ring hvnsd hvnsc 73.15 132.3 85.85 146.3
        rect metal1 73.5 145.5 85.5 147.0
        rect metal1 75.325 134.175 83.675 134.385
        # the gate pads are joined on Metal2 as well, which gives each the minimum Metal2 area
        rect metal2 75.40 133.55 83.60 133.85
        for {set k 0} {$k < 10} {incr k} {
            set x [expr {75.54 + 0.88 * $k}]
            rect metal2 [expr {$x - 0.14}] 133.55 [expr {$x + 0.14}] 134.3
        }
        for {set k 0} {$k < 11} {incr k} {
            set x [expr {75.1 + 0.88 * $k}]
            if {$k % 2} {
                rect metal1 [expr {$x - 0.15}] 144.0 [expr {$x + 0.15}] 145.6
            } else {
                rect via2 [expr {$x - 0.1}] 137.5 [expr {$x + 0.1}] 141.5
            }
        }
        rect metal3 74.9 137.4 88.5 141.6

        # scaled pmos reference
        device Mrefp1 sg13_hv_pmos 71.0 141.605 w 5.6 l 0.7 nf 2 topc 0
        rect metal1 70.85 144.0 71.15 147.0
        foreach {x1 y0} {69.70 139.1 70.31 138.68 71.39 138.68 72.00 139.1} {
            stub $x1 [expr {$x1 + 0.3}] $y0 131.05
        }
        track ab_stack_p 131.05 {69.70 72.30}
        stub 75.41 75.67 134.3 131.65
        track gp 131.65 {75.41 75.67}

        # class-ab pmos
        row -1 128.0 128.7 {gn 123.05 gp 122.45 ab_gate_p 121.85 ab_stack_p 121.25 ab_cascode_n 120.65 pab 120.05} {
            {Mabp sg13_hv_pmos 64.5 4 2 gn gp ab_gate_p}
            {Mrefp2 sg13_hv_pmos 69.0 4 2 ab_gate_p ab_stack_p ab_gate_p}
            {Mrefn0 sg13_hv_pmos 73.5 4 2 ab_cascode_n vdd pab}
        }

        # pmos clamps
        row -1 117.6 118.3 {gp 115.65 biased 115.05 ab_gate_p 114.45 unbiased 113.85} {
            {Mclampp sg13_hv_pmos 64.0 1 0.5 gp vdd biased}
            {Mclampabp sg13_hv_pmos 67.0 1 0.5 ab_gate_p vdd biased}
            {Mbiasedp sg13_hv_pmos 70.0 1 1 biased vdd unbiased}
        }

        # nmos clamps
        row 1 28.6 27.9 {ab_gate_p 31.55 nab 32.15 gn 32.75 unbiased 33.35 ab_gate_n 33.95 biased 34.55} {
            {Mrefp0 sg13_hv_nmos 64.5 2 2 ab_gate_p vss nab}
            {Mclampn sg13_hv_nmos 68.5 1 0.5 gn vss unbiased}
            {Mclampabn sg13_hv_nmos 71.5 1 0.5 ab_gate_n vss unbiased}
            {Mbiasedn sg13_hv_nmos 74.5 1 1 biased vss unbiased}
        }

        # class-ab nmos
        row 1 20.4 19.5 {ab_cascode_n 23.5 ab_drain_n 23.5 ab_gate_n 24.1 gp 24.7 gn 25.3 ab_stack_n 25.9} {
            {Mrefn3 sg13_hv_nmos 64.5 2 2 ab_cascode_n ab_gate_n ab_cascode_n}
            {Mabcascode sg13_hv_nmos 69.0 2 2 gp ab_drain_n ab_cascode_n}
            {Mabn sg13_hv_nmos 73.5 2 2 ab_drain_n gn ab_gate_n}
            {Mrefn2 sg13_hv_nmos 78.0 2 2 ab_gate_n ab_stack_n ab_gate_n}
        }

        # output nmos
        device Moutn sg13_hv_nmos 83.0 9.495 w 10 l 0.5 nf 2 botc 0
        ring hvpsd hvpsc 80.17 2.6 85.83 16.6
        rect metal1 80.5 1.5 85.5 3.0
        rect metal1 82.85 3.3 83.15 4.6
        rect metal1 82.345 14.515 83.655 14.725
        rect metal2 82.42 14.6 82.70 15.5
        rect metal2 82.42 15.2 83.58 15.5
        foreach x {82.12 83.88} {
            rect via2 [expr {$x - 0.1}] 7.4 [expr {$x + 0.1}] 11.4
        }
        rect metal3 81.9 7.3 88.5 11.5
        stub 83.31 83.57 14.6 17.25
        track gn 17.25 {83.31 83.57}

        # scaled nmos reference
        device Mrefn1 sg13_hv_nmos 76.0 6.095 w 5.2 l 1.5 nf 1 botc 0
        rect metal1 76.79 1.5 77.09 3.6
        stub 74.84 75.14 8.4 17.85
        stub 75.85 76.15 8.82 17.85
        track ab_stack_n 17.85 {74.84 76.15}

        # nulling resistors
        foreach {name x} {Rzp 66.0 Rzn 69.0} {
            device $name rhigh $x 75.0 w 1 l 7 bar 0 guard 0
            getcell atrestboost_output_rhigh child 0 0 parent $x 75.0
            identify ${name}_layers
            via2 $x 71.26
            via2 $x 78.74
        }
        rect metal3 65.7 78.59 88.5 78.89
        rect metal3 68.85 69.35 69.15 71.45

        # output bus
        rect metal3 86.5 7.3 88.5 141.6
        rect metal2 86.5 7.3 88.5 141.6
        foreach {y1 y2} {7.5 11.3 74.2 79.0 137.6 141.4} {
            rect via2 86.7 $y1 88.3 $y2
        }

        # miller capacitors
        # each column is four 26.5 um units in one generated array, top plates at one end
        device Ccp cap_cmim 14.85 75.0 w 26.5 l 26.5 nx 1 ny 4
        device Ccn cap_cmim 44.55 75.0 w 26.5 l 26.5 nx 1 ny 4

        # top plates
        rect metal6 13.95 129.5 15.75 135.1
        plate 14.85 133.8
        rect metal3 14.4 132.85 15.3 137.7
        rect metal6 43.65 15.0 45.45 20.5
        rect metal5 43.55 15.2 45.55 17.2
        rect via5 44.24 15.38 44.86 16.0
        bottom 44.55 16.8
        rect metal3 44.1 12.3 45.0 17.15

        # bottom plates
        rect metal5 28.5 70.4 30.15 72.1
        bottom 29.45 71.25
        rect metal3 29.0 71.11 66.3 71.41
        rect metal5 58.2 68.8 60.2 70.2
        bottom 59.3 69.5
        rect metal3 58.85 69.35 69.15 69.65

        # port lines
        track gp 137.5 {2.2}
        track gn 12.5 {2.2}
        track pab 139.4 {46.2}
        track unbiased 142.2 {43.3}
        track nab 5.0 {45.8}

        # trunk lines
        dict for {net x} $trunk {
            set ys [dict get $taps $net]
            rect metal2 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] \
                [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
        }

        # ports
        box 0 $top $width $height
        label vdd c metal2
        port make
        box 0 0 $width 2
        label vss c metal2
        port make
        pad gp 1.0 136.5 3.0 138.5
        pad gn 1.0 11.5 3.0 13.5
        pad pab 45.0 138.4 47.0 140.4
        pad unbiased 41.5 141.2 43.5 143.2
        pad nab 44.0 4.0 46.0 6.0
        pad out 86.5 74.0 88.5 76.0

        select clear
        writeall force atrestboost_output {*}[cellname list children atrestboost_output]
        units {*}$units
        snap $snap
    }
}

atrestboost_output::draw
