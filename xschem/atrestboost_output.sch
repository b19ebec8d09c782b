v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 40 0 0 {name=p1 lab=vdd}
C {ipin.sym} 40 60 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 80 0 0 {name=p3 lab=gp}
C {ipin.sym} 40 100 0 0 {name=p4 lab=gn}
C {opin.sym} 120 40 0 0 {name=p5 lab=out}
C {ipin.sym} 40 120 0 0 {name=p6 lab=nab}
C {ipin.sym} 40 140 0 0 {name=p7 lab=pab}
C {ipin.sym} 40 160 0 0 {name=p8 lab=unbiased}
T {output pair} 200 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 0 0 {name=Moutp l=0.5u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l1 lab=gp}
C {lab_pin.sym} 320 70 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 320 100 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 320 130 0 1 {name=l4 lab=out}
T {gate swing with the boost matches Moutn, so the boost decays without an output step} 360 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 250 0 0 {name=Moutn l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 250 0 0 {name=l5 lab=gn}
C {lab_pin.sym} 320 220 0 1 {name=l6 lab=out}
C {lab_pin.sym} 320 250 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 280 0 1 {name=l8 lab=vss}
T {2.4 uA near weak inversion, 100 uA boosted} 360 240 0 0 0.2 0.2 {}
T {class-ab control} 200 330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=Mabn l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l9 lab=ab_gate_n}
C {lab_pin.sym} 320 370 0 1 {name=l10 lab=ab_drain_n}
C {lab_pin.sym} 320 400 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 320 430 0 1 {name=l12 lab=gn}
T {matches Mrefn2} 360 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 400 0 0 {name=Mabcascode l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 400 0 0 {name=l49 lab=ab_cascode_n}
C {lab_pin.sym} 720 370 0 1 {name=l50 lab=gp}
C {lab_pin.sym} 720 400 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 720 430 0 1 {name=l52 lab=ab_drain_n}
T {matches Mrefn3; takes 1.5 V of gp - gn off Mabn, whose impact-ionisation current otherwise gives the open loop a right-half-plane pole} 760 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 520 0 0 {name=Mabp l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 520 0 0 {name=l13 lab=ab_gate_p}
C {lab_pin.sym} 320 490 0 1 {name=l14 lab=gp}
C {lab_pin.sym} 320 520 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 320 550 0 1 {name=l16 lab=gn}
T {matches Mrefp2} 360 510 0 0 0.2 0.2 {}
T {miller compensation} 200 600 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 300 680 0 0 {name=Rzp w=1e-6 l=7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 650 0 0 {name=l17 lab=out}
C {lab_pin.sym} 300 710 0 0 {name=l18 lab=miller_p}
T {10 kohm, near 1/gm of the idle output pair} 340 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 800 0 0 {name=Ccp1 model=cap_cmim w=26.5e-6 l=26.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 770 0 0 {name=lcp0a lab=gp}
C {lab_pin.sym} 300 830 0 0 {name=lcp0b lab=miller_p}
C {sg13g2_pr/cap_cmim.sym} 300 920 0 0 {name=Ccp2 model=cap_cmim w=26.5e-6 l=26.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 890 0 0 {name=lcp1a lab=gp}
C {lab_pin.sym} 300 950 0 0 {name=lcp1b lab=miller_p}
C {sg13g2_pr/cap_cmim.sym} 300 1040 0 0 {name=Ccp3 model=cap_cmim w=26.5e-6 l=26.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1010 0 0 {name=lcp2a lab=gp}
C {lab_pin.sym} 300 1070 0 0 {name=lcp2b lab=miller_p}
C {sg13g2_pr/cap_cmim.sym} 300 1160 0 0 {name=Ccp4 model=cap_cmim w=26.5e-6 l=26.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1130 0 0 {name=lcp3a lab=gp}
C {lab_pin.sym} 300 1190 0 0 {name=lcp3b lab=miller_p}
T {four 26.5 um units, 4.2 pF in all, top plate on gp; pole ratio 3 at 200 pF idle and 2.5 boosted at tt} 340 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 700 680 0 0 {name=Rzn w=1e-6 l=7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 650 0 0 {name=l21 lab=out}
C {lab_pin.sym} 700 710 0 0 {name=l22 lab=miller_n}
T {matches Rzp} 740 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 800 0 0 {name=Ccn1 model=cap_cmim w=26.5e-6 l=26.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 770 0 0 {name=lcn0a lab=gn}
C {lab_pin.sym} 700 830 0 0 {name=lcn0b lab=miller_n}
C {sg13g2_pr/cap_cmim.sym} 700 920 0 0 {name=Ccn2 model=cap_cmim w=26.5e-6 l=26.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 890 0 0 {name=lcn1a lab=gn}
C {lab_pin.sym} 700 950 0 0 {name=lcn1b lab=miller_n}
C {sg13g2_pr/cap_cmim.sym} 700 1040 0 0 {name=Ccn3 model=cap_cmim w=26.5e-6 l=26.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 1010 0 0 {name=lcn2a lab=gn}
C {lab_pin.sym} 700 1070 0 0 {name=lcn2b lab=miller_n}
C {sg13g2_pr/cap_cmim.sym} 700 1160 0 0 {name=Ccn4 model=cap_cmim w=26.5e-6 l=26.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 1130 0 0 {name=lcn3a lab=gn}
C {lab_pin.sym} 700 1190 0 0 {name=lcn3b lab=miller_n}
T {matches Ccp1 to Ccp4} 740 790 0 0 0.2 0.2 {}
T {class-ab gate references} 1100 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 100 0 0 {name=Mrefn0 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=l25 lab=pab}
C {lab_pin.sym} 1220 70 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1220 100 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1220 130 0 1 {name=l28 lab=ab_cascode_n}
T {pab unit} 1260 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 175 0 0 {name=Mrefn3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 175 0 0 {name=l53 lab=ab_cascode_n}
C {lab_pin.sym} 1220 145 0 1 {name=l54 lab=ab_cascode_n}
C {lab_pin.sym} 1220 175 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1220 205 0 1 {name=l56 lab=ab_gate_n}
T {cascode gate for Mabcascode} 1260 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 250 0 0 {name=Mrefn2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 250 0 0 {name=l29 lab=ab_gate_n}
C {lab_pin.sym} 1220 220 0 1 {name=l30 lab=ab_gate_n}
C {lab_pin.sym} 1220 250 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1220 280 0 1 {name=l32 lab=ab_stack_n}
T {replica of Mabn} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=Mrefn1 l=1.5u w=5.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=l33 lab=ab_stack_n}
C {lab_pin.sym} 1220 370 0 1 {name=l34 lab=ab_stack_n}
C {lab_pin.sym} 1220 400 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1220 430 0 1 {name=l36 lab=vss}
T {8 um2 so the output current spreads little; W/L of the earlier 0.5 um device keeps the idle current of Moutn} 1260 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 100 0 0 {name=Mrefp0 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 100 0 0 {name=l37 lab=nab}
C {lab_pin.sym} 1620 70 0 1 {name=l38 lab=ab_gate_p}
C {lab_pin.sym} 1620 100 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1620 130 0 1 {name=l40 lab=vss}
T {nab unit} 1660 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 250 0 0 {name=Mrefp2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 250 0 0 {name=l41 lab=ab_gate_p}
C {lab_pin.sym} 1620 220 0 1 {name=l42 lab=ab_stack_p}
C {lab_pin.sym} 1620 250 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1620 280 0 1 {name=l44 lab=ab_gate_p}
T {replica of Mabp} 1660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 400 0 0 {name=Mrefp1 l=0.7u w=11.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 400 0 0 {name=l45 lab=ab_stack_p}
C {lab_pin.sym} 1620 370 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1620 400 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1620 430 0 1 {name=l48 lab=ab_stack_p}
T {8 um2 so the output current spreads little; W/L of the earlier 0.5 um device keeps the idle current of Moutp} 1660 390 0 0 0.2 0.2 {}
T {gate clamps without ibias} 2000 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 100 0 0 {name=Mbiasedp l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 130 0 1 {name=l57 lab=biased}
C {lab_pin.sym} 2080 100 0 0 {name=l58 lab=unbiased}
C {lab_pin.sym} 2120 70 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2120 100 0 1 {name=l60 lab=vdd}
T {inverter, static} 2160 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 220 0 0 {name=Mbiasedn l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 190 0 1 {name=l61 lab=biased}
C {lab_pin.sym} 2080 220 0 0 {name=l62 lab=unbiased}
C {lab_pin.sym} 2120 250 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2120 220 0 1 {name=l64 lab=vss}
T {matches Mbiasedp} 2160 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 370 0 0 {name=Mclampp l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 400 0 1 {name=l65 lab=gp}
C {lab_pin.sym} 2080 370 0 0 {name=l66 lab=biased}
C {lab_pin.sym} 2120 340 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2120 370 0 1 {name=l68 lab=vdd}
T {gp to vdd while ibias is absent} 2160 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 490 0 0 {name=Mclampn l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 460 0 1 {name=l69 lab=gn}
C {lab_pin.sym} 2080 490 0 0 {name=l70 lab=unbiased}
C {lab_pin.sym} 2120 520 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2120 490 0 1 {name=l72 lab=vss}
T {gn to vss while ibias is absent} 2160 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 610 0 0 {name=Mclampabp l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 640 0 1 {name=l73 lab=ab_gate_p}
C {lab_pin.sym} 2080 610 0 0 {name=l74 lab=biased}
C {lab_pin.sym} 2120 580 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2120 610 0 1 {name=l76 lab=vdd}
T {Mabp off, or the gate clamps fight through it} 2160 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 730 0 0 {name=Mclampabn l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 700 0 1 {name=l77 lab=ab_gate_n}
C {lab_pin.sym} 2080 730 0 0 {name=l78 lab=unbiased}
C {lab_pin.sym} 2120 760 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2120 730 0 1 {name=l80 lab=vss}
T {Mabn off likewise} 2160 720 0 0 0.2 0.2 {}
