v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/atrestboost_mcs.py; edit the script, not this file} -300 -200 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {ipin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=sensep}
C {ipin.sym} -300 120 0 0 {name=p4 lab=sensen}
C {ipin.sym} -300 160 0 0 {name=p5 lab=nsense}
C {ipin.sym} -300 200 0 0 {name=p6 lab=psense}
C {opin.sym} -300 240 0 0 {name=p7 lab=flagp}
C {opin.sym} -300 280 0 0 {name=p8 lab=flagn}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M5 l=8u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=nload1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nload1}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {branch 1 load, 80 um2 min} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=M6 l=8u w=14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=ncmp1}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=nload1}
C {lab_pin.sym} 380 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdd}
T {ratio sets dead zone} 300 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=M7 l=8u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l9 lab=ncopy1}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=nload1}
C {lab_pin.sym} 740 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vdd}
T {branch 1 copy} 660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 0 0 0 {name=M8 l=8u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 1 {name=l13 lab=nload2}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=nload2}
C {lab_pin.sym} 1100 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vdd}
T {branch 2 load, 80 um2 min} 1020 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=M9 l=8u w=14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l17 lab=ncmp2}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=nload2}
C {lab_pin.sym} 1460 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vdd}
T {ratio sets dead zone} 1380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=M10 l=8u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l21 lab=ncopy2}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=nload2}
C {lab_pin.sym} 1820 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vdd}
T {branch 2 copy} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 0 0 0 {name=M11 l=16u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 30 0 1 {name=l25 lab=ncmp1}
C {lab_pin.sym} 2140 0 0 0 {name=l26 lab=psense}
C {lab_pin.sym} 2180 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 2180 0 0 1 {name=l28 lab=vdd}
T {hold-off 1/32 Is, long l} 2100 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 0 0 0 {name=M12 l=16u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 30 0 1 {name=l29 lab=ncmp2}
C {lab_pin.sym} 2500 0 0 0 {name=l30 lab=psense}
C {lab_pin.sym} 2540 -30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 2540 0 0 1 {name=l32 lab=vdd}
T {hold-off 1/32 Is, long l} 2460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 0 0 0 {name=M17 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 30 0 1 {name=l33 lab=flagn}
C {lab_pin.sym} 2860 0 0 0 {name=l34 lab=ncmp1}
C {lab_pin.sym} 2900 -30 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 2900 0 0 1 {name=l36 lab=vdd}
T {flag on, trips near vdd - vt} 2820 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3240 0 0 0 {name=M18 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3260 30 0 1 {name=l37 lab=flagn}
C {lab_pin.sym} 3220 0 0 0 {name=l38 lab=ncmp2}
C {lab_pin.sym} 3260 -30 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 3260 0 0 1 {name=l40 lab=vdd}
T {flag on, trips near vdd - vt} 3180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=M1 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l41 lab=nload1}
C {lab_pin.sym} -20 220 0 0 {name=l42 lab=sensep}
C {lab_pin.sym} 20 250 0 1 {name=l43 lab=ntail}
C {lab_pin.sym} 20 220 0 1 {name=l44 lab=vss}
T {80 um2 for sense offset} -60 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 220 0 0 {name=M2 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 190 0 1 {name=l45 lab=nload2}
C {lab_pin.sym} 340 220 0 0 {name=l46 lab=sensen}
C {lab_pin.sym} 380 250 0 1 {name=l47 lab=ntail}
C {lab_pin.sym} 380 220 0 1 {name=l48 lab=vss}
T {80 um2 for sense offset} 300 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 220 0 0 {name=M3 l=4u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 1 {name=l49 lab=ntail}
C {lab_pin.sym} 700 220 0 0 {name=l50 lab=nsense}
C {lab_pin.sym} 740 250 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 740 220 0 1 {name=l52 lab=vss}
T {tail, 1.5 x Is for speed} 660 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 220 0 0 {name=M13 l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 190 0 1 {name=l53 lab=ncopy1}
C {lab_pin.sym} 1060 220 0 0 {name=l54 lab=ncopy1}
C {lab_pin.sym} 1100 250 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1100 220 0 1 {name=l56 lab=vss}
T {branch 1 copy diode} 1020 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 220 0 0 {name=M14 l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 190 0 1 {name=l57 lab=ncopy2}
C {lab_pin.sym} 1420 220 0 0 {name=l58 lab=ncopy2}
C {lab_pin.sym} 1460 250 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1460 220 0 1 {name=l60 lab=vss}
T {branch 2 copy diode} 1380 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 220 0 0 {name=M15 l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l61 lab=ncmp1}
C {lab_pin.sym} 1780 220 0 0 {name=l62 lab=ncopy2}
C {lab_pin.sym} 1820 250 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1820 220 0 1 {name=l64 lab=vss}
T {branch 2 to comparator 1} 1740 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 220 0 0 {name=M16 l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 190 0 1 {name=l65 lab=ncmp2}
C {lab_pin.sym} 2140 220 0 0 {name=l66 lab=ncopy1}
C {lab_pin.sym} 2180 250 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2180 220 0 1 {name=l68 lab=vss}
T {branch 1 to comparator 2} 2100 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 220 0 0 {name=M41 l=8u w=2.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 190 0 1 {name=l69 lab=nload1}
C {lab_pin.sym} 2500 220 0 0 {name=l70 lab=nsense}
C {lab_pin.sym} 2540 250 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2540 220 0 1 {name=l72 lab=vss}
T {bleed, 18 um2 against a false flag} 2460 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 220 0 0 {name=M19 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 190 0 1 {name=l73 lab=flagn}
C {lab_pin.sym} 2860 220 0 0 {name=l74 lab=nsense}
C {lab_pin.sym} 2900 250 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2900 220 0 1 {name=l76 lab=vss}
T {flag off, 1 x Is only while on} 2820 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3240 220 0 0 {name=M42 l=8u w=2.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 190 0 1 {name=l77 lab=nload2}
C {lab_pin.sym} 3220 220 0 0 {name=l78 lab=nsense}
C {lab_pin.sym} 3260 250 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 3260 220 0 1 {name=l80 lab=vss}
T {bleed, 18 um2 against a false flag} 3180 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=M21 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l81 lab=pload1}
C {lab_pin.sym} -20 440 0 0 {name=l82 lab=sensep}
C {lab_pin.sym} 20 410 0 1 {name=l83 lab=ptail}
C {lab_pin.sym} 20 440 0 1 {name=l84 lab=vdd}
T {80 um2 for sense offset} -60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 440 0 0 {name=M22 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 470 0 1 {name=l85 lab=pload2}
C {lab_pin.sym} 340 440 0 0 {name=l86 lab=sensen}
C {lab_pin.sym} 380 410 0 1 {name=l87 lab=ptail}
C {lab_pin.sym} 380 440 0 1 {name=l88 lab=vdd}
T {80 um2 for sense offset} 300 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 440 0 0 {name=M23 l=4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 470 0 1 {name=l89 lab=ptail}
C {lab_pin.sym} 700 440 0 0 {name=l90 lab=psense}
C {lab_pin.sym} 740 410 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 740 440 0 1 {name=l92 lab=vdd}
T {tail, 1.5 x Is for speed} 660 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 440 0 0 {name=M33 l=8u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 470 0 1 {name=l93 lab=pcopy1}
C {lab_pin.sym} 1060 440 0 0 {name=l94 lab=pcopy1}
C {lab_pin.sym} 1100 410 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1100 440 0 1 {name=l96 lab=vdd}
T {branch 1 copy diode} 1020 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 440 0 0 {name=M34 l=8u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 470 0 1 {name=l97 lab=pcopy2}
C {lab_pin.sym} 1420 440 0 0 {name=l98 lab=pcopy2}
C {lab_pin.sym} 1460 410 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1460 440 0 1 {name=l100 lab=vdd}
T {branch 2 copy diode} 1380 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 440 0 0 {name=M35 l=8u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l101 lab=pcmp1}
C {lab_pin.sym} 1780 440 0 0 {name=l102 lab=pcopy2}
C {lab_pin.sym} 1820 410 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1820 440 0 1 {name=l104 lab=vdd}
T {branch 2 to comparator 1} 1740 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 440 0 0 {name=M36 l=8u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 470 0 1 {name=l105 lab=pcmp2}
C {lab_pin.sym} 2140 440 0 0 {name=l106 lab=pcopy1}
C {lab_pin.sym} 2180 410 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 2180 440 0 1 {name=l108 lab=vdd}
T {branch 1 to comparator 2} 2100 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 440 0 0 {name=M43 l=8u w=4.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 470 0 1 {name=l109 lab=pload1}
C {lab_pin.sym} 2500 440 0 0 {name=l110 lab=psense}
C {lab_pin.sym} 2540 410 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 2540 440 0 1 {name=l112 lab=vdd}
T {bleed, 36 um2 against a false flag} 2460 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 440 0 0 {name=M37 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 470 0 1 {name=l113 lab=flagp}
C {lab_pin.sym} 2860 440 0 0 {name=l114 lab=psense}
C {lab_pin.sym} 2900 410 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 2900 440 0 1 {name=l116 lab=vdd}
T {flag off, 1 x Is only while on} 2820 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3240 440 0 0 {name=M44 l=8u w=4.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3260 470 0 1 {name=l117 lab=pload2}
C {lab_pin.sym} 3220 440 0 0 {name=l118 lab=psense}
C {lab_pin.sym} 3260 410 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 3260 440 0 1 {name=l120 lab=vdd}
T {bleed, 36 um2 against a false flag} 3180 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=M25 l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l121 lab=pload1}
C {lab_pin.sym} -20 660 0 0 {name=l122 lab=pload1}
C {lab_pin.sym} 20 690 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l124 lab=vss}
T {branch 1 load, 80 um2 min} -60 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 660 0 0 {name=M26 l=8u w=14u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 630 0 1 {name=l125 lab=pcmp1}
C {lab_pin.sym} 340 660 0 0 {name=l126 lab=pload1}
C {lab_pin.sym} 380 690 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 380 660 0 1 {name=l128 lab=vss}
T {ratio sets dead zone} 300 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 660 0 0 {name=M27 l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 1 {name=l129 lab=pcopy1}
C {lab_pin.sym} 700 660 0 0 {name=l130 lab=pload1}
C {lab_pin.sym} 740 690 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 740 660 0 1 {name=l132 lab=vss}
T {branch 1 copy} 660 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 660 0 0 {name=M28 l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 630 0 1 {name=l133 lab=pload2}
C {lab_pin.sym} 1060 660 0 0 {name=l134 lab=pload2}
C {lab_pin.sym} 1100 690 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1100 660 0 1 {name=l136 lab=vss}
T {branch 2 load, 80 um2 min} 1020 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 660 0 0 {name=M29 l=8u w=14u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 630 0 1 {name=l137 lab=pcmp2}
C {lab_pin.sym} 1420 660 0 0 {name=l138 lab=pload2}
C {lab_pin.sym} 1460 690 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1460 660 0 1 {name=l140 lab=vss}
T {ratio sets dead zone} 1380 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 660 0 0 {name=M30 l=8u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l141 lab=pcopy2}
C {lab_pin.sym} 1780 660 0 0 {name=l142 lab=pload2}
C {lab_pin.sym} 1820 690 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1820 660 0 1 {name=l144 lab=vss}
T {branch 2 copy} 1740 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 660 0 0 {name=M31 l=16u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 630 0 1 {name=l145 lab=pcmp1}
C {lab_pin.sym} 2140 660 0 0 {name=l146 lab=nsense}
C {lab_pin.sym} 2180 690 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 2180 660 0 1 {name=l148 lab=vss}
T {hold-off 1/32 Is, long l} 2100 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 660 0 0 {name=M32 l=16u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 630 0 1 {name=l149 lab=pcmp2}
C {lab_pin.sym} 2500 660 0 0 {name=l150 lab=nsense}
C {lab_pin.sym} 2540 690 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2540 660 0 1 {name=l152 lab=vss}
T {hold-off 1/32 Is, long l} 2460 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 660 0 0 {name=M39 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 630 0 1 {name=l153 lab=flagp}
C {lab_pin.sym} 2860 660 0 0 {name=l154 lab=pcmp1}
C {lab_pin.sym} 2900 690 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 2900 660 0 1 {name=l156 lab=vss}
T {flag on, trips near vt} 2820 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3240 660 0 0 {name=M40 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 630 0 1 {name=l157 lab=flagp}
C {lab_pin.sym} 3220 660 0 0 {name=l158 lab=pcmp2}
C {lab_pin.sym} 3260 690 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 3260 660 0 1 {name=l160 lab=vss}
T {flag on, trips near vt} 3180 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 660 0 0 {name=M45 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 630 0 1 {name=l161 lab=pcmp1}
C {lab_pin.sym} 3580 660 0 0 {name=l162 lab=pcmp1}
C {lab_pin.sym} 3620 690 0 1 {name=l163 lab=pclamp1}
C {lab_pin.sym} 3620 660 0 1 {name=l164 lab=vss}
T {clamps at two vgs, so a starved pair recovers fast} 3540 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3960 660 0 0 {name=M46 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 630 0 1 {name=l165 lab=pclamp1}
C {lab_pin.sym} 3940 660 0 0 {name=l166 lab=pclamp1}
C {lab_pin.sym} 3980 690 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 3980 660 0 1 {name=l168 lab=vss}
T {second clamp diode} 3900 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4320 660 0 0 {name=M47 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4340 630 0 1 {name=l169 lab=pcmp2}
C {lab_pin.sym} 4300 660 0 0 {name=l170 lab=pcmp2}
C {lab_pin.sym} 4340 690 0 1 {name=l171 lab=pclamp2}
C {lab_pin.sym} 4340 660 0 1 {name=l172 lab=vss}
T {clamps at two vgs, so a starved pair recovers fast} 4260 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4680 660 0 0 {name=M48 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4700 630 0 1 {name=l173 lab=pclamp2}
C {lab_pin.sym} 4660 660 0 0 {name=l174 lab=pclamp2}
C {lab_pin.sym} 4700 690 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 4700 660 0 1 {name=l176 lab=vss}
T {second clamp diode} 4620 710 0 0 0.2 0.2 {}
T {nmos pair selector: flagn high when the smaller branch is under 0.35 of the sum} 0 -120 0 0 0.3 0.3 {}
T {pmos pair selector: flagp low when the smaller branch is under 0.35 of the sum} 0 320 0 0 0.3 0.3 {}
