v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input pairs} 60 -70 0 0 0.3 0.3 {}
T {summing mirror, cascodes and floating source} 600 -70 0 0 0.3 0.3 {}
T {floating source bias} 1240 -70 0 0 0.3 0.3 {}
C {ipin.sym} 60 0 0 0 {name=p1 lab=vdd}
C {ipin.sym} 60 760 0 0 {name=p2 lab=vss}
C {ipin.sym} -40 280 0 0 {name=p3 lab=inp}
C {ipin.sym} -40 300 0 0 {name=p4 lab=inn}
C {ipin.sym} -40 320 0 0 {name=p5 lab=nb}
C {ipin.sym} -40 340 0 0 {name=p6 lab=pb}
C {ipin.sym} -40 360 0 0 {name=p7 lab=ncas}
C {ipin.sym} -40 380 0 0 {name=p8 lab=pcas}
C {opin.sym} 1180 250 0 0 {name=p9 lab=gp}
C {opin.sym} 1180 410 0 0 {name=p10 lab=gn}
N 60 0 260 0 {lab=vdd}
N 260 0 740 0 {lab=vdd}
N 740 0 1040 0 {lab=vdd}
N 1040 0 1300 0 {lab=vdd}
N 1300 0 1560 0 {lab=vdd}
N 60 760 260 760 {lab=vss}
N 260 760 740 760 {lab=vss}
N 740 760 1040 760 {lab=vss}
N 1040 760 1300 760 {lab=vss}
N 1300 760 1560 760 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 80 0 1 {name=M5 l=2.5u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 740 80 740 50 {lab=vdd}
N 740 50 740 0 {lab=vdd}
T {100 um2; 400 um2 gave
no op point in the ac benches} 640 56 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 80 0 0 {name=M6 l=2.5u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1040 80 1040 50 {lab=vdd}
N 1040 50 1040 0 {lab=vdd}
T {matches M5} 1140 56 0 0 0.2 0.2 {}
N 780 80 890 80 {lab=mirror_top}
N 890 80 1000 80 {lab=mirror_top}
N 890 80 890 250 {lab=mirror_top}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 190 0 1 {name=M7 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 190 0 1 {name=l1 lab=pcas}
N 740 190 645 190 {lab=vdd}
C {lab_pin.sym} 645 190 0 0 {name=l2 lab=vdd}
T {cascode, low ic at
1.6 uA boosted fast} 730 224 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 190 0 0 {name=M8 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 190 0 0 {name=l3 lab=pcas}
N 1040 190 1135 190 {lab=vdd}
C {lab_pin.sym} 1135 190 0 1 {name=l4 lab=vdd}
T {matches M7} 1050 226 0 0 0.2 0.2 {}
N 740 110 740 125 {lab=top_left}
N 740 125 740 160 {lab=top_left}
N 1040 110 1040 145 {lab=top_right}
N 1040 145 1040 160 {lab=top_right}
N 740 220 740 250 {lab=mirror_top}
N 740 250 890 250 {lab=mirror_top}
C {lab_wire.sym} 860 250 0 0 {name=l5 lab=mirror_top}
N 740 250 740 330 {lab=mirror_top}
N 890 250 890 270 {lab=mirror_top}
N 1040 220 1040 250 {lab=gp}
N 1040 250 1180 250 {lab=gp}
C {sg13g2_pr/sg13_hv_nmos.sym} 910 300 0 1 {name=Mfloatn l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 890 300 795 300 {lab=vss}
C {lab_pin.sym} 795 300 0 0 {name=l6 lab=vss}
N 930 300 1260 300 {}
T {1/4 of its stack device,
left branch near iref/2} 955 308 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 360 0 1 {name=Mfloatp l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 740 360 645 360 {lab=vdd}
C {lab_pin.sym} 645 360 0 0 {name=l7 lab=vdd}
N 780 360 1520 360 {}
T {1/4 of its stack device} 730 394 0 1 0.2 0.2 {}
N 740 390 740 410 {lab=mirror_bottom}
N 890 330 890 410 {lab=mirror_bottom}
N 740 410 890 410 {lab=mirror_bottom}
C {lab_wire.sym} 880 410 0 0 {name=l8 lab=mirror_bottom}
N 740 410 740 430 {lab=mirror_bottom}
N 890 410 890 660 {lab=mirror_bottom}
N 1040 430 1040 410 {lab=gn}
N 1040 410 1180 410 {lab=gn}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 460 0 1 {name=M11 l=0.5u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 460 0 1 {name=l9 lab=ncas}
N 740 460 645 460 {lab=vss}
C {lab_pin.sym} 645 460 0 0 {name=l10 lab=vss}
T {cascode; 24 um gives
100 mV fold margin at
ss_cold; wider, or a
longer l, lets the class-AB
pair's impact ionisation
outweigh gn at ff_hot} 730 545 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 460 0 0 {name=M12 l=0.5u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 460 0 0 {name=l11 lab=ncas}
N 1040 460 1135 460 {lab=vss}
C {lab_pin.sym} 1135 460 0 1 {name=l12 lab=vss}
T {matches M11} 1050 498 0 0 0.2 0.2 {}
N 740 490 740 535 {lab=bottom_left}
N 740 535 740 630 {lab=bottom_left}
N 1040 490 1040 505 {lab=bottom_right}
N 1040 505 1040 630 {lab=bottom_right}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 660 0 1 {name=M9 l=5u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 740 660 740 690 {lab=vss}
N 740 690 740 760 {lab=vss}
T {120 um2, ic under 2 at 3.2 uA;
four times the area slows the
mirror and moves the output
by 10 mV on a speed change} 750 694 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 660 0 0 {name=M10 l=5u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1040 660 1040 690 {lab=vss}
N 1040 690 1040 760 {lab=vss}
T {matches M9} 1050 698 0 0 0.2 0.2 {}
N 780 660 890 660 {lab=mirror_bottom}
N 890 660 1000 660 {lab=mirror_bottom}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 420 0 0 {name=M1 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 420 0 0 {name=l13 lab=inn}
N 120 420 215 420 {lab=vss}
C {lab_pin.sym} 215 420 0 1 {name=l14 lab=vss}
T {80 um2 for offset,
weak inversion at idle} 130 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 420 0 1 {name=M2 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 420 0 1 {name=l15 lab=inp}
N 400 420 305 420 {lab=vss}
C {lab_pin.sym} 305 420 0 0 {name=l16 lab=vss}
T {matches M1} 390 366 0 1 0.2 0.2 {}
N 120 450 120 480 {}
N 120 480 260 480 {}
N 260 480 400 480 {}
N 400 480 400 450 {}
N 260 530 260 480 {}
N 120 390 120 340 {lab=top_left}
N 120 340 500 340 {lab=top_left}
N 500 340 500 125 {lab=top_left}
N 500 125 740 125 {lab=top_left}
C {lab_wire.sym} 600 125 0 0 {name=l17 lab=top_left}
N 400 390 400 360 {lab=top_right}
N 400 360 530 360 {lab=top_right}
N 530 360 530 145 {lab=top_right}
N 530 145 1040 145 {lab=top_right}
C {lab_wire.sym} 990 145 0 0 {name=l18 lab=top_right}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 560 0 0 {name=Mtailn l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 560 0 0 {name=l19 lab=nb}
N 260 560 260 590 {lab=vss}
N 260 590 260 760 {lab=vss}
T {nb unit, one
reference current} 360 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 80 0 0 {name=Mtailp l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 80 0 0 {name=l20 lab=pb}
N 260 80 260 50 {lab=vdd}
N 260 50 260 0 {lab=vdd}
T {pb unit, one
reference current} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 200 0 0 {name=M3 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 200 0 0 {name=l21 lab=inn}
N 120 200 215 200 {lab=vdd}
C {lab_pin.sym} 215 200 0 1 {name=l22 lab=vdd}
T {80 um2 for offset,
weak inversion at idle} 130 236 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 200 0 1 {name=M4 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 200 0 1 {name=l23 lab=inp}
N 400 200 305 200 {lab=vdd}
C {lab_pin.sym} 305 200 0 0 {name=l24 lab=vdd}
T {matches M3} 390 236 0 1 0.2 0.2 {}
N 120 170 120 140 {}
N 120 140 260 140 {}
N 260 140 400 140 {}
N 400 140 400 170 {}
N 260 110 260 140 {}
N 120 230 120 275 {lab=bottom_left}
N 120 275 560 275 {lab=bottom_left}
N 560 275 560 535 {lab=bottom_left}
N 560 535 740 535 {lab=bottom_left}
C {lab_wire.sym} 700 535 0 0 {name=l25 lab=bottom_left}
N 400 230 400 255 {lab=bottom_right}
N 400 255 590 255 {lab=bottom_right}
N 590 255 590 505 {lab=bottom_right}
N 590 505 1040 505 {lab=bottom_right}
C {lab_wire.sym} 1000 505 0 0 {name=l26 lab=bottom_right}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 80 0 0 {name=Mstackn0 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 80 0 0 {name=l27 lab=pb}
N 1300 80 1300 50 {lab=vdd}
N 1300 50 1300 0 {lab=vdd}
T {pb unit} 1310 116 0 0 0.2 0.2 {}
N 1300 110 1300 250 {}
N 1300 250 1300 270 {}
N 1260 300 1260 250 {}
N 1260 250 1300 250 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 300 0 0 {name=Mstackn2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1300 300 1395 300 {lab=vss}
C {lab_pin.sym} 1395 300 0 1 {name=l28 lab=vss}
T {4 times Mfloatn} 1310 336 0 0 0.2 0.2 {}
N 1300 330 1300 610 {}
N 1300 610 1300 630 {}
N 1260 660 1260 610 {}
N 1260 610 1300 610 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 660 0 0 {name=Mstackn1 l=5u w=24u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1300 660 1300 690 {lab=vss}
N 1300 690 1300 760 {lab=vss}
T {replica of M9} 1310 696 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 660 0 0 {name=Mstackp0 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 660 0 0 {name=l29 lab=nb}
N 1560 660 1560 690 {lab=vss}
N 1560 690 1560 760 {lab=vss}
T {nb unit} 1570 696 0 0 0.2 0.2 {}
N 1560 410 1560 630 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 360 0 0 {name=Mstackp2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1560 360 1655 360 {lab=vdd}
C {lab_pin.sym} 1655 360 0 1 {name=l30 lab=vdd}
N 1520 360 1520 410 {}
N 1520 410 1560 410 {}
N 1560 390 1560 410 {}
T {4 times Mfloatp} 1570 396 0 0 0.2 0.2 {}
N 1560 130 1560 330 {}
N 1560 110 1560 130 {}
N 1520 80 1520 130 {}
N 1520 130 1560 130 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 80 0 0 {name=Mstackp1 l=2.5u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1560 80 1560 50 {lab=vdd}
N 1560 50 1560 0 {lab=vdd}
T {replica of M5} 1570 116 0 0 0.2 0.2 {}
