namespace eval mcs {}

# helpers
proc mcs::um {v} {expr {round($v * 200) / 200.0}}

proc mcs::rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc mcs::square {layer x y h} {
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc mcs::via1 {x y} {square m1 $x $y 0.15; square m2 $x $y 0.15; square via1 $x $y 0.1}
proc mcs::via2 {x y} {square m2 $x $y 0.15; square m3 $x $y 0.15; square via2 $x $y 0.1}
proc mcs::vwire {layer x y1 y2} {rect $layer [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2}
proc mcs::hwire {layer y x1 x2} {rect $layer $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]}

# m2 between two vias, long enough for the minimum metal2 area
proc mcs::stub {x y1 y2} {
    set lo [expr {min($y1, $y2) - 0.15}]
    set hi [expr {max($y1 + 0.15, $y2 + 0.15, $lo + 0.5)}]
    vwire m2 $x $lo $hi
}

# substrate or well tie: p or n, a strip with one row of contacts.
# strips stay 0.6 um from device diffusion, because pSD must keep 0.4 um from an nmos gate (pSD.j1),
# and 0.65 um inside the nwell edge (NW.e1).
proc mcs::tap {type x1 y1 x2 y2} {
    rect m1 $x1 $y1 $x2 $y2
    rect hv${type}subdiff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect hv${type}subdiffcont [expr {$x1 + 0.15}] [expr {$yc - 0.1}] [expr {$x2 - 0.15}] [expr {$yc + 0.1}]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect hv${type}subdiffcont [expr {$xc - 0.1}] [expr {$y1 + 0.8}] [expr {$xc + 0.1}] [expr {$y2 - 0.8}]
    }
}

proc mcs::ring {type x1 y1 x2 y2} {
    tap $type $x1 $y1 $x2 [expr {$y1 + 0.6}]
    tap $type $x1 [expr {$y2 - 0.6}] $x2 $y2
    tap $type $x1 $y1 [expr {$x1 + 0.6}] $y2
    tap $type [expr {$x2 - 0.6}] $y1 $x2 $y2
}

# kit device with its diffusion's lower left corner at x y; gate contacts on top or bottom
proc mcs::mos {name type w l nf x y {gate top}} {
    variable dev
    set top [expr {$gate eq "top"}]
    if {$type eq "p"} {
        set dx 0.62
        set dy 0.62
    } else {
        set dx 0
        set dy [expr {$top ? 0.18 : 0.37}]
    }
    set x0 [um [expr {$x - $dx}]]
    set y0 [um [expr {$y - $dy}]]
    box values $x0 $y0 $x0 $y0
    magic::gencell sg13g2::sg13_hv_${type}mos $name w $w l $l nf $nf topc $top botc [expr {!$top}] \
        viasrc 0 viadrn 0 viagate 0 doports 0
    set dev($name) [list $x $y $w $l $top $nf]
}

proc mcs::sdx {name k} {
    lassign $::mcs::dev($name) x y w l
    expr {$x + 0.15 + $k * ($l + 0.38)}
}

proc mcs::gx {name k} {
    lassign $::mcs::dev($name) x y w l
    expr {$x + 0.15 + ($k + 0.5) * ($l + 0.38)}
}

proc mcs::gy {name} {
    lassign $::mcs::dev($name) x y w l top
    expr {$top ? $y + $w + 0.22 : $y - 0.22}
}

# source or drain contact k to an m3 track at y
proc mcs::sd {name k y} {
    lassign $::mcs::dev($name) x0 y0 w
    set x [sdx $name $k]
    set yv [expr {max($y0 + 0.22, min($y0 + $w - 0.22, $y))}]
    via1 $x $yv
    stub $x $yv $y
    via2 $x $y
}

# gate of finger k to an m3 track at y
proc mcs::gate {name k y} {
    set x [gx $name $k]
    set yg [gy $name]
    via1 $x $yg
    stub $x $yg $y
    via2 $x $y
}

