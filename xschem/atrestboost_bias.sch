v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bench current} 40 380 0 0 0.3 0.3 {}
T {range decode} 440 150 0 0 0.3 0.3 {}
T {range ramp} 830 -80 0 0 0.3 0.3 {}
T {sense reference} 2300 -80 0 0 0.3 0.3 {}
T {bias-present sense} 3450 -80 0 0 0.3 0.3 {}
T {main reference} 60 830 0 0 0.3 0.3 {}
T {boosted lines} 1650 830 0 0 0.3 0.3 {}
T {class-ab references, 11 times in the fast range} 2480 830 0 0 0.3 0.3 {}
C {ipin.sym} 80 -100 0 0 {name=p1 lab=vdd}
C {ipin.sym} 80 -60 0 0 {name=p2 lab=vss}
C {ipin.sym} 80 460 0 0 {name=p3 lab=ibias}
C {ipin.sym} 460 310 0 0 {name=p4 lab=speed}
C {iopin.sym} 720 1260 0 1 {name=p5 lab=boost}
C {opin.sym} 2340 1500 0 0 {name=p6 lab=nb}
C {opin.sym} 3660 900 0 0 {name=p7 lab=pb}
C {opin.sym} 2080 1200 0 0 {name=p8 lab=ncas}
C {opin.sym} 2340 1200 0 0 {name=p9 lab=pcas}
C {opin.sym} 3200 300 0 0 {name=p10 lab=nsense}
C {opin.sym} 3200 0 0 0 {name=p11 lab=psense}
C {opin.sym} 3560 1200 0 0 {name=p12 lab=nab}
C {opin.sym} 2960 1140 0 0 {name=p13 lab=pab}
C {opin.sym} 4060 700 0 0 {name=p14 lab=unbiased}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 520 0 0 {name=Mibias l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 80 460 140 460 {lab=ibias}
N 140 460 220 460 {lab=ibias}
N 220 460 220 490 {lab=ibias}
N 140 460 140 520 {lab=ibias}
N 140 520 180 520 {lab=ibias}
N 180 520 180 600 {lab=ibias}
N 220 520 220 550 {lab=vss}
N 220 550 220 580 {lab=vss}
C {lab_pin.sym} 220 580 0 1 {name=l1 lab=vss}
T {five 2u units for 250 nA,
50 nA each} 275 498 0 0 0.2 0.2 {}
N 180 600 1080 600 {lab=ibias}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 240 0 0 {name=Minvp l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 380 0 0 {name=Minvn l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 460 310 540 310 {lab=speed}
N 540 240 540 310 {lab=speed}
N 540 310 540 380 {lab=speed}
N 580 240 580 210 {lab=vdd}
N 580 210 580 180 {lab=vdd}
C {lab_pin.sym} 580 180 0 1 {name=l2 lab=vdd}
N 580 380 580 410 {lab=vss}
N 580 410 580 440 {lab=vss}
C {lab_pin.sym} 580 440 0 1 {name=l3 lab=vss}
N 580 270 580 310 {lab=lowpower}
N 580 310 580 350 {lab=lowpower}
N 580 310 1080 310 {lab=lowpower}
C {lab_wire.sym} 800 310 0 0 {name=l4 lab=lowpower}
T {static inverter, only
switch gates as load} 635 218 0 0 0.2 0.2 {}
T {matches Minvp} 635 368 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 100 0 0 {name=Mrampsource l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 240 0 0 {name=Mrampup l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 380 0 0 {name=Mrampdown l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 520 0 0 {name=Mrampsink l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1120 100 1120 70 {lab=vdd}
N 1120 70 1120 40 {lab=vdd}
C {lab_pin.sym} 1120 40 0 1 {name=l5 lab=vdd}
N 1120 130 1120 210 {lab=ramp_up}
C {lab_wire.sym} 1120 170 0 0 {name=l6 lab=ramp_up}
N 1120 240 1200 240 {lab=vdd}
C {lab_pin.sym} 1200 240 0 1 {name=l7 lab=vdd}
N 1080 240 1080 310 {lab=lowpower}
N 1080 310 1080 380 {lab=lowpower}
N 1120 270 1120 310 {lab=fastramp}
N 1120 310 1120 350 {lab=fastramp}
N 1120 380 1200 380 {lab=vss}
C {lab_pin.sym} 1200 380 0 1 {name=l8 lab=vss}
N 1120 410 1120 490 {lab=ramp_down}
C {lab_wire.sym} 1120 450 0 0 {name=l9 lab=ramp_down}
N 1120 520 1120 550 {lab=vss}
N 1120 550 1120 580 {lab=vss}
C {lab_pin.sym} 1120 580 0 1 {name=l10 lab=vss}
N 1080 520 1080 600 {lab=ibias}
T {charges the ramp at 25 nA, half the
discharge, so the range switches engage
slowly enough for the loop} 1055 86 0 1 0.2 0.2 {}
T {closed in the fast range} 1055 234 0 1 0.2 0.2 {}
T {closed in the low-power range} 1055 374 0 1 0.2 0.2 {}
T {discharges the ramp at 50 nA} 1055 514 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 100 0 0 {name=Mrampdiode l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 520 0 0 {name=Mrampref l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1080 100 1080 0 {lab=rampref}
N 1080 0 1780 0 {lab=rampref}
N 1780 0 1780 100 {lab=rampref}
N 1780 100 1780 160 {lab=rampref}
N 1780 160 1820 160 {lab=rampref}
N 1820 130 1820 160 {lab=rampref}
N 1820 160 1820 490 {lab=rampref}
C {lab_wire.sym} 1820 300 0 0 {name=l11 lab=rampref}
N 1820 100 1820 70 {lab=vdd}
N 1820 70 1820 40 {lab=vdd}
C {lab_pin.sym} 1820 40 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 1780 520 0 0 {name=l13 lab=ibias}
N 1820 520 1820 550 {lab=vss}
N 1820 550 1820 580 {lab=vss}
C {lab_pin.sym} 1820 580 0 1 {name=l14 lab=vss}
T {pmos unit for the ramp charge} 1875 88 0 0 0.2 0.2 {}
T {ibias unit, 50 nA, not ranged} 1875 508 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1380 380 0 0 {name=Cramp model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N 1120 310 1260 310 {lab=fastramp}
N 1260 310 1380 310 {lab=fastramp}
N 1380 310 1380 350 {lab=fastramp}
N 1380 410 1380 440 {lab=vss}
C {lab_pin.sym} 1380 440 0 1 {name=l15 lab=vss}
T {ramp for every range switch: about
40 us to the switch thresholds and
166 us to 1 percent of vdd on a change
to fast, twice as fast back, slow
enough for the loop; 30 um is the
largest unit the layout generator draws} 1480 330 0 0 0.2 0.2 {}
N 1260 310 1260 700 {lab=fastramp}
C {lab_wire.sym} 1260 660 0 0 {name=l16 lab=fastramp}
N 100 700 1260 700 {lab=fastramp}
N 1260 700 2400 700 {lab=fastramp}
N 100 700 100 1280 {lab=fastramp}
N 100 1280 100 1560 {lab=fastramp}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 380 0 0 {name=Msenseswitch l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 520 0 1 {name=Msensefast l=4u w=14u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2660 520 0 0 {name=Msense l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2400 700 2400 380 {lab=fastramp}
N 2400 380 2440 380 {lab=fastramp}
N 2480 380 2560 380 {lab=vss}
C {lab_pin.sym} 2560 380 0 1 {name=l17 lab=vss}
N 2480 410 2480 490 {lab=sense_fast}
C {lab_wire.sym} 2480 450 0 0 {name=l18 lab=sense_fast}
N 2480 520 2480 550 {lab=vss}
N 2480 550 2480 580 {lab=vss}
C {lab_pin.sym} 2480 580 0 0 {name=l19 lab=vss}
N 2520 520 2580 520 {lab=ibias}
N 2580 520 2640 520 {lab=ibias}
N 2580 520 2580 580 {lab=ibias}
C {lab_pin.sym} 2580 580 0 0 {name=l20 lab=ibias}
N 2680 520 2680 550 {lab=vss}
N 2680 550 2680 580 {lab=vss}
C {lab_pin.sym} 2680 580 0 1 {name=l21 lab=vss}
T {range switch} 2390 374 0 1 0.2 0.2 {}
T {seven units, 8 times
in the fast range} 2390 498 0 1 0.2 0.2 {}
T {one unit, 50 nA} 2735 508 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 100 0 1 {name=Mpsense l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2680 100 2680 70 {lab=vdd}
N 2680 70 2680 40 {lab=vdd}
C {lab_pin.sym} 2680 40 0 0 {name=l22 lab=vdd}
N 2480 350 2480 300 {lab=psense}
N 2480 300 2680 300 {lab=psense}
N 2680 130 2680 160 {lab=psense}
N 2680 160 2680 300 {lab=psense}
N 2680 300 2680 490 {lab=psense}
N 2720 100 2740 100 {lab=psense}
N 2740 100 2740 160 {lab=psense}
N 2740 160 2680 160 {lab=psense}
N 2740 100 2900 100 {lab=psense}
N 2900 100 2980 100 {lab=psense}
N 2900 100 2900 0 {lab=psense}
N 2900 0 3200 0 {lab=psense}
T {psense diode, unit of
the sense mirrors} 2760 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 100 0 0 {name=Mnsensesource l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 520 0 0 {name=Mnsense l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3020 100 3020 70 {lab=vdd}
N 3020 70 3020 40 {lab=vdd}
C {lab_pin.sym} 3020 40 0 1 {name=l23 lab=vdd}
N 3020 130 3020 300 {lab=nsense}
N 3020 300 3020 460 {lab=nsense}
N 3020 460 3020 490 {lab=nsense}
N 2980 520 2980 460 {lab=nsense}
N 2980 460 3020 460 {lab=nsense}
N 3020 300 3200 300 {lab=nsense}
N 3020 520 3020 550 {lab=vss}
N 3020 550 3020 580 {lab=vss}
C {lab_pin.sym} 3020 580 0 1 {name=l24 lab=vss}
T {matches Mpsense} 3075 88 0 0 0.2 0.2 {}
T {nsense diode, unit of
the sense mirrors} 3075 498 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 100 0 0 {name=Mleak1 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 220 0 0 {name=Mleak2 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 340 0 0 {name=Mleak3 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 460 0 0 {name=Mleak4 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 600 0 0 {name=Mpresent l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 100 0 0 {name=l25 lab=vss}
N 3480 100 3480 220 {lab=vss}
N 3480 220 3480 340 {lab=vss}
N 3480 340 3480 460 {lab=vss}
N 3520 100 3520 70 {lab=vdd}
N 3520 70 3520 40 {lab=vdd}
N 3520 40 3600 40 {lab=vdd}
C {lab_pin.sym} 3600 40 0 1 {name=l26 lab=vdd}
N 3600 40 3600 220 {lab=vdd}
N 3600 220 3600 340 {lab=vdd}
N 3600 340 3600 460 {lab=vdd}
N 3520 220 3600 220 {lab=vdd}
N 3520 340 3600 340 {lab=vdd}
N 3520 460 3600 460 {lab=vdd}
N 3520 130 3520 190 {}
N 3520 250 3520 310 {}
N 3520 370 3520 430 {}
N 3520 490 3520 530 {lab=unbiased}
N 3520 530 3520 570 {lab=unbiased}
C {lab_pin.sym} 3480 600 0 0 {name=l27 lab=ibias}
N 3520 600 3520 630 {lab=vss}
N 3520 630 3520 660 {lab=vss}
C {lab_pin.sym} 3520 660 0 1 {name=l28 lab=vss}
T {weak leak, about 75 nA
through all four} 3625 78 0 0 0.2 0.2 {}
T {leak, in series} 3625 208 0 0 0.2 0.2 {}
T {leak, in series} 3625 328 0 0 0.2 0.2 {}
T {leak, in series} 3625 448 0 0 0.2 0.2 {}
T {ibias copy 1:1, wins over
the leak once ibias is up} 3575 578 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 530 0 0 {name=Mboostclamp l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3520 530 3800 530 {lab=unbiased}
N 3800 530 3880 530 {lab=unbiased}
N 3800 530 3800 700 {lab=unbiased}
N 3800 700 4060 700 {lab=unbiased}
N 3920 500 3920 460 {lab=boost}
C {lab_pin.sym} 3920 460 0 1 {name=l29 lab=boost}
N 3920 530 3920 560 {lab=vss}
N 3920 560 3920 590 {lab=vss}
C {lab_pin.sym} 3920 590 0 1 {name=l30 lab=vss}
T {holds the boost off
without ibias} 3975 508 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1280 0 0 {name=Mmainswitch l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1420 0 1 {name=Mmainfast l=4u w=14u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1420 0 0 {name=Mmain l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 100 1280 240 1280 {lab=fastramp}
N 280 1280 360 1280 {lab=vss}
C {lab_pin.sym} 360 1280 0 1 {name=l31 lab=vss}
N 280 1310 280 1390 {lab=main_fast}
C {lab_wire.sym} 280 1340 0 0 {name=l32 lab=main_fast}
N 280 1420 280 1450 {lab=vss}
N 280 1450 280 1480 {lab=vss}
C {lab_pin.sym} 280 1480 0 0 {name=l33 lab=vss}
N 320 1420 400 1420 {lab=ibias}
N 400 1420 480 1420 {lab=ibias}
N 400 1420 400 1480 {lab=ibias}
C {lab_pin.sym} 400 1480 0 0 {name=l34 lab=ibias}
N 520 1420 520 1450 {lab=vss}
N 520 1450 520 1480 {lab=vss}
C {lab_pin.sym} 520 1480 0 1 {name=l35 lab=vss}
T {range switch} 230 1290 0 1 0.2 0.2 {}
T {seven units, 8 times
in the fast range} 215 1398 0 1 0.2 0.2 {}
T {one unit, 50 nA idle} 575 1408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1000 0 0 {name=Mpb l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 520 1000 520 970 {lab=vdd}
N 520 970 520 940 {lab=vdd}
C {lab_pin.sym} 520 940 0 1 {name=l36 lab=vdd}
N 480 1000 480 1060 {lab=pb}
N 480 1060 520 1060 {lab=pb}
N 520 1030 520 1060 {lab=pb}
N 520 1060 520 1080 {lab=pb}
N 520 1080 520 1200 {lab=pb}
N 520 1200 520 1390 {lab=pb}
N 280 1250 280 1200 {lab=pb}
N 280 1200 520 1200 {lab=pb}
N 520 1080 1060 1080 {lab=pb}
N 1060 1080 1300 1080 {lab=pb}
N 480 1000 480 900 {lab=pb}
N 480 900 1680 900 {lab=pb}
T {pb diode, unit of the
boosted mirrors} 575 988 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1420 0 0 {name=Mboost l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1420 0 0 {name=Mboostadd l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1420 0 0 {name=Mboostlowpower l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 1140 0 1 {name=Mboostswitch l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 720 1260 820 1260 {lab=boost}
N 820 1260 820 1360 {lab=boost}
N 820 1360 820 1390 {lab=boost}
N 780 1420 780 1360 {lab=boost}
N 780 1360 820 1360 {lab=boost}
N 780 1420 780 1500 {lab=boost}
N 780 1500 1020 1500 {lab=boost}
N 1020 1500 1020 1420 {lab=boost}
N 1020 1500 1260 1500 {lab=boost}
N 1260 1500 1260 1420 {lab=boost}
N 820 1420 820 1450 {lab=vss}
N 820 1450 820 1480 {lab=vss}
C {lab_pin.sym} 820 1480 0 1 {name=l37 lab=vss}
N 1060 1390 1060 1080 {lab=pb}
N 1060 1420 1060 1450 {lab=vss}
N 1060 1450 1060 1480 {lab=vss}
C {lab_pin.sym} 1060 1480 0 1 {name=l38 lab=vss}
N 1300 1420 1300 1450 {lab=vss}
N 1300 1450 1300 1480 {lab=vss}
C {lab_pin.sym} 1300 1480 0 1 {name=l39 lab=vss}
N 1300 1080 1300 1110 {lab=pb}
N 1300 1140 1220 1140 {lab=vdd}
C {lab_pin.sym} 1220 1140 0 0 {name=l40 lab=vdd}
N 1300 1170 1300 1390 {lab=boost_lowpower}
C {lab_wire.sym} 1300 1280 0 0 {name=l41 lab=boost_lowpower}
N 1340 1140 1540 1140 {lab=fastramp}
N 1540 1140 1540 1560 {lab=fastramp}
N 100 1560 1540 1560 {lab=fastramp}
T {boost summing diode} 875 1408 0 0 0.2 0.2 {}
T {half the boost, peak 8
times in the fast range} 1080 1320 0 0 0.2 0.2 {}
T {other half, peak 16
times in low power} 1355 1398 0 0 0.2 0.2 {}
T {range switch} 1360 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1000 0 0 {name=Mnbsource l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1420 0 0 {name=Mnb l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1680 900 1680 1000 {lab=pb}
N 1680 900 1940 900 {lab=pb}
N 1720 1000 1720 970 {lab=vdd}
N 1720 970 1720 940 {lab=vdd}
C {lab_pin.sym} 1720 940 0 1 {name=l42 lab=vdd}
N 1720 1030 1720 1360 {lab=nb}
N 1720 1360 1720 1390 {lab=nb}
N 1680 1420 1680 1360 {lab=nb}
N 1680 1360 1720 1360 {lab=nb}
N 1680 1420 1680 1500 {lab=nb}
N 1680 1500 2200 1500 {lab=nb}
N 2200 1500 2200 1420 {lab=nb}
N 2200 1500 2340 1500 {lab=nb}
N 1720 1420 1720 1450 {lab=vss}
N 1720 1450 1720 1480 {lab=vss}
C {lab_pin.sym} 1720 1480 0 1 {name=l43 lab=vss}
T {pb unit} 1775 988 0 0 0.2 0.2 {}
T {nb diode, unit of
the boosted mirrors} 1775 1398 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 1000 0 0 {name=Mncassource l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 1420 0 0 {name=Mncas l=3u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1940 900 1940 1000 {lab=pb}
N 1940 900 3340 900 {lab=pb}
N 1980 1000 1980 970 {lab=vdd}
N 1980 970 1980 940 {lab=vdd}
C {lab_pin.sym} 1980 940 0 1 {name=l44 lab=vdd}
N 1980 1030 1980 1200 {lab=ncas}
N 1980 1200 1980 1360 {lab=ncas}
N 1980 1360 1980 1390 {lab=ncas}
N 1940 1420 1940 1360 {lab=ncas}
N 1940 1360 1980 1360 {lab=ncas}
N 1980 1200 2080 1200 {lab=ncas}
N 1980 1420 1980 1450 {lab=vss}
N 1980 1450 1980 1480 {lab=vss}
C {lab_pin.sym} 1980 1480 0 1 {name=l45 lab=vss}
T {pb unit} 2035 988 0 0 0.2 0.2 {}
T {narrow diode, fold
drains above 100 mV
idle and below 0.4 V
boosted} 2035 1372 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 1000 0 0 {name=Mpcas l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 1420 0 0 {name=Mpcassource l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2240 1000 2240 970 {lab=vdd}
N 2240 970 2240 940 {lab=vdd}
C {lab_pin.sym} 2240 940 0 1 {name=l46 lab=vdd}
N 2200 1000 2200 1060 {lab=pcas}
N 2200 1060 2240 1060 {lab=pcas}
N 2240 1030 2240 1060 {lab=pcas}
N 2240 1060 2240 1200 {lab=pcas}
N 2240 1200 2240 1390 {lab=pcas}
N 2240 1200 2340 1200 {lab=pcas}
N 2240 1420 2240 1450 {lab=vss}
N 2240 1450 2240 1480 {lab=vss}
C {lab_pin.sym} 2240 1480 0 1 {name=l47 lab=vss}
T {narrow diode, fold drains
above 100 mV idle} 2295 988 0 0 0.2 0.2 {}
T {nb unit} 2295 1408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 1280 0 0 {name=Mpabswitch l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2660 1420 0 1 {name=Mpabfast l=2u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2820 1420 0 0 {name=Mpabsource l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2820 1000 0 0 {name=Mpab l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1540 1560 2560 1560 {lab=fastramp}
N 2560 1560 2560 1280 {lab=fastramp}
N 2560 1280 2600 1280 {lab=fastramp}
N 2640 1280 2720 1280 {lab=vss}
C {lab_pin.sym} 2720 1280 0 1 {name=l48 lab=vss}
N 2640 1310 2640 1390 {lab=pab_fast}
C {lab_wire.sym} 2640 1350 0 0 {name=l49 lab=pab_fast}
N 2640 1420 2640 1450 {lab=vss}
N 2640 1450 2640 1480 {lab=vss}
C {lab_pin.sym} 2640 1480 0 0 {name=l50 lab=vss}
N 2680 1420 2740 1420 {lab=nb}
N 2740 1420 2800 1420 {lab=nb}
N 2740 1420 2740 1480 {lab=nb}
C {lab_pin.sym} 2740 1480 0 0 {name=l51 lab=nb}
N 2840 1420 2840 1450 {lab=vss}
N 2840 1450 2840 1480 {lab=vss}
C {lab_pin.sym} 2840 1480 0 1 {name=l52 lab=vss}
N 2840 1000 2840 970 {lab=vdd}
N 2840 970 2840 940 {lab=vdd}
C {lab_pin.sym} 2840 940 0 1 {name=l53 lab=vdd}
N 2800 1000 2800 1060 {lab=pab}
N 2800 1060 2840 1060 {lab=pab}
N 2840 1030 2840 1060 {lab=pab}
N 2840 1060 2840 1140 {lab=pab}
N 2840 1140 2840 1200 {lab=pab}
N 2840 1200 2840 1390 {lab=pab}
N 2640 1250 2640 1200 {lab=pab}
N 2640 1200 2840 1200 {lab=pab}
N 2840 1140 2960 1140 {lab=pab}
T {range switch} 2550 1294 0 1 0.2 0.2 {}
T {3/8 unit} 2550 1414 0 1 0.2 0.2 {}
T {nb unit} 2895 1408 0 0 0.2 0.2 {}
T {pab diode, unit} 2895 988 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3220 1280 0 0 {name=Mnabswitch l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3260 1000 0 1 {name=Mnabfast l=2u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3420 1000 0 0 {name=Mnabsource l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3420 1420 0 0 {name=Mnab l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2560 1560 3160 1560 {lab=fastramp}
N 3160 1560 3160 1280 {lab=fastramp}
N 3160 1280 3200 1280 {lab=fastramp}
N 3340 900 3340 1000 {lab=pb}
N 3280 1000 3340 1000 {lab=pb}
N 3340 1000 3400 1000 {lab=pb}
N 3340 900 3660 900 {lab=pb}
N 3240 1000 3240 970 {lab=vdd}
N 3240 970 3240 940 {lab=vdd}
C {lab_pin.sym} 3240 940 0 0 {name=l54 lab=vdd}
N 3240 1030 3240 1250 {lab=nab_fast}
C {lab_wire.sym} 3240 1140 0 0 {name=l55 lab=nab_fast}
N 3240 1280 3320 1280 {lab=vss}
C {lab_pin.sym} 3320 1280 0 1 {name=l56 lab=vss}
N 3240 1310 3240 1340 {lab=nab}
N 3240 1340 3440 1340 {lab=nab}
N 3440 1000 3440 970 {lab=vdd}
N 3440 970 3440 940 {lab=vdd}
C {lab_pin.sym} 3440 940 0 1 {name=l57 lab=vdd}
N 3440 1030 3440 1200 {lab=nab}
N 3440 1200 3440 1340 {lab=nab}
N 3440 1340 3440 1370 {lab=nab}
N 3440 1370 3440 1390 {lab=nab}
N 3400 1420 3400 1370 {lab=nab}
N 3400 1370 3440 1370 {lab=nab}
N 3440 1200 3560 1200 {lab=nab}
N 3440 1420 3440 1450 {lab=vss}
N 3440 1450 3440 1480 {lab=vss}
C {lab_pin.sym} 3440 1480 0 1 {name=l58 lab=vss}
T {range switch} 3150 1294 0 1 0.2 0.2 {}
T {3/8 unit, output current
14 times in the fast range} 3175 966 0 1 0.2 0.2 {}
T {pb unit} 3495 988 0 0 0.2 0.2 {}
T {nab diode, unit} 3495 1408 0 0 0.2 0.2 {}
