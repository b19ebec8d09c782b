v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 40 0 0 {name=p1 lab=vdd}
C {ipin.sym} 40 60 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 80 0 0 {name=p3 lab=inp}
C {ipin.sym} 40 100 0 0 {name=p4 lab=inn}
C {ipin.sym} 40 120 0 0 {name=p5 lab=nb}
C {ipin.sym} 40 140 0 0 {name=p6 lab=pb}
C {ipin.sym} 40 160 0 0 {name=p7 lab=ncas}
C {ipin.sym} 40 180 0 0 {name=p8 lab=pcas}
C {opin.sym} 120 40 0 0 {name=p9 lab=gp}
C {opin.sym} 120 60 0 0 {name=p10 lab=gn}
T {summing mirror and cascodes} 200 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 0 0 {name=M5 l=2.5u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l1 lab=mirror_top}
C {lab_pin.sym} 320 70 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 320 100 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 320 130 0 1 {name=l4 lab=top_left}
T {100 um2; 400 um2 left ngspice without an operating point of the ac benches} 360 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 100 0 0 {name=M6 l=2.5u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 100 0 0 {name=l5 lab=mirror_top}
C {lab_pin.sym} 720 70 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 720 100 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 720 130 0 1 {name=l8 lab=top_right}
T {matches M5} 760 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 250 0 0 {name=M7 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 250 0 0 {name=l9 lab=pcas}
C {lab_pin.sym} 320 220 0 1 {name=l10 lab=top_left}
C {lab_pin.sym} 320 250 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 320 280 0 1 {name=l12 lab=mirror_top}
T {cascode, low ic at 1.6 uA boosted fast} 360 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 250 0 0 {name=M8 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 250 0 0 {name=l13 lab=pcas}
C {lab_pin.sym} 720 220 0 1 {name=l14 lab=top_right}
C {lab_pin.sym} 720 250 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 720 280 0 1 {name=l16 lab=gp}
T {matches M7} 760 240 0 0 0.2 0.2 {}
T {floating current source} 200 330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=Mfloatn l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l17 lab=float_n}
C {lab_pin.sym} 320 370 0 1 {name=l18 lab=mirror_top}
C {lab_pin.sym} 320 400 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 320 430 0 1 {name=l20 lab=mirror_bottom}
T {1/4 of its stack device, left branch near iref/2} 360 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 520 0 0 {name=Mfloatp l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 520 0 0 {name=l21 lab=float_p}
C {lab_pin.sym} 320 490 0 1 {name=l22 lab=mirror_top}
C {lab_pin.sym} 320 520 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 320 550 0 1 {name=l24 lab=mirror_bottom}
T {1/4 of its stack device} 360 510 0 0 0.2 0.2 {}
T {fold mirror and cascodes} 200 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 680 0 0 {name=M11 l=0.5u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 680 0 0 {name=l25 lab=ncas}
C {lab_pin.sym} 320 650 0 1 {name=l26 lab=mirror_bottom}
C {lab_pin.sym} 320 680 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 320 710 0 1 {name=l28 lab=bottom_left}
T {cascode; 24 um gives 100 mV of fold margin at idle at ss_cold, and wider ones let the impact-ionisation current of the class-AB pair outweigh the output conductance at gn at ff_hot; short l for the same reason} 360 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 680 0 0 {name=M12 l=0.5u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 680 0 0 {name=l29 lab=ncas}
C {lab_pin.sym} 720 650 0 1 {name=l30 lab=gn}
C {lab_pin.sym} 720 680 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 720 710 0 1 {name=l32 lab=bottom_right}
T {matches M11} 760 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 830 0 0 {name=M9 l=5u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 830 0 0 {name=l33 lab=mirror_bottom}
C {lab_pin.sym} 320 800 0 1 {name=l34 lab=bottom_left}
C {lab_pin.sym} 320 830 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 320 860 0 1 {name=l36 lab=vss}
T {120 um2, ic under 2 at 3.2 uA; four times the area slows the mirror and moves the output by 10 mV on a speed change} 360 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 830 0 0 {name=M10 l=5u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 830 0 0 {name=l37 lab=mirror_bottom}
C {lab_pin.sym} 720 800 0 1 {name=l38 lab=bottom_right}
C {lab_pin.sym} 720 830 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 720 860 0 1 {name=l40 lab=vss}
T {matches M9} 760 820 0 0 0.2 0.2 {}
T {input pairs} 1100 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=M1 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=l41 lab=inn}
C {lab_pin.sym} 1220 70 0 1 {name=l42 lab=top_left}
C {lab_pin.sym} 1220 100 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1220 130 0 1 {name=l44 lab=tail_n}
T {80 um2 for offset, weak inversion at idle} 1260 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 100 0 0 {name=M2 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 100 0 0 {name=l45 lab=inp}
C {lab_pin.sym} 1620 70 0 1 {name=l46 lab=top_right}
C {lab_pin.sym} 1620 100 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1620 130 0 1 {name=l48 lab=tail_n}
T {matches M1} 1660 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 250 0 0 {name=Mtailn l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 250 0 0 {name=l49 lab=nb}
C {lab_pin.sym} 1420 220 0 1 {name=l50 lab=tail_n}
C {lab_pin.sym} 1420 250 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1420 280 0 1 {name=l52 lab=vss}
T {nb unit, one reference current} 1460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 400 0 0 {name=Mtailp l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 400 0 0 {name=l53 lab=pb}
C {lab_pin.sym} 1420 370 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1420 400 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1420 430 0 1 {name=l56 lab=tail_p}
T {pb unit, one reference current} 1460 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 550 0 0 {name=M3 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 550 0 0 {name=l57 lab=inn}
C {lab_pin.sym} 1220 520 0 1 {name=l58 lab=tail_p}
C {lab_pin.sym} 1220 550 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1220 580 0 1 {name=l60 lab=bottom_left}
T {80 um2 for offset, weak inversion at idle} 1260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 550 0 0 {name=M4 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 550 0 0 {name=l61 lab=inp}
C {lab_pin.sym} 1620 520 0 1 {name=l62 lab=tail_p}
C {lab_pin.sym} 1620 550 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1620 580 0 1 {name=l64 lab=bottom_right}
T {matches M3} 1660 540 0 0 0.2 0.2 {}
T {floating source bias stacks} 1100 650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 730 0 0 {name=Mstackn0 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 730 0 0 {name=l65 lab=pb}
C {lab_pin.sym} 1220 700 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1220 730 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1220 760 0 1 {name=l68 lab=float_n}
T {pb unit} 1260 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 860 0 0 {name=Mstackn2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 860 0 0 {name=l69 lab=float_n}
C {lab_pin.sym} 1220 830 0 1 {name=l70 lab=float_n}
C {lab_pin.sym} 1220 860 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1220 890 0 1 {name=l72 lab=stack_n}
T {4 times Mfloatn} 1260 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 990 0 0 {name=Mstackn1 l=5u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 990 0 0 {name=l73 lab=stack_n}
C {lab_pin.sym} 1220 960 0 1 {name=l74 lab=stack_n}
C {lab_pin.sym} 1220 990 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1220 1020 0 1 {name=l76 lab=vss}
T {replica of M9} 1260 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 730 0 0 {name=Mstackp0 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 730 0 0 {name=l77 lab=nb}
C {lab_pin.sym} 1620 700 0 1 {name=l78 lab=float_p}
C {lab_pin.sym} 1620 730 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1620 760 0 1 {name=l80 lab=vss}
T {nb unit} 1660 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 860 0 0 {name=Mstackp2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 860 0 0 {name=l81 lab=float_p}
C {lab_pin.sym} 1620 830 0 1 {name=l82 lab=stack_p}
C {lab_pin.sym} 1620 860 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1620 890 0 1 {name=l84 lab=float_p}
T {4 times Mfloatp} 1660 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 990 0 0 {name=Mstackp1 l=2.5u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 990 0 0 {name=l85 lab=stack_p}
C {lab_pin.sym} 1620 960 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1620 990 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1620 1020 0 1 {name=l88 lab=stack_p}
T {replica of M5} 1660 980 0 0 0.2 0.2 {}