# contact k to an m1 supply strip at y
proc mcs::tie {name k y} {
    lassign $::mcs::dev($name) x0 y0 w
    set x [sdx $name $k]
    rect m1 [expr {$x - 0.13}] [expr {$y0 + $w / 2.0}] [expr {$x + 0.13}] $y
}

# dummy with every terminal on the supply strip at y
proc mcs::dummy {name type w l nf x y bus} {
    mos $name $type $w $l $nf $x $y
    set yg [gy $name]
    for {set k 0} {$k <= $nf} {incr k} {
        tie $name $k $bus
        tie $name $k $yg
    }
    rect m1 [expr {[sdx $name 0] - 0.13}] [expr {$yg - 0.08}] [expr {[sdx $name $nf] + 0.13}] [expr {$yg + 0.08}]
}

# m3 tracks: a dict of net and y, each from x1 to x2
proc mcs::tracks {dict x1 x2} {
    dict for {net y} $dict {hwire m3 $y $x1 $x2}
}

# m2 spine of a net at x, joined to the m3 tracks at each y
proc mcs::spine {x args} {
    set ys [lsort -real $args]
    vwire m2 $x [lindex $ys 0] [lindex $ys end]
    foreach y $ys {via2 $x $y}
}

proc mcs::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    select area label
    port make
    select clear
}

# y of a net's track in each of a list of track dicts
proc mcs::at {tracks net} {
    set ys {}
    foreach t $tracks {
        if {[dict exists $t $net]} {lappend ys [dict get $t $net]}
    }
    return $ys
}

# x of each selector net's m2 spine, pmos pair's nets on the left, nmos pair's on the right
set mcs::spine_x {
    pcopy1 2.3 pcopy2 2.95 pcmp1 3.6 pcmp2 4.25 pload1 4.9 pload2 5.55
    ncopy1 46.9 ncopy2 47.55 ncmp1 48.2 ncmp2 48.85 nload1 49.5 nload2 50.15
}

# l = 8 um mirror row: dummy, two cells of two units around a shared source, dummy.
# units lists drain and gate of each unit, or dummy for a whole cell.
set mcs::mirror_x {1.5 10.78 28.44 46.1}

proc mcs::mirror_row {name type w y bus tracks units} {
    lassign $::mcs::mirror_x xl xa xb xr
    dummy ${name}_l $type $w 8 1 $xl $y $bus
    dummy ${name}_r $type $w 8 1 $xr $y $bus
    foreach cell {a b} x [list $xa $xb] pair [list [lrange $units 0 1] [lrange $units 2 3]] {
        if {[lindex $pair 0] eq "dummy"} {
            dummy ${name}_$cell $type $w 8 2 $x $y $bus
            continue
        }
        mos ${name}_$cell $type $w 8 2 $x $y
        tie ${name}_$cell 1 $bus
        foreach f {0 1} unit $pair {
            lassign $unit drain g
            sd ${name}_$cell [expr {2 * $f}] [dict get $tracks $drain]
            gate ${name}_$cell $f [dict get $tracks $g]
        }
    }
    # tracks only for the nets that the row uses, from the net's spine to the last contact,
    # to keep wiring capacitance off the selector's nodes
    set x1 [expr {[sdx ${name}_a 0] - 0.15}]
    set x2 [expr {[sdx ${name}_b 2] + 0.15}]
    dict for {net y} [used $tracks $units] {
        set x [dict get $::mcs::spine_x $net]
        hwire m3 $y [expr {min($x - 0.15, $x1)}] [expr {max($x + 0.15, $x2)}]
    }
}

# the tracks of a row that its units use
proc mcs::used {tracks units} {
    set nets {}
    foreach unit $units {
        if {$unit ne "dummy"} {lappend nets {*}$unit}
    }
    dict filter $tracks script {net y} {expr {$net in $nets}}
}

