v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nmos pair selector: flagn high when the smaller branch is under 0.35 of the sum} 40 -70 0 0 0.3 0.3 {}
T {pmos pair selector: flagp low when the smaller branch is under 0.35 of the sum} 40 530 0 0 0.3 0.3 {}
C {ipin.sym} 40 0 0 0 {name=p1 lab=vdd}
C {ipin.sym} 40 500 0 0 {name=p2 lab=vss}
C {ipin.sym} -60 200 0 0 {name=p3 lab=sensep}
C {ipin.sym} -60 220 0 0 {name=p4 lab=sensen}
C {ipin.sym} -60 240 0 0 {name=p5 lab=nsense}
C {ipin.sym} -60 260 0 0 {name=p6 lab=psense}
C {opin.sym} 2240 920 0 0 {name=p7 lab=flagp}
C {opin.sym} 1920 270 0 0 {name=p8 lab=flagn}
N 40 0 260 0 {lab=vdd}
N 260 0 540 0 {lab=vdd}
N 540 0 820 0 {lab=vdd}
N 820 0 960 0 {lab=vdd}
N 960 0 1100 0 {lab=vdd}
N 1100 0 1280 0 {lab=vdd}
N 1280 0 1420 0 {lab=vdd}
N 1420 0 1560 0 {lab=vdd}
N 1560 0 1700 0 {lab=vdd}
N 1700 0 1840 0 {lab=vdd}
N 40 500 120 500 {lab=vss}
N 120 500 400 500 {lab=vss}
N 400 500 680 500 {lab=vss}
N 680 500 820 500 {lab=vss}
N 820 500 960 500 {lab=vss}
N 960 500 1100 500 {lab=vss}
N 1100 500 1560 500 {lab=vss}
N 1560 500 1840 500 {lab=vss}
C {lab_pin.sym} 40 600 0 0 {name=l1 lab=vdd}
N 40 600 120 600 {lab=vdd}
N 120 600 400 600 {lab=vdd}
N 400 600 680 600 {lab=vdd}
N 680 600 820 600 {lab=vdd}
N 820 600 960 600 {lab=vdd}
N 960 600 1100 600 {lab=vdd}
N 1100 600 1700 600 {lab=vdd}
N 1700 600 2160 600 {lab=vdd}
C {lab_pin.sym} 40 1080 0 0 {name=l2 lab=vss}
N 40 1080 260 1080 {lab=vss}
N 260 1080 540 1080 {lab=vss}
N 540 1080 820 1080 {lab=vss}
N 820 1080 960 1080 {lab=vss}
N 960 1080 1100 1080 {lab=vss}
N 1100 1080 1240 1080 {lab=vss}
N 1240 1080 1420 1080 {lab=vss}
N 1420 1080 1560 1080 {lab=vss}
N 1560 1080 1700 1080 {lab=vss}
N 1700 1080 1840 1080 {lab=vss}
N 1840 1080 2020 1080 {lab=vss}
N 2020 1080 2160 1080 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 80 0 0 {name=M5 l=8u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 260 80 260 50 {lab=vdd}
N 260 50 260 0 {lab=vdd}
N 220 80 220 150 {lab=nload1}
T {branch 1 load,
80 um2 min} 270 116 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 80 0 0 {name=M6 l=8u w=14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1100 80 1100 50 {lab=vdd}
N 1100 50 1100 0 {lab=vdd}
N 1060 80 1060 150 {lab=nload1}
T {ratio sets
dead zone} 1110 116 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 80 0 0 {name=M7 l=8u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 820 80 820 50 {lab=vdd}
N 820 50 820 0 {lab=vdd}
N 780 80 780 150 {lab=nload1}
T {branch 1 copy} 830 116 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 80 0 0 {name=M8 l=8u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 540 80 540 50 {lab=vdd}
N 540 50 540 0 {lab=vdd}
N 500 80 500 165 {lab=nload2}
T {branch 2 load,
80 um2 min} 550 116 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 80 0 0 {name=M9 l=8u w=14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1560 80 1560 50 {lab=vdd}
N 1560 50 1560 0 {lab=vdd}
N 1520 80 1520 165 {lab=nload2}
T {ratio sets
dead zone} 1570 116 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 80 0 0 {name=M10 l=8u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 960 80 960 50 {lab=vdd}
N 960 50 960 0 {lab=vdd}
N 920 80 920 165 {lab=nload2}
T {branch 2 copy} 970 116 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 80 0 1 {name=M11 l=16u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1280 80 1280 50 {lab=vdd}
N 1280 50 1280 0 {lab=vdd}
T {hold-off, 1/32
Is, long l} 1270 116 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 80 0 0 {name=M12 l=16u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1420 80 1420 50 {lab=vdd}
N 1420 50 1420 0 {lab=vdd}
T {hold-off, 1/32
Is, long l} 1430 116 0 0 0.2 0.2 {}
N 1320 80 1350 80 {lab=psense}
N 1350 80 1380 80 {lab=psense}
N 1350 80 1350 30 {lab=psense}
C {lab_pin.sym} 1350 30 0 0 {name=l3 lab=psense}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 80 0 0 {name=M17 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1700 80 1700 50 {lab=vdd}
N 1700 50 1700 0 {lab=vdd}
T {flag on, trips
near vdd - vt} 1710 116 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 80 0 0 {name=M18 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1840 80 1840 50 {lab=vdd}
N 1840 50 1840 0 {lab=vdd}
T {flag on, trips
near vdd - vt} 1850 116 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 260 0 0 {name=M1 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 260 0 0 {name=l4 lab=sensep}
N 260 260 355 260 {lab=vss}
C {lab_pin.sym} 355 260 0 1 {name=l5 lab=vss}
T {80 um2 for
sense offset} 270 296 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 260 0 0 {name=M2 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 260 0 0 {name=l6 lab=sensen}
N 540 260 635 260 {lab=vss}
C {lab_pin.sym} 635 260 0 1 {name=l7 lab=vss}
T {80 um2 for
sense offset} 550 296 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 420 0 0 {name=M3 l=4u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 420 0 0 {name=l8 lab=nsense}
N 400 420 400 450 {lab=vss}
N 400 450 400 500 {lab=vss}
T {tail, 1.5 x Is
for speed} 410 456 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 420 0 0 {name=M13 l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 420 820 450 {lab=vss}
N 820 450 820 500 {lab=vss}
N 780 420 780 360 {lab=ncopy1}
N 780 360 820 360 {lab=ncopy1}
T {branch 1 copy
diode} 830 456 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 420 0 0 {name=M14 l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 960 420 960 450 {lab=vss}
N 960 450 960 500 {lab=vss}
N 920 420 920 345 {lab=ncopy2}
N 920 345 960 345 {lab=ncopy2}
T {branch 2 copy
diode} 970 456 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 420 0 0 {name=M15 l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 420 1100 450 {lab=vss}
N 1100 450 1100 500 {lab=vss}
N 1060 420 1060 345 {lab=ncopy2}
T {branch 2 to
comparator 1} 1110 456 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 420 0 0 {name=M16 l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1560 420 1560 450 {lab=vss}
N 1560 450 1560 500 {lab=vss}
N 1520 420 1520 360 {lab=ncopy1}
T {branch 1 to
comparator 2} 1570 456 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 420 0 0 {name=M41 l=8u w=2.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 420 0 0 {name=l9 lab=nsense}
N 120 420 120 450 {lab=vss}
N 120 450 120 500 {lab=vss}
N 120 390 120 150 {lab=nload1}
T {bleed, 18 um2
against a false
flag} 130 456 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 420 0 0 {name=M19 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 420 0 0 {name=l10 lab=nsense}
N 1840 420 1840 450 {lab=vss}
N 1840 450 1840 500 {lab=vss}
T {flag off, 1 x Is
only while on} 1850 456 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 420 0 0 {name=M42 l=8u w=2.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 420 0 0 {name=l11 lab=nsense}
N 680 420 680 450 {lab=vss}
N 680 450 680 500 {lab=vss}
N 680 390 680 165 {lab=nload2}
T {bleed, 18 um2
against a false
flag} 690 456 0 0 0.2 0.2 {}
N 260 110 260 150 {lab=nload1}
N 260 150 260 230 {lab=nload1}
N 120 150 220 150 {lab=nload1}
N 220 150 260 150 {lab=nload1}
N 260 150 780 150 {lab=nload1}
C {lab_wire.sym} 740 150 0 0 {name=l12 lab=nload1}
N 780 150 1060 150 {lab=nload1}
N 540 110 540 165 {lab=nload2}
N 540 165 540 230 {lab=nload2}
N 500 165 540 165 {lab=nload2}
N 540 165 680 165 {lab=nload2}
C {lab_wire.sym} 640 165 0 0 {name=l13 lab=nload2}
N 680 165 920 165 {lab=nload2}
N 920 165 1520 165 {lab=nload2}
N 260 290 260 320 {lab=ntail}
N 260 320 400 320 {lab=ntail}
C {lab_wire.sym} 480 320 0 0 {name=l14 lab=ntail}
N 400 320 540 320 {lab=ntail}
N 540 320 540 290 {lab=ntail}
N 400 390 400 320 {lab=ntail}
N 820 110 820 360 {lab=ncopy1}
N 820 360 820 390 {lab=ncopy1}
N 820 360 1520 360 {lab=ncopy1}
C {lab_wire.sym} 1260 360 0 0 {name=l15 lab=ncopy1}
N 960 110 960 345 {lab=ncopy2}
N 960 345 960 390 {lab=ncopy2}
N 960 345 1060 345 {lab=ncopy2}
C {lab_wire.sym} 1040 345 0 0 {name=l16 lab=ncopy2}
N 1100 110 1100 190 {lab=ncmp1}
N 1100 190 1100 390 {lab=ncmp1}
N 1280 110 1280 190 {lab=ncmp1}
N 1100 190 1280 190 {lab=ncmp1}
C {lab_wire.sym} 1250 190 0 0 {name=l17 lab=ncmp1}
N 1280 190 1660 190 {lab=ncmp1}
N 1660 190 1660 80 {lab=ncmp1}
N 1560 110 1560 210 {lab=ncmp2}
N 1560 210 1560 390 {lab=ncmp2}
N 1420 110 1420 210 {lab=ncmp2}
N 1420 210 1560 210 {lab=ncmp2}
C {lab_wire.sym} 1540 210 0 0 {name=l18 lab=ncmp2}
N 1560 210 1800 210 {lab=ncmp2}
N 1800 210 1800 80 {lab=ncmp2}
N 1700 110 1700 270 {lab=flagn}
N 1700 270 1840 270 {lab=flagn}
N 1840 110 1840 270 {lab=flagn}
N 1840 270 1840 390 {lab=flagn}
N 1840 270 1920 270 {lab=flagn}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 840 0 0 {name=M21 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 840 0 0 {name=l19 lab=sensep}
N 260 840 355 840 {lab=vdd}
C {lab_pin.sym} 355 840 0 1 {name=l20 lab=vdd}
T {80 um2 for
sense offset} 270 876 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 840 0 0 {name=M22 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 840 0 0 {name=l21 lab=sensen}
N 540 840 635 840 {lab=vdd}
C {lab_pin.sym} 635 840 0 1 {name=l22 lab=vdd}
T {80 um2 for
sense offset} 550 876 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 680 0 0 {name=M23 l=4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 680 0 0 {name=l23 lab=psense}
N 400 680 400 650 {lab=vdd}
N 400 650 400 600 {lab=vdd}
T {tail, 1.5 x Is
for speed} 410 716 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 680 0 0 {name=M33 l=8u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 820 680 820 650 {lab=vdd}
N 820 650 820 600 {lab=vdd}
N 780 680 780 765 {lab=pcopy1}
N 780 765 820 765 {lab=pcopy1}
T {branch 1 copy
diode} 830 716 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 680 0 0 {name=M34 l=8u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 960 680 960 650 {lab=vdd}
N 960 650 960 600 {lab=vdd}
N 920 680 920 750 {lab=pcopy2}
N 920 750 960 750 {lab=pcopy2}
T {branch 2 copy
diode} 970 716 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 680 0 0 {name=M35 l=8u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1100 680 1100 650 {lab=vdd}
N 1100 650 1100 600 {lab=vdd}
N 1060 680 1060 750 {lab=pcopy2}
T {branch 2 to
comparator 1} 1110 716 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 680 0 0 {name=M36 l=8u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1700 680 1700 650 {lab=vdd}
N 1700 650 1700 600 {lab=vdd}
N 1660 680 1660 765 {lab=pcopy1}
T {branch 1 to
comparator 2} 1710 716 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 680 0 0 {name=M43 l=8u w=4.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 680 0 0 {name=l24 lab=psense}
N 120 680 120 650 {lab=vdd}
N 120 650 120 600 {lab=vdd}
N 120 710 120 935 {lab=pload1}
T {bleed, 36 um2
against a false
flag} 130 716 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 680 0 0 {name=M37 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 680 0 0 {name=l25 lab=psense}
N 2160 680 2160 650 {lab=vdd}
N 2160 650 2160 600 {lab=vdd}
T {flag off, 1 x Is
only while on} 2170 716 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 680 0 0 {name=M44 l=8u w=4.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 680 0 0 {name=l26 lab=psense}
N 680 680 680 650 {lab=vdd}
N 680 650 680 600 {lab=vdd}
N 680 710 680 920 {lab=pload2}
T {bleed, 36 um2
against a false
flag} 690 716 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1000 0 0 {name=M25 l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 260 1000 260 1030 {lab=vss}
N 260 1030 260 1080 {lab=vss}
N 220 1000 220 935 {lab=pload1}
T {branch 1 load,
80 um2 min} 270 1036 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1000 0 0 {name=M26 l=8u w=14u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1100 1000 1100 1030 {lab=vss}
N 1100 1030 1100 1080 {lab=vss}
N 1060 1000 1060 935 {lab=pload1}
T {ratio sets
dead zone} 1110 1036 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1000 0 0 {name=M27 l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 1000 820 1030 {lab=vss}
N 820 1030 820 1080 {lab=vss}
N 780 1000 780 935 {lab=pload1}
T {branch 1 copy} 830 1036 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1000 0 0 {name=M28 l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 540 1000 540 1030 {lab=vss}
N 540 1030 540 1080 {lab=vss}
N 500 1000 500 920 {lab=pload2}
T {branch 2 load,
80 um2 min} 550 1036 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1000 0 0 {name=M29 l=8u w=14u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1700 1000 1700 1030 {lab=vss}
N 1700 1030 1700 1080 {lab=vss}
N 1660 1000 1660 920 {lab=pload2}
T {ratio sets
dead zone} 1710 1036 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 1000 0 0 {name=M30 l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 960 1000 960 1030 {lab=vss}
N 960 1030 960 1080 {lab=vss}
N 920 1000 920 920 {lab=pload2}
T {branch 2 copy} 970 1036 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1000 0 1 {name=M31 l=16u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1420 1000 1420 1030 {lab=vss}
N 1420 1030 1420 1080 {lab=vss}
T {hold-off, 1/32
Is, long l} 1410 1036 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 1000 0 0 {name=M32 l=16u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1560 1000 1560 1030 {lab=vss}
N 1560 1030 1560 1080 {lab=vss}
T {hold-off, 1/32
Is, long l} 1570 1036 0 0 0.2 0.2 {}
N 1460 1000 1490 1000 {lab=nsense}
N 1490 1000 1520 1000 {lab=nsense}
N 1490 1000 1490 1050 {lab=nsense}
C {lab_pin.sym} 1490 1050 0 0 {name=l27 lab=nsense}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1000 0 0 {name=M39 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2020 1000 2020 1030 {lab=vss}
N 2020 1030 2020 1080 {lab=vss}
T {flag on, trips
near vt} 2030 1036 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 1000 0 0 {name=M40 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2160 1000 2160 1030 {lab=vss}
N 2160 1030 2160 1080 {lab=vss}
T {flag on, trips
near vt} 2170 1036 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 840 0 0 {name=M45 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1240 840 1335 840 {lab=vss}
C {lab_pin.sym} 1335 840 0 1 {name=l28 lab=vss}
N 1200 840 1200 790 {lab=pcmp1}
N 1240 810 1240 790 {lab=pcmp1}
T {clamps at two vgs,
so a starved pair
recovers fast} 1250 876 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 1000 0 0 {name=M46 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1240 1000 1240 1030 {lab=vss}
N 1240 1030 1240 1080 {lab=vss}
N 1240 870 1240 950 {lab=pclamp1}
N 1240 950 1240 970 {lab=pclamp1}
N 1200 1000 1200 950 {lab=pclamp1}
N 1200 950 1240 950 {lab=pclamp1}
C {lab_wire.sym} 1235 950 0 0 {name=l29 lab=pclamp1}
T {second clamp
diode} 1250 1036 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 840 0 0 {name=M47 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1840 840 1935 840 {lab=vss}
C {lab_pin.sym} 1935 840 0 1 {name=l30 lab=vss}
N 1800 840 1800 810 {lab=pcmp2}
T {clamps at two vgs,
so a starved pair
recovers fast} 1850 876 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1000 0 0 {name=M48 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1840 1000 1840 1030 {lab=vss}
N 1840 1030 1840 1080 {lab=vss}
N 1840 870 1840 950 {lab=pclamp2}
N 1840 950 1840 970 {lab=pclamp2}
N 1800 1000 1800 950 {lab=pclamp2}
N 1800 950 1840 950 {lab=pclamp2}
C {lab_wire.sym} 1835 950 0 0 {name=l31 lab=pclamp2}
T {second clamp
diode} 1850 1036 0 0 0.2 0.2 {}
N 400 710 400 780 {lab=ptail}
N 260 780 400 780 {lab=ptail}
C {lab_wire.sym} 340 780 0 0 {name=l32 lab=ptail}
N 400 780 540 780 {lab=ptail}
N 260 780 260 810 {lab=ptail}
N 540 780 540 810 {lab=ptail}
N 260 870 260 935 {lab=pload1}
N 260 935 260 970 {lab=pload1}
N 120 935 220 935 {lab=pload1}
N 220 935 260 935 {lab=pload1}
N 260 935 780 935 {lab=pload1}
C {lab_wire.sym} 360 935 0 0 {name=l33 lab=pload1}
N 780 935 1060 935 {lab=pload1}
N 540 870 540 920 {lab=pload2}
N 540 920 540 970 {lab=pload2}
N 500 920 540 920 {lab=pload2}
N 540 920 680 920 {lab=pload2}
C {lab_wire.sym} 640 920 0 0 {name=l34 lab=pload2}
N 680 920 920 920 {lab=pload2}
N 920 920 1660 920 {lab=pload2}
N 820 710 820 765 {lab=pcopy1}
N 820 765 820 970 {lab=pcopy1}
N 820 765 1660 765 {lab=pcopy1}
C {lab_wire.sym} 1380 765 0 0 {name=l35 lab=pcopy1}
N 960 710 960 750 {lab=pcopy2}
N 960 750 960 970 {lab=pcopy2}
N 960 750 1060 750 {lab=pcopy2}
C {lab_wire.sym} 1040 750 0 0 {name=l36 lab=pcopy2}
N 1100 710 1100 790 {lab=pcmp1}
N 1100 790 1100 970 {lab=pcmp1}
N 1100 790 1200 790 {lab=pcmp1}
N 1200 790 1240 790 {lab=pcmp1}
N 1240 790 1420 790 {lab=pcmp1}
C {lab_wire.sym} 1400 790 0 0 {name=l37 lab=pcmp1}
N 1420 790 1420 970 {lab=pcmp1}
N 1420 790 1980 790 {lab=pcmp1}
N 1980 790 1980 1000 {lab=pcmp1}
N 1700 710 1700 810 {lab=pcmp2}
N 1700 810 1700 970 {lab=pcmp2}
N 1560 970 1560 810 {lab=pcmp2}
N 1560 810 1700 810 {lab=pcmp2}
C {lab_wire.sym} 1680 810 0 0 {name=l38 lab=pcmp2}
N 1700 810 1800 810 {lab=pcmp2}
N 1800 810 1840 810 {lab=pcmp2}
N 1840 810 2120 810 {lab=pcmp2}
N 2120 810 2120 1000 {lab=pcmp2}
N 2020 970 2020 920 {lab=flagp}
N 2020 920 2160 920 {lab=flagp}
N 2160 710 2160 920 {lab=flagp}
N 2160 920 2160 970 {lab=flagp}
N 2160 920 2240 920 {lab=flagp}
