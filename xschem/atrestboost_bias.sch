v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 40 0 0 {name=p1 lab=vdd}
C {ipin.sym} 40 60 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 80 0 0 {name=p3 lab=ibias}
C {ipin.sym} 40 100 0 0 {name=p4 lab=speed}
C {iopin.sym} 40 120 0 0 {name=p5 lab=boost}
C {opin.sym} 120 40 0 0 {name=p6 lab=nb}
C {opin.sym} 120 60 0 0 {name=p7 lab=pb}
C {opin.sym} 120 80 0 0 {name=p8 lab=ncas}
C {opin.sym} 120 100 0 0 {name=p9 lab=pcas}
C {opin.sym} 120 120 0 0 {name=p10 lab=nsense}
C {opin.sym} 120 140 0 0 {name=p11 lab=psense}
C {opin.sym} 120 160 0 0 {name=p12 lab=nab}
C {opin.sym} 120 180 0 0 {name=p13 lab=pab}
C {opin.sym} 120 200 0 0 {name=p14 lab=unbiased}
T {range decode} 200 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 0 0 {name=Minvp l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l1 lab=speed}
C {lab_pin.sym} 320 70 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 320 100 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 320 130 0 1 {name=l4 lab=lowpower}
T {static inverter, no load but switch gates} 360 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 220 0 0 {name=Minvn l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 220 0 0 {name=l5 lab=speed}
C {lab_pin.sym} 320 190 0 1 {name=l6 lab=lowpower}
C {lab_pin.sym} 320 220 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 250 0 1 {name=l8 lab=vss}
T {matches Minvp} 360 210 0 0 0.2 0.2 {}
T {bench current} 200 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 380 0 0 {name=Mibias l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 380 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 320 350 0 1 {name=l10 lab=ibias}
C {lab_pin.sym} 320 380 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 320 410 0 1 {name=l12 lab=vss}
T {five 2u units for 250 nA, 50 nA each} 360 370 0 0 0.2 0.2 {}
T {sense reference, range only} 200 460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 540 0 0 {name=Msense l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 540 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 320 510 0 1 {name=l14 lab=psense}
C {lab_pin.sym} 320 540 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 570 0 1 {name=l16 lab=vss}
T {one unit, 50 nA} 360 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 660 0 0 {name=Msensefast l=4u w=14u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 660 0 0 {name=l17 lab=ibias}
C {lab_pin.sym} 320 630 0 1 {name=l18 lab=sense_fast}
C {lab_pin.sym} 320 660 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 320 690 0 1 {name=l20 lab=vss}
T {seven units, 8 times in the fast range} 360 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 780 0 0 {name=Msenseswitch l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 780 0 0 {name=l21 lab=fastramp}
C {lab_pin.sym} 320 750 0 1 {name=l22 lab=psense}
C {lab_pin.sym} 320 780 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 810 0 1 {name=l24 lab=sense_fast}
T {range switch} 360 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 900 0 0 {name=Mpsense l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 900 0 0 {name=l25 lab=psense}
C {lab_pin.sym} 320 870 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 320 900 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 320 930 0 1 {name=l28 lab=psense}
T {psense diode, unit of the sense mirrors} 360 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1020 0 0 {name=Mnsensesource l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1020 0 0 {name=l29 lab=psense}
C {lab_pin.sym} 320 990 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 320 1020 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 320 1050 0 1 {name=l32 lab=nsense}
T {matches Mpsense} 360 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1140 0 0 {name=Mnsense l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1140 0 0 {name=l33 lab=nsense}
C {lab_pin.sym} 320 1110 0 1 {name=l34 lab=nsense}
C {lab_pin.sym} 320 1140 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 320 1170 0 1 {name=l36 lab=vss}
T {nsense diode, unit of the sense mirrors} 360 1130 0 0 0.2 0.2 {}
T {main reference} 900 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=Mmain l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 100 0 0 {name=l37 lab=ibias}
C {lab_pin.sym} 1020 70 0 1 {name=l38 lab=pb}
C {lab_pin.sym} 1020 100 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1020 130 0 1 {name=l40 lab=vss}
T {one unit, 50 nA idle} 1060 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 220 0 0 {name=Mmainfast l=4u w=14u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 220 0 0 {name=l41 lab=ibias}
C {lab_pin.sym} 1020 190 0 1 {name=l42 lab=main_fast}
C {lab_pin.sym} 1020 220 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1020 250 0 1 {name=l44 lab=vss}
T {seven units, 8 times in the fast range} 1060 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 340 0 0 {name=Mmainswitch l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 340 0 0 {name=l45 lab=fastramp}
C {lab_pin.sym} 1020 310 0 1 {name=l46 lab=pb}
C {lab_pin.sym} 1020 340 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1020 370 0 1 {name=l48 lab=main_fast}
T {range switch} 1060 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 460 0 0 {name=Mboost l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 460 0 0 {name=l49 lab=boost}
C {lab_pin.sym} 1020 430 0 1 {name=l50 lab=boost}
C {lab_pin.sym} 1020 460 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1020 490 0 1 {name=l52 lab=vss}
T {boost summing diode} 1060 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 580 0 0 {name=Mboostadd l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 580 0 0 {name=l53 lab=boost}
C {lab_pin.sym} 1020 550 0 1 {name=l54 lab=pb}
C {lab_pin.sym} 1020 580 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1020 610 0 1 {name=l56 lab=vss}
T {half the boost, peak 8 times in the fast range} 1060 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 700 0 0 {name=Mboostlowpower l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 700 0 0 {name=l57 lab=boost}
C {lab_pin.sym} 1020 670 0 1 {name=l58 lab=boost_lowpower}
C {lab_pin.sym} 1020 700 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1020 730 0 1 {name=l60 lab=vss}
T {other half, peak 16 times in low power} 1060 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 820 0 0 {name=Mboostswitch l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 820 0 0 {name=l61 lab=fastramp}
C {lab_pin.sym} 1020 790 0 1 {name=l62 lab=pb}
C {lab_pin.sym} 1020 820 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1020 850 0 1 {name=l64 lab=boost_lowpower}
T {range switch} 1060 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 940 0 0 {name=Mpb l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 940 0 0 {name=l65 lab=pb}
C {lab_pin.sym} 1020 910 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1020 940 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1020 970 0 1 {name=l68 lab=pb}
T {pb diode, unit of the boosted mirrors} 1060 930 0 0 0.2 0.2 {}
T {boosted lines} 1600 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 100 0 0 {name=Mnbsource l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 100 0 0 {name=l69 lab=pb}
C {lab_pin.sym} 1720 70 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 1720 100 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1720 130 0 1 {name=l72 lab=nb}
T {pb unit} 1760 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 220 0 0 {name=Mnb l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 220 0 0 {name=l73 lab=nb}
C {lab_pin.sym} 1720 190 0 1 {name=l74 lab=nb}
C {lab_pin.sym} 1720 220 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1720 250 0 1 {name=l76 lab=vss}
T {nb diode, unit of the boosted mirrors} 1760 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 340 0 0 {name=Mncassource l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 340 0 0 {name=l77 lab=pb}
C {lab_pin.sym} 1720 310 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1720 340 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1720 370 0 1 {name=l80 lab=ncas}
T {pb unit} 1760 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 460 0 0 {name=Mncas l=3u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 460 0 0 {name=l81 lab=ncas}
C {lab_pin.sym} 1720 430 0 1 {name=l82 lab=ncas}
C {lab_pin.sym} 1720 460 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1720 490 0 1 {name=l84 lab=vss}
T {narrow diode, fold drains above 100 mV idle and below 0.4 V boosted} 1760 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 580 0 0 {name=Mpcassource l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 580 0 0 {name=l85 lab=nb}
C {lab_pin.sym} 1720 550 0 1 {name=l86 lab=pcas}
C {lab_pin.sym} 1720 580 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1720 610 0 1 {name=l88 lab=vss}
T {nb unit} 1760 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 700 0 0 {name=Mpcas l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 700 0 0 {name=l89 lab=pcas}
C {lab_pin.sym} 1720 670 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 1720 700 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1720 730 0 1 {name=l92 lab=pcas}
T {narrow diode, fold drains above 100 mV idle} 1760 690 0 0 0.2 0.2 {}
T {class-ab references, 11 times in the fast range} 1600 800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 880 0 0 {name=Mnabsource l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 880 0 0 {name=l93 lab=pb}
C {lab_pin.sym} 1720 850 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 1720 880 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1720 910 0 1 {name=l96 lab=nab}
T {pb unit} 1760 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1000 0 0 {name=Mnabfast l=2u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 1000 0 0 {name=l97 lab=pb}
C {lab_pin.sym} 1720 970 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 1720 1000 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1720 1030 0 1 {name=l100 lab=nab_fast}
T {3/8 unit, output current 14 times in the fast range} 1760 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1120 0 0 {name=Mnabswitch l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1120 0 0 {name=l101 lab=fastramp}
C {lab_pin.sym} 1720 1090 0 1 {name=l102 lab=nab_fast}
C {lab_pin.sym} 1720 1120 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1720 1150 0 1 {name=l104 lab=nab}
T {range switch} 1760 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1240 0 0 {name=Mnab l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1240 0 0 {name=l105 lab=nab}
C {lab_pin.sym} 1720 1210 0 1 {name=l106 lab=nab}
C {lab_pin.sym} 1720 1240 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1720 1270 0 1 {name=l108 lab=vss}
T {nab diode, unit} 1760 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 880 0 0 {name=Mpabsource l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 880 0 0 {name=l109 lab=nb}
C {lab_pin.sym} 2320 850 0 1 {name=l110 lab=pab}
C {lab_pin.sym} 2320 880 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2320 910 0 1 {name=l112 lab=vss}
T {nb unit} 2360 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1000 0 0 {name=Mpabfast l=2u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 1000 0 0 {name=l113 lab=nb}
C {lab_pin.sym} 2320 970 0 1 {name=l114 lab=pab_fast}
C {lab_pin.sym} 2320 1000 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2320 1030 0 1 {name=l116 lab=vss}
T {3/8 unit} 2360 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1120 0 0 {name=Mpabswitch l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 1120 0 0 {name=l117 lab=fastramp}
C {lab_pin.sym} 2320 1090 0 1 {name=l118 lab=pab}
C {lab_pin.sym} 2320 1120 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2320 1150 0 1 {name=l120 lab=pab_fast}
T {range switch} 2360 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 1240 0 0 {name=Mpab l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 1240 0 0 {name=l121 lab=pab}
C {lab_pin.sym} 2320 1210 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 2320 1240 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 2320 1270 0 1 {name=l124 lab=pab}
T {pab diode, unit} 2360 1230 0 0 0.2 0.2 {}
T {bias-present sense} 2300 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 100 0 0 {name=Mpresent l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 1 {name=l125 lab=unbiased}
C {lab_pin.sym} 2380 100 0 0 {name=l126 lab=ibias}
C {lab_pin.sym} 2420 130 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2420 100 0 1 {name=l128 lab=vss}
T {ibias copy 1:1, wins over the leak once ibias is up} 2460 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 250 0 0 {name=Mleak1 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 280 0 1 {name=l129 lab=leak1}
C {lab_pin.sym} 2380 250 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 2420 220 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 2420 250 0 1 {name=l132 lab=vdd}
T {weak leak, about 75 nA through all four} 2460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 370 0 0 {name=Mleak2 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 400 0 1 {name=l133 lab=leak2}
C {lab_pin.sym} 2380 370 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 2420 340 0 1 {name=l135 lab=leak1}
C {lab_pin.sym} 2420 370 0 1 {name=l136 lab=vdd}
T {leak, in series} 2460 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 490 0 0 {name=Mleak3 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 520 0 1 {name=l137 lab=leak3}
C {lab_pin.sym} 2380 490 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 2420 460 0 1 {name=l139 lab=leak2}
C {lab_pin.sym} 2420 490 0 1 {name=l140 lab=vdd}
T {leak, in series} 2460 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 610 0 0 {name=Mleak4 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 640 0 1 {name=l141 lab=unbiased}
C {lab_pin.sym} 2380 610 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 2420 580 0 1 {name=l143 lab=leak3}
C {lab_pin.sym} 2420 610 0 1 {name=l144 lab=vdd}
T {leak, in series} 2460 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 760 0 0 {name=Mboostclamp l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 730 0 1 {name=l145 lab=boost}
C {lab_pin.sym} 2380 760 0 0 {name=l146 lab=unbiased}
C {lab_pin.sym} 2420 790 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 2420 760 0 1 {name=l148 lab=vss}
T {holds the boost off without ibias} 2460 750 0 0 0.2 0.2 {}
T {range ramp} 2900 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 100 0 0 {name=Mrampref l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 70 0 1 {name=l200 lab=rampref}
C {lab_pin.sym} 2980 100 0 0 {name=l201 lab=ibias}
C {lab_pin.sym} 3020 130 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 3020 100 0 1 {name=l203 lab=vss}
T {ibias unit, 50 nA, not ranged} 3060 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 250 0 0 {name=Mrampdiode l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 280 0 1 {name=l204 lab=rampref}
C {lab_pin.sym} 2980 250 0 0 {name=l205 lab=rampref}
C {lab_pin.sym} 3020 220 0 1 {name=l206 lab=vdd}
C {lab_pin.sym} 3020 250 0 1 {name=l207 lab=vdd}
T {pmos unit for the ramp charge} 3060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 400 0 0 {name=Mrampsource l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 430 0 1 {name=l208 lab=ramp_up}
C {lab_pin.sym} 2980 400 0 0 {name=l209 lab=rampref}
C {lab_pin.sym} 3020 370 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 3020 400 0 1 {name=l211 lab=vdd}
T {charges the ramp at 25 nA, half the discharge, so the range switches engage slowly enough for the loop on a change to fast} 3060 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 550 0 0 {name=Mrampup l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 580 0 1 {name=l212 lab=fastramp}
C {lab_pin.sym} 2980 550 0 0 {name=l213 lab=lowpower}
C {lab_pin.sym} 3020 520 0 1 {name=l214 lab=ramp_up}
C {lab_pin.sym} 3020 550 0 1 {name=l215 lab=vdd}
T {closed in the fast range} 3060 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 700 0 0 {name=Mrampdown l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 670 0 1 {name=l216 lab=fastramp}
C {lab_pin.sym} 2980 700 0 0 {name=l217 lab=lowpower}
C {lab_pin.sym} 3020 730 0 1 {name=l218 lab=ramp_down}
C {lab_pin.sym} 3020 700 0 1 {name=l219 lab=vss}
T {closed in the low-power range} 3060 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 850 0 0 {name=Mrampsink l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 820 0 1 {name=l220 lab=ramp_down}
C {lab_pin.sym} 2980 850 0 0 {name=l221 lab=ibias}
C {lab_pin.sym} 3020 880 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 3020 850 0 1 {name=l223 lab=vss}
T {discharges the ramp at 50 nA} 3060 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 1000 0 0 {name=Cramp model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 970 0 0 {name=l224 lab=fastramp}
C {lab_pin.sym} 3000 1030 0 0 {name=l225 lab=vss}
T {every range switch follows this ramp, about 40 us to the switch thresholds and 166 us to within 1 percent of vdd on a change to fast, twice as fast back, so the segments move slowly enough for the loop to follow; 30 um is the largest unit that the layout generator draws} 3060 990 0 0 0.2 0.2 {}