# track heights over a row, 0.65 um apart
proc mcs::offsets {y nets {first -0.6}} {
    set d {}
    foreach net $nets {
        dict set d $net [expr {$y + $first}]
        set first [expr {$first + 0.65}]
    }
    return $d
}

# unit cells of 2 um, l = 8 um: each cell holds one unit of either branch in the same role.
# load, comparator and copy are 5 : 7 : 5 cells, spread over nine rows of two, one dummy cell.
set mcs::pattern {{L Y} {C C} {Y L} {C C} {L X} {C Y} {Y L} {C C} {L Y}}

proc mcs::unit_block {name type y0 nets} {
    lassign $nets copy1 copy2 cmp1 cmp2 load1 load2
    set roles [dict create L [list $load1 $load2] C [list $cmp1 $cmp2] Y [list $copy1 $copy2]]
    set tap [expr {$type eq "p" ? "n" : "p"}]
    set all {}
    for {set r 0} {$r < 9} {incr r} {
        set y [expr {$y0 + 4 * $r}]
        set bus [expr {$y - 0.85}]
        tap $tap 0.75 [expr {$bus - 0.25}] 55.0 [expr {$bus + 0.25}]
        set units {}
        foreach role [lindex $::mcs::pattern $r] c {0 1} {
            if {$role eq "X"} {
                lappend units dummy dummy
                continue
            }
            lassign [dict get $roles $role] n1 n2
            set pair [list [list $n1 $load1] [list $n2 $load2]]
            if {($r + $c) % 2} {set pair [lreverse $pair]}
            lappend units {*}$pair
        }
        set t [offsets $y $nets]
        mirror_row $name$r $type 2 $y $bus $t $units
        lappend all [used $t $units]
    }
    return $all
}

