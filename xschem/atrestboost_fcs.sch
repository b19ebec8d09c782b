v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/atrestboost_fcs.py; edit the script, not this file} -300 -200 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {ipin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=flagp}
C {ipin.sym} -300 120 0 0 {name=p4 lab=flagn}
C {ipin.sym} -300 160 0 0 {name=p5 lab=nsense}
C {ipin.sym} -300 200 0 0 {name=p6 lab=psense}
C {opin.sym} -300 240 0 0 {name=p7 lab=boost}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=flagpb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=flagp}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {local inverter, flagp pull-down needs high gate} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=M18 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=stretch}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=psense}
C {lab_pin.sym} 380 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdd}
T {rearm, copies Is so the stretch scales with Is} 300 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l9 lab=diode}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=stretch}
C {lab_pin.sym} 740 -30 0 1 {name=l11 lab=hold}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vdd}
T {switch, closed while stretch is low} 660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 0 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 1 {name=l13 lab=diode}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=hold}
C {lab_pin.sym} 1100 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vdd}
T {hold diode, same as one output unit} 1020 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=M7 l=60u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l17 lab=hold}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=psense}
C {lab_pin.sym} 1460 -30 0 1 {name=l19 lab=decay1}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vdd}
T {leak sets decay, long l} 1380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C1 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l21 lab=hold}
C {lab_pin.sym} 1800 30 0 1 {name=l22 lab=vdd}
T {hold cap, trims decay} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=M2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l23 lab=flagpb}
C {lab_pin.sym} -20 220 0 0 {name=l24 lab=flagp}
C {lab_pin.sym} 20 250 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l26 lab=vss}
T {local inverter} -60 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 220 0 0 {name=M16 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 190 0 1 {name=l27 lab=stretch}
C {lab_pin.sym} 340 220 0 0 {name=l28 lab=flagn}
C {lab_pin.sym} 380 250 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 380 220 0 1 {name=l30 lab=vss}
T {pull-down on flagn, many times Is} 300 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 220 0 0 {name=M17 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 1 {name=l31 lab=stretch}
C {lab_pin.sym} 700 220 0 0 {name=l32 lab=flagpb}
C {lab_pin.sym} 740 250 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 740 220 0 1 {name=l34 lab=vss}
T {pull-down on flagp, many times Is} 660 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 220 0 0 {name=M6 l=4u w=3.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 190 0 1 {name=l35 lab=diode}
C {lab_pin.sym} 1060 220 0 0 {name=l36 lab=nsense}
C {lab_pin.sym} 1100 250 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1100 220 0 1 {name=l38 lab=vss}
T {attack sink 1.7 x Is sets the peak} 1020 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 220 0 0 {name=C2 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 190 0 1 {name=l39 lab=stretch}
C {lab_pin.sym} 1800 250 0 1 {name=l40 lab=vdd}
T {stretch cap, sets the stretch with Is} 1740 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l41 lab=boost}
C {lab_pin.sym} -20 440 0 0 {name=l42 lab=hold}
C {lab_pin.sym} 20 410 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 20 440 0 1 {name=l44 lab=vdd}
T {output unit, 1/8 of peak} -60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 440 0 0 {name=M9 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 470 0 1 {name=l45 lab=boost}
C {lab_pin.sym} 340 440 0 0 {name=l46 lab=hold}
C {lab_pin.sym} 380 410 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 380 440 0 1 {name=l48 lab=vdd}
T {output unit, 1/8 of peak} 300 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 440 0 0 {name=M10 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 470 0 1 {name=l49 lab=boost}
C {lab_pin.sym} 700 440 0 0 {name=l50 lab=hold}
C {lab_pin.sym} 740 410 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 740 440 0 1 {name=l52 lab=vdd}
T {output unit, 1/8 of peak} 660 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 440 0 0 {name=M11 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 470 0 1 {name=l53 lab=boost}
C {lab_pin.sym} 1060 440 0 0 {name=l54 lab=hold}
C {lab_pin.sym} 1100 410 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1100 440 0 1 {name=l56 lab=vdd}
T {output unit, 1/8 of peak} 1020 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 660 0 0 {name=M19 l=60u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l57 lab=decay1}
C {lab_pin.sym} -20 660 0 0 {name=l58 lab=psense}
C {lab_pin.sym} 20 630 0 1 {name=l59 lab=decay2}
C {lab_pin.sym} 20 660 0 1 {name=l60 lab=vdd}
T {leak in series} -60 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 660 0 0 {name=M20 l=60u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 690 0 1 {name=l61 lab=decay2}
C {lab_pin.sym} 340 660 0 0 {name=l62 lab=psense}
C {lab_pin.sym} 380 630 0 1 {name=l63 lab=decay3}
C {lab_pin.sym} 380 660 0 1 {name=l64 lab=vdd}
T {leak in series} 300 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 660 0 0 {name=M21 l=60u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 690 0 1 {name=l65 lab=decay3}
C {lab_pin.sym} 700 660 0 0 {name=l66 lab=psense}
C {lab_pin.sym} 740 630 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 740 660 0 1 {name=l68 lab=vdd}
T {leak in series, a quarter of one device, so the output error under a dc load follows the decay} 660 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 880 0 0 {name=M12 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l69 lab=boost}
C {lab_pin.sym} -20 880 0 0 {name=l70 lab=hold}
C {lab_pin.sym} 20 850 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 20 880 0 1 {name=l72 lab=vdd}
T {output unit, 1/8 of peak} -60 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 880 0 0 {name=M13 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 910 0 1 {name=l73 lab=boost}
C {lab_pin.sym} 340 880 0 0 {name=l74 lab=hold}
C {lab_pin.sym} 380 850 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 380 880 0 1 {name=l76 lab=vdd}
T {output unit, 1/8 of peak} 300 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 880 0 0 {name=M14 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 910 0 1 {name=l77 lab=boost}
C {lab_pin.sym} 700 880 0 0 {name=l78 lab=hold}
C {lab_pin.sym} 740 850 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 740 880 0 1 {name=l80 lab=vdd}
T {output unit, 1/8 of peak} 660 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 880 0 0 {name=M15 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 910 0 1 {name=l81 lab=boost}
C {lab_pin.sym} 1060 880 0 0 {name=l82 lab=hold}
C {lab_pin.sym} 1100 850 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1100 880 0 1 {name=l84 lab=vdd}
T {output unit, 1/8 of peak} 1020 930 0 0 0.2 0.2 {}
T {either flag pulls stretch low and closes the switch; m18 lifts it back with Is, so even a short flag keeps the switch closed for the attack time} 0 -160 0 0 0.3 0.3 {}
T {flag on: hold settles at the diode vsg of the sink; switch open: the leak lifts hold and the output decays} 0 -120 0 0 0.3 0.3 {}
