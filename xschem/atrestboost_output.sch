v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -420 0 0 {name=p1 lab=vdd}
C {ipin.sym} 0 -390 0 0 {name=p2 lab=vss}
C {ipin.sym} 660 140 0 0 {name=p3 lab=gp}
C {ipin.sym} 660 680 0 0 {name=p4 lab=gn}
C {opin.sym} 2180 470 0 0 {name=p5 lab=out}
C {ipin.sym} 220 260 0 0 {name=p6 lab=nab}
C {ipin.sym} 220 420 0 0 {name=p7 lab=pab}
C {ipin.sym} 0 -160 0 0 {name=p8 lab=unbiased}
T {clamp enable} 0 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -220 0 0 {name=Mbiasedp l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 -220 120 -250 {}
N 120 -250 120 -270 {}
C {lab_pin.sym} 120 -270 0 1 {name=l1 lab=vdd}
T {inverter, static} 180 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -100 0 0 {name=Mbiasedn l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 -100 120 -70 {}
N 120 -70 120 -50 {}
C {lab_pin.sym} 120 -50 0 1 {name=l2 lab=vss}
T {matches Mbiasedp} 180 -110 0 0 0.2 0.2 {}
N 0 -160 60 -160 {}
N 60 -220 60 -160 {}
N 60 -160 60 -100 {}
N 60 -220 80 -220 {}
N 60 -100 80 -100 {}
N 120 -190 120 -160 {}
N 120 -160 120 -130 {}
N 120 -160 300 -160 {}
N 300 -160 500 -160 {}
N 500 -160 1060 -160 {}
C {lab_wire.sym} 300 -160 0 0 {name=l3 lab=biased}
T {class-ab gate references} 20 -30 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=Mrefp1 l=0.7u w=11.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 320 0 320 -30 {}
N 320 -30 320 -50 {}
C {lab_pin.sym} 320 -50 0 1 {name=l4 lab=vdd}
T {8 um2, little spread; w/l keeps the idle current of Moutp} 265 5 0 1 0.2 0.2 {}
N 320 30 320 50 {}
N 280 0 280 50 {}
N 280 50 320 50 {}
N 320 50 320 70 {}
N 320 70 320 90 {}
C {lab_wire.sym} 320 70 0 0 {name=l5 lab=ab_stack_p}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 120 0 0 {name=Mrefp2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l6 lab=vdd}
T {replica of Mabp} 265 125 0 1 0.2 0.2 {}
N 320 150 320 170 {}
N 280 120 280 170 {}
N 280 170 320 170 {}
N 320 170 320 200 {}
N 320 200 320 230 {}
N 320 200 400 200 {}
N 400 200 540 200 {}
N 540 200 980 200 {}
C {lab_wire.sym} 400 200 0 0 {name=l7 lab=ab_gate_p}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 260 0 0 {name=Mrefp0 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 320 260 320 290 {}
N 320 290 320 310 {}
C {lab_pin.sym} 320 310 0 1 {name=l8 lab=vss}
N 220 260 280 260 {}
T {nab unit} 265 275 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=Mclampabp l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 540 0 540 -30 {}
N 540 -30 540 -50 {}
C {lab_pin.sym} 540 -50 0 1 {name=l9 lab=vdd}
N 500 -160 500 0 {}
N 540 30 540 200 {}
T {Mabp off, or the clamps fight through it} 610 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 420 0 0 {name=Mrefn0 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 320 420 320 390 {}
N 320 390 320 370 {}
C {lab_pin.sym} 320 370 0 1 {name=l10 lab=vdd}
N 220 420 280 420 {}
T {pab unit} 265 435 0 1 0.2 0.2 {}
N 320 450 320 470 {}
N 320 470 320 490 {}
N 320 490 320 510 {}
N 280 540 280 490 {}
N 280 490 320 490 {}
N 320 470 600 470 {}
N 600 470 680 470 {}
C {lab_wire.sym} 600 470 0 0 {name=l11 lab=ab_cascode_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 540 0 0 {name=Mrefn3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 540 0 1 {name=l12 lab=vss}
T {cascode gate for Mabcascode} 265 545 0 1 0.2 0.2 {}
N 320 570 320 590 {}
N 320 590 320 610 {}
N 320 610 320 630 {}
N 280 660 280 610 {}
N 280 610 320 610 {}
N 320 590 540 590 {}
N 540 590 600 590 {}
N 600 590 680 590 {}
C {lab_wire.sym} 600 590 0 0 {name=l13 lab=ab_gate_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 660 0 0 {name=Mrefn2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 660 0 1 {name=l14 lab=vss}
T {replica of Mabn} 265 665 0 1 0.2 0.2 {}
N 320 690 320 710 {}
N 320 710 320 730 {}
N 320 730 320 750 {}
N 280 780 280 730 {}
N 280 730 320 730 {}
C {lab_wire.sym} 320 710 0 0 {name=l15 lab=ab_stack_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 780 0 0 {name=Mrefn1 l=1.5u w=5.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 320 780 320 810 {}
N 320 810 320 830 {}
C {lab_pin.sym} 320 830 0 1 {name=l16 lab=vss}
T {8 um2, little spread; w/l keeps the idle current of Moutn} 265 785 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 780 0 0 {name=Mclampabn l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 540 780 540 810 {}
N 540 810 540 830 {}
C {lab_pin.sym} 540 830 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 500 780 0 0 {name=l18 lab=unbiased}
N 540 750 540 590 {}
T {Mabn off likewise} 610 775 0 0 0.2 0.2 {}
T {class-ab control} 760 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 470 0 0 {name=Mabcascode l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 470 0 1 {name=l19 lab=vss}
T {matches Mrefn3; takes 1.5 V of gp - gn off Mabn,
whose impact-ionisation current otherwise gives
the open loop a right-half-plane pole} 800 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 590 0 0 {name=Mabn l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 590 0 1 {name=l20 lab=vss}
T {matches Mrefn2} 800 585 0 0 0.2 0.2 {}
N 720 500 720 530 {}
N 720 530 720 560 {}
C {lab_wire.sym} 720 530 0 0 {name=l21 lab=ab_drain_n}
N 720 440 720 140 {}
N 660 140 720 140 {}
N 720 140 1020 140 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 200 0 0 {name=Mabp l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 200 0 1 {name=l22 lab=vdd}
T {matches Mrefp2} 1095 195 0 0 0.2 0.2 {}
N 1020 170 1020 140 {}
N 1020 140 1100 140 {}
N 1100 140 1190 140 {}
N 1020 230 1020 680 {}
N 720 620 720 680 {}
N 660 680 720 680 {}
N 720 680 1020 680 {}
N 1020 680 1100 680 {}
N 1100 680 1190 680 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 0 0 0 {name=Mclampp l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1100 0 1100 -30 {}
N 1100 -30 1100 -50 {}
C {lab_pin.sym} 1100 -50 0 1 {name=l23 lab=vdd}
N 1060 -160 1060 0 {}
N 1100 30 1100 140 {}
T {gp to vdd while ibias is absent} 1045 5 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 800 0 0 {name=Mclampn l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 800 1100 830 {}
N 1100 830 1100 850 {}
C {lab_pin.sym} 1100 850 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1060 800 0 0 {name=l25 lab=unbiased}
N 1100 770 1100 680 {}
T {gn to vss while ibias is absent} 975 805 0 1 0.2 0.2 {}
T {output pair} 1560 400 0 0 0.3 0.3 {}
N 1190 140 1190 0 {}
N 1190 0 1190 -220 {}
N 1190 0 1460 0 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 0 0 0 {name=Moutp l=0.5u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1500 0 1500 -30 {}
N 1500 -30 1500 -50 {}
C {lab_pin.sym} 1500 -50 0 1 {name=l26 lab=vdd}
T {gate swing with the boost matches Moutn,
so the boost decays without an output step} 1580 -5 0 0 0.2 0.2 {}
N 1500 30 1500 470 {}
N 1500 470 1500 870 {}
N 1500 470 1980 470 {}
N 1980 470 2100 470 {}
N 2100 470 2180 470 {}
N 1190 680 1190 900 {}
N 1190 900 1190 980 {}
N 1190 900 1460 900 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 900 0 0 {name=Moutn l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1500 900 1500 930 {}
N 1500 930 1500 950 {}
C {lab_pin.sym} 1500 950 0 1 {name=l27 lab=vss}
T {2.4 uA near weak inversion, 100 uA boosted} 1580 895 0 0 0.2 0.2 {}
T {miller compensation} 1280 -340 0 0 0.3 0.3 {}
T {four 26.5 um units, 4.2 pF in all, top plate on gp;
pole ratio 3 at 200 pF idle and 2.5 boosted at tt} 1280 -300 0 0 0.2 0.2 {}
N 1190 -220 1280 -220 {}
N 1280 -220 1470 -220 {}
N 1470 -220 1660 -220 {}
N 1660 -220 1850 -220 {}
C {sg13g2_pr/cap_cmim.sym} 1280 -160 0 0 {name=Ccp1 model=cap_cmim w=26.5e-6 l=26.5e-6 m=1 spiceprefix=X}
N 1280 -220 1280 -190 {}
N 1280 -130 1280 -100 {}
C {sg13g2_pr/cap_cmim.sym} 1470 -160 0 0 {name=Ccp2 model=cap_cmim w=26.5e-6 l=26.5e-6 m=1 spiceprefix=X}
N 1470 -220 1470 -190 {}
N 1470 -130 1470 -100 {}
C {sg13g2_pr/cap_cmim.sym} 1660 -160 0 0 {name=Ccp3 model=cap_cmim w=26.5e-6 l=26.5e-6 m=1 spiceprefix=X}
N 1660 -220 1660 -190 {}
N 1660 -130 1660 -100 {}
C {sg13g2_pr/cap_cmim.sym} 1850 -160 0 0 {name=Ccp4 model=cap_cmim w=26.5e-6 l=26.5e-6 m=1 spiceprefix=X}
N 1850 -220 1850 -190 {}
N 1850 -130 1850 -100 {}
N 1280 -100 1470 -100 {}
N 1470 -100 1660 -100 {}
N 1660 -100 1850 -100 {}
N 1850 -100 1920 -100 {}
N 1920 -100 1980 -100 {}
C {lab_wire.sym} 1920 -100 0 0 {name=l28 lab=miller_p}
C {sg13g2_pr/rhigh.sym} 1980 -70 2 1 {name=Rzp w=1e-6 l=7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1980 -40 1980 470 {}
T {10 kohm, near 1/gm of the idle output pair} 1995 -20 0 0 0.2 0.2 {}
N 1190 980 1280 980 {}
N 1280 980 1470 980 {}
N 1470 980 1660 980 {}
N 1660 980 1850 980 {}
C {sg13g2_pr/cap_cmim.sym} 1280 1040 0 0 {name=Ccn1 model=cap_cmim w=26.5e-6 l=26.5e-6 m=1 spiceprefix=X}
N 1280 980 1280 1010 {}
N 1280 1070 1280 1100 {}
C {sg13g2_pr/cap_cmim.sym} 1470 1040 0 0 {name=Ccn2 model=cap_cmim w=26.5e-6 l=26.5e-6 m=1 spiceprefix=X}
N 1470 980 1470 1010 {}
N 1470 1070 1470 1100 {}
C {sg13g2_pr/cap_cmim.sym} 1660 1040 0 0 {name=Ccn3 model=cap_cmim w=26.5e-6 l=26.5e-6 m=1 spiceprefix=X}
N 1660 980 1660 1010 {}
N 1660 1070 1660 1100 {}
C {sg13g2_pr/cap_cmim.sym} 1850 1040 0 0 {name=Ccn4 model=cap_cmim w=26.5e-6 l=26.5e-6 m=1 spiceprefix=X}
N 1850 980 1850 1010 {}
N 1850 1070 1850 1100 {}
N 1280 1100 1470 1100 {}
N 1470 1100 1660 1100 {}
N 1660 1100 1850 1100 {}
N 1850 1100 2100 1100 {}
T {matches Ccp1 to Ccp4} 1280 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 1070 0 0 {name=Rzn w=1e-6 l=7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 2100 1040 2100 470 {}
T {matches Rzp} 2115 1125 0 0 0.2 0.2 {}