# layout
proc mcs::draw {} {
    set W 90.0
    set H 112.0

    load atrestboost_mcs
    box values -10 -10 [expr {$W + 10}] [expr {$H + 10}]
    select area
    delete
    select clear

    # supply rails
    foreach {net y} [list vss 0 vdd [expr {$H - 2}]] {
        rect m1 0 $y $W [expr {$y + 2}]
        rect m2 0 $y $W [expr {$y + 2}]
        rect via1 0.5 [expr {$y + 0.5}] [expr {$W - 0.5}] [expr {$y + 1.5}]
    }

    # nwell over the pmos half
    rect nwell 0.1 55.5 89.9 [expr {$H - 1.5}]

    # pmos pair selector, unit cells
    set te [unit_block me n 3.75 {pcopy1 pcopy2 pcmp1 pcmp2 pload1 pload2}]

    # pmos pair selector, hold-off and flag pull-down
    set y 39.7
    tap p 0.75 [expr {$y - 1.1}] 47.0 [expr {$y - 0.6}]
    mos m31 n 0.5 16 2 10.0 $y
    mos m39 n 2 0.5 2 44.0 $y
    set t [dict create flagp [expr {$y - 0.6}] nsense [expr {$y + 1.35}] pcmp1 [expr {$y + 2.75}] pcmp2 [expr {$y + 3.4}]]
    tie m31 1 [expr {$y - 0.85}]
    sd m31 0 [dict get $t pcmp1]
    sd m31 2 [dict get $t pcmp2]
    gate m31 0 [dict get $t nsense]
    gate m31 1 [dict get $t nsense]
    tie m39 0 [expr {$y - 0.85}]
    tie m39 2 [expr {$y - 0.85}]
    sd m39 1 [dict get $t flagp]
    gate m39 0 [dict get $t pcmp1]
    gate m39 1 [dict get $t pcmp2]
    tracks $t 2.0 54.3
    set tsn $t

    # nmos pair selector, copy diodes and cross mirrors
    set y 44.4
    tap p 0.75 [expr {$y - 1.1}] 55.0 [expr {$y - 0.6}]
    set tdr [offsets $y {ncopy1 ncopy2 ncmp1 ncmp2}]
    mirror_row md n 10 $y [expr {$y - 0.85}] $tdr {{ncopy1 ncopy1} {ncmp2 ncopy1} {ncmp1 ncopy2} {ncopy2 ncopy2}}

    # crossing tracks to the pairs
    set tx [offsets 47.3 {nload1 nload2 pload1 pload2 nsense flagn flagp} 0]

    # nmos pair selector, unit cells
    set tc [unit_block mc p 57.3 {ncopy1 ncopy2 ncmp1 ncmp2 nload1 nload2}]

    # nmos pair selector, hold-off and flag pull-up
    set y 93.1
    tap n 0.75 [expr {$y - 1.1}] 47.0 [expr {$y - 0.6}]
    mos m11 p 0.5 16 2 10.0 $y
    mos m17 p 4 0.5 2 44.0 $y
    set t [dict create flagn [expr {$y + 0.05}] psense [expr {$y + 1.35}] ncmp1 [expr {$y + 4.75}] ncmp2 [expr {$y + 5.4}]]
    tie m11 1 [expr {$y - 0.85}]
    sd m11 0 [dict get $t ncmp1]
    sd m11 2 [dict get $t ncmp2]
    gate m11 0 [dict get $t psense]
    gate m11 1 [dict get $t psense]
    tie m17 0 [expr {$y - 0.85}]
    tie m17 2 [expr {$y - 0.85}]
    sd m17 1 [dict get $t flagn]
    gate m17 0 [dict get $t ncmp1]
    gate m17 1 [dict get $t ncmp2]
    tracks [dict remove $t psense] 2.0 54.3
    set tsp $t

    # pmos pair selector, copy diodes and cross mirrors
    set y 98.9
    tap n 0.75 [expr {$y - 1.1}] 55.0 [expr {$y - 0.6}]
    set tf [offsets $y {pcopy1 pcopy2 pcmp1 pcmp2} 3.0]
    mirror_row mf p 10 $y [expr {$y - 0.85}] $tf {{pcopy1 pcopy1} {pcmp2 pcopy1} {pcmp1 pcopy2} {pcopy2 pcopy2}}

    # supply straps on the left edge
    rect m1 0.75 2.0 1.15 43.8
    rect m1 0.75 56.2 1.15 [expr {$H - 2}]

    # selector spines over the dummies
    foreach net {pcopy1 pcopy2} {
        spine [dict get $mcs::spine_x $net] {*}[at $te $net] [dict get $tf $net]
    }
    foreach net {pcmp1 pcmp2} {
        spine [dict get $mcs::spine_x $net] {*}[at $te $net] [dict get $tsn $net] [dict get $tf $net]
    }
    foreach net {pload1 pload2} {
        spine [dict get $mcs::spine_x $net] {*}[at $te $net] [dict get $tx $net]
    }
    foreach net {ncopy1 ncopy2} {
        spine [dict get $mcs::spine_x $net] [dict get $tdr $net] {*}[at $tc $net]
    }
    foreach net {ncmp1 ncmp2} {
        spine [dict get $mcs::spine_x $net] [dict get $tdr $net] {*}[at $tc $net] [dict get $tsp $net]
    }
    foreach net {nload1 nload2} {
        spine [dict get $mcs::spine_x $net] [dict get $tx $net] {*}[at $tc $net]
    }
    spine 50.8 [dict get $tsp flagn] [dict get $tx flagn]
    spine 51.45 [dict get $tsn flagp] [dict get $tx flagp]
    spine 52.1 [dict get $tsn nsense] [dict get $tx nsense]

    # nmos sense pair, ABBA in halves of 10 um, dummies, guard ring
    ring p 58.5 2.6 89.28 15.2
    rect m1 58.5 2.0 89.28 2.6
    mos ma n 10 4 4 64.98 3.8
    dummy mal n 10 4 1 59.7 3.8 2.9
    dummy mar n 10 4 1 83.4 3.8 2.9
    set ta [offsets 3.8 {sensep sensen nload1 nload2 ntail} 1.0]
    foreach k {0 1 2 3 4} net {nload1 ntail nload2 ntail nload1} {sd ma $k [dict get $ta $net]}
    foreach k {0 1 2 3} net {sensep sensen sensen sensep} {gate ma $k [dict get $ta $net]}
    tracks $ta 60.2 82.8

    # tail and flag pull-down
    tap p 64.5 17.25 76.2 17.75
    mos m3 n 3 4 1 65.0 18.35
    mos m19 n 2 4 1 71.0 18.35
    tie m3 0 17.5
    tie m19 0 17.5
    sd m3 1 19.0
    sd m19 1 19.65
    gate m3 0 22.0
    gate m19 0 22.0
    hwire m3 19.0 62.85 69.7
    hwire m3 19.65 75.4 87.4
    hwire m3 22.0 67.2 86.75
    # bus to the guard ring
    via1 70.34 17.5
    via1 70.34 14.9
    vwire m2 70.34 14.9 23.35

    # bleeders, above the tail on a tie strap of their own
    tap p 64.5 23.1 83.0 23.6
    mos m41 n 2.25 8 2 65.0 24.2
    tie m41 1 23.35
    sd m41 0 24.6
    sd m41 2 25.25
    gate m41 0 27.3
    gate m41 1 27.3
    hwire m3 24.6 61.55 65.3
    hwire m3 25.25 62.2 82.06
    hwire m3 27.3 67.2 86.75
    via1 70.34 23.35

    # comparator clamps of the pmos pair selector, two diodes each, above the bleeders
    tap p 64.3 28.9 82.0 29.4
    vwire m2 70.34 23.35 29.15
    via1 70.34 29.15
    set tk [dict create pclamp1 32.3 pclamp2 32.95 pcmp1 [dict get $tsn pcmp1] pcmp2 [dict get $tsn pcmp2]]
    foreach {lower upper x1 x2 clamp cmp} {m46 m45 64.6 71.6 pclamp1 pcmp1 m48 m47 75.1 78.6 pclamp2 pcmp2} {
        mos $lower n 1 2 1 $x1 30.0
        mos $upper n 1 2 1 $x2 30.0
        tie $lower 0 29.15
        sd $lower 1 [dict get $tk $clamp]
        gate $lower 0 [dict get $tk $clamp]
        sd $upper 0 [dict get $tk $clamp]
        sd $upper 1 [dict get $tk $cmp]
        gate $upper 0 [dict get $tk $cmp]
        hwire m3 [dict get $tk $clamp] [expr {[gx $lower 0] - 0.15}] [expr {[sdx $upper 0] + 0.15}]
        hwire m3 [dict get $tk $cmp] 54.0 [expr {[sdx $upper 1] + 0.15}]
    }

    # pmos sense pair, ABBA in halves of 10 um, dummies, guard ring
    set yr [expr {$H - 15.2}]
    ring n 58.5 $yr 89.28 [expr {$yr + 12.6}]
    rect m1 58.5 [expr {$yr + 12.6}] 89.28 [expr {$H - 2}]
    mos mb p 10 4 4 64.98 [expr {$yr + 1.2}]
    dummy mbl p 10 4 1 59.7 [expr {$yr + 1.2}] [expr {$yr + 12.3}]
    dummy mbr p 10 4 1 83.4 [expr {$yr + 1.2}] [expr {$yr + 12.3}]
    set tb [offsets [expr {$yr + 1.2}] {sensep sensen pload1 pload2 ptail} 1.0]
    foreach k {0 1 2 3 4} net {pload1 ptail pload2 ptail pload1} {sd mb $k [dict get $tb $net]}
    foreach k {0 1 2 3} net {sensep sensen sensen sensep} {gate mb $k [dict get $tb $net]}
    tracks $tb 60.2 85.45

    hwire m3 [dict get $tsp psense] 18.2 88.05

    # tail and flag pull-up
    set y [expr {$yr - 3.25}]
    tap n 64.5 $y 76.2 [expr {$y + 0.5}]
    set tp2 [dict create psense [expr {$y - 7.8}] ptail [expr {$y - 3.5}] flagp [expr {$y - 2.85}]]
    mos m23 p 6 4 1 65.0 [expr {$y - 6.6}] bottom
    mos m37 p 4 4 1 71.0 [expr {$y - 4.6}] bottom
    tie m23 0 [expr {$y + 0.25}]
    tie m37 0 [expr {$y + 0.25}]
    sd m23 1 [dict get $tp2 ptail]
    sd m37 1 [dict get $tp2 flagp]
    gate m23 0 [dict get $tp2 psense]
    gate m37 0 [dict get $tp2 psense]
    hwire m3 [dict get $tp2 ptail] 69.35 85.45
    hwire m3 [dict get $tp2 flagp] 75.35 86.1
    hwire m3 [dict get $tp2 psense] 67.2 88.05
    # bus to the guard ring
    via1 70.34 [expr {$y + 0.25}]
    via1 70.34 [expr {$yr + 0.3}]
    vwire m2 70.34 78.15 [expr {$yr + 0.3}]

    # bleeders, below the tail on a tie strap of their own
    set tp1 [dict create pload1 80.0 pload2 80.65]
    tap n 64.5 77.9 83.0 78.4
    mos m43 p 4.5 8 2 65.0 79.0
    tie m43 1 78.15
    sd m43 0 [dict get $tp1 pload1]
    sd m43 2 [dict get $tp1 pload2]
    gate m43 0 [dict get $tp2 psense]
    gate m43 1 [dict get $tp2 psense]
    hwire m3 [dict get $tp1 pload1] 65.0 84.15
    hwire m3 [dict get $tp1 pload2] 81.76 84.8
    via1 70.34 78.15

    # crossing tracks
    foreach {net x1 x2} {nload1 49.35 61.85 nload2 50.0 62.5 pload1 4.75 84.15 pload2 5.4 84.8
            nsense 51.95 86.75 flagn 50.65 87.4 flagp 51.3 86.1} {
        hwire m3 [dict get $tx $net] $x1 $x2
    }

    # pair spines
    spine 60.4 [dict get $ta sensep] [dict get $tb sensep] 30.0
    spine 61.05 [dict get $ta sensen] [dict get $tb sensen] 33.5
    spine 61.7 [dict get $ta nload1] 24.6 [dict get $tx nload1]
    spine 62.35 [dict get $ta nload2] 25.25 [dict get $tx nload2]
    spine 63.0 [dict get $ta ntail] 19.0
    spine 84.0 [dict get $tx pload1] [dict get $tp1 pload1] [dict get $tb pload1]
    spine 84.65 [dict get $tx pload2] [dict get $tp1 pload2] [dict get $tb pload2]
    spine 85.3 [dict get $tp2 ptail] [dict get $tb ptail]
    spine 85.95 [dict get $tx flagp] [dict get $tp2 flagp] 65.0
    spine 86.6 22.0 27.3 [dict get $tx nsense] 30.0
    spine 87.25 19.65 [dict get $tx flagn] 33.5
    spine 87.9 70.0 [dict get $tp2 psense] [dict get $tsp psense]

    # ports
    pin vdd m2 0 [expr {$H - 2}] $W $H
    pin vss m2 0 0 $W 2
    foreach {net x y} {sensep 60.4 30.0 sensen 61.05 33.5 nsense 86.6 30.0 psense 87.9 70.0
            flagp 85.95 65.0 flagn 87.25 33.5} {
        pin $net m3 [expr {$x - 1}] [expr {$y - 1}] [expr {$x + 1}] [expr {$y + 1}]
    }
}

mcs::draw

# save
save atrestboost_mcs
writeall force {*}[cellname list children atrestboost_mcs]
