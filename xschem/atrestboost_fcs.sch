v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output units} 140 -70 0 0 0.3 0.3 {}
T {flag inverter} 20 200 0 0 0.3 0.3 {}
T {stretch} 300 200 0 0 0.3 0.3 {}
T {attack and decay} 700 200 0 0 0.3 0.3 {}
T {either flag pulls stretch low and closes the switch; M18 lifts it back with Is,
so even a short flag keeps the switch closed for the attack time.
flag on: hold settles at the diode vsg of the sink; switch open: the leak lifts hold
and the output decays.} 20 1010 0 0 0.25 0.25 {}
C {ipin.sym} 80 0 0 0 {name=p1 lab=vdd}
C {ipin.sym} 40 980 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 840 0 0 {name=p3 lab=flagp}
C {ipin.sym} 0 420 0 0 {name=p4 lab=flagn}
C {ipin.sym} 0 440 0 0 {name=p5 lab=nsense}
C {ipin.sym} 0 460 0 0 {name=p6 lab=psense}
C {opin.sym} 1200 180 0 0 {name=p7 lab=boost}
N 80 0 160 0 {lab=vdd}
N 160 0 300 0 {lab=vdd}
N 300 0 440 0 {lab=vdd}
N 440 0 580 0 {lab=vdd}
N 580 0 720 0 {lab=vdd}
N 720 0 860 0 {lab=vdd}
N 860 0 1000 0 {lab=vdd}
N 1000 0 1140 0 {lab=vdd}
C {lab_pin.sym} 40 260 0 0 {name=l1 lab=vdd}
N 40 260 120 260 {lab=vdd}
N 120 260 420 260 {lab=vdd}
N 420 260 600 260 {lab=vdd}
N 600 260 720 260 {lab=vdd}
N 720 260 1000 260 {lab=vdd}
N 1000 260 1220 260 {lab=vdd}
N 40 980 120 980 {lab=vss}
N 120 980 320 980 {lab=vss}
N 320 980 520 980 {lab=vss}
N 520 980 720 980 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 780 0 0 {name=M1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 780 120 750 {lab=vdd}
N 120 750 120 260 {lab=vdd}
T {local inverter, flagp pull-down
needs a high gate} 130 712 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 340 0 0 {name=M18 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 340 0 0 {name=l2 lab=psense}
N 420 340 420 310 {lab=vdd}
N 420 310 420 260 {lab=vdd}
T {rearm, copies Is so the
stretch scales with Is} 430 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 820 0 0 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 880 820 975 820 {lab=vdd}
C {lab_pin.sym} 975 820 0 1 {name=l3 lab=vdd}
N 880 790 880 680 {lab=hold}
N 880 850 880 860 {lab=diode}
N 880 860 720 860 {lab=diode}
T {switch, closed while
stretch is low} 890 858 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 680 0 1 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 720 680 720 650 {lab=vdd}
N 720 650 720 260 {lab=vdd}
N 720 710 720 860 {lab=diode}
C {lab_wire.sym} 720 780 0 0 {name=l4 lab=diode}
N 720 860 720 870 {lab=diode}
T {hold diode, same as
one output unit} 710 716 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 610 0 0 {name=M7 l=60u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1000 610 1095 610 {lab=vdd}
C {lab_pin.sym} 1095 610 0 1 {name=l5 lab=vdd}
N 1000 640 1000 680 {lab=hold}
T {leak sets decay, long l} 940 596 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1220 620 2 1 {name=C1 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
N 1220 590 1220 260 {lab=vdd}
N 1220 650 1220 680 {lab=hold}
T {hold cap, trims decay} 1230 560 0 0 0.2 0.2 {}
N 760 680 880 680 {lab=hold}
N 880 680 1000 680 {lab=hold}
N 1000 680 1220 680 {lab=hold}
N 1220 680 1340 680 {lab=hold}
C {lab_wire.sym} 1310 680 0 0 {name=l6 lab=hold}
N 1340 680 1340 150 {lab=hold}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 900 0 0 {name=M2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 120 900 120 930 {lab=vss}
N 120 930 120 980 {lab=vss}
T {local inverter} 130 936 0 0 0.2 0.2 {}
N 120 810 120 840 {}
N 120 840 120 870 {}
N 120 840 280 840 {}
N 280 840 280 900 {}
N 80 780 40 780 {lab=flagp}
N 40 780 40 840 {lab=flagp}
N 40 840 40 900 {lab=flagp}
N 40 900 80 900 {lab=flagp}
N 0 840 40 840 {lab=flagp}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 900 0 0 {name=M16 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 900 0 0 {name=l7 lab=flagn}
N 520 900 520 930 {lab=vss}
N 520 930 520 980 {lab=vss}
T {pull-down on flagn,
many times Is} 530 936 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 900 0 0 {name=M17 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 320 900 320 930 {lab=vss}
N 320 930 320 980 {lab=vss}
T {pull-down on flagp,
many times Is} 330 936 0 0 0.2 0.2 {}
N 320 870 320 820 {lab=stretch}
N 520 870 520 820 {lab=stretch}
N 320 820 420 820 {lab=stretch}
N 420 820 520 820 {lab=stretch}
N 520 820 840 820 {lab=stretch}
C {lab_wire.sym} 700 820 0 0 {name=l8 lab=stretch}
N 420 370 420 400 {lab=stretch}
N 420 400 420 820 {lab=stretch}
N 600 370 600 400 {lab=stretch}
N 600 400 420 400 {lab=stretch}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 900 0 0 {name=M6 l=4u w=3.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 900 0 0 {name=l9 lab=nsense}
N 720 900 720 930 {lab=vss}
N 720 930 720 980 {lab=vss}
T {attack sink, 1.7 x Is
sets the peak} 730 936 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 340 2 1 {name=C2 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
N 600 310 600 260 {lab=vdd}
T {stretch cap, sets
the stretch with Is} 610 378 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 80 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 160 80 160 50 {lab=vdd}
N 160 50 160 0 {lab=vdd}
N 120 80 120 150 {lab=hold}
N 160 110 160 180 {lab=boost}
T {1/8 of peak} 170 116 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 80 0 0 {name=M9 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 300 80 300 50 {lab=vdd}
N 300 50 300 0 {lab=vdd}
N 260 80 260 150 {lab=hold}
N 300 110 300 180 {lab=boost}
T {1/8 of peak} 310 116 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 80 0 0 {name=M10 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 440 80 440 50 {lab=vdd}
N 440 50 440 0 {lab=vdd}
N 400 80 400 150 {lab=hold}
N 440 110 440 180 {lab=boost}
T {1/8 of peak} 450 116 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 80 0 0 {name=M11 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 580 80 580 50 {lab=vdd}
N 580 50 580 0 {lab=vdd}
N 540 80 540 150 {lab=hold}
N 580 110 580 180 {lab=boost}
T {1/8 of peak} 590 116 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 520 0 0 {name=M19 l=60u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1000 520 1095 520 {lab=vdd}
C {lab_pin.sym} 1095 520 0 1 {name=l10 lab=vdd}
N 1000 550 1000 580 {}
T {leak in series} 940 506 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 430 0 0 {name=M20 l=60u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1000 430 1095 430 {lab=vdd}
C {lab_pin.sym} 1095 430 0 1 {name=l11 lab=vdd}
N 1000 460 1000 490 {}
T {leak in series} 940 416 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 340 0 0 {name=M21 l=60u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1000 340 1000 310 {lab=vdd}
N 1000 310 1000 260 {lab=vdd}
N 1000 370 1000 400 {}
T {leak in series, a quarter of
one device, so the output error
under a dc load follows the decay} 940 316 0 1 0.2 0.2 {}
C {lab_pin.sym} 960 300 0 0 {name=l12 lab=psense}
N 960 300 960 340 {lab=psense}
N 960 340 960 430 {lab=psense}
N 960 430 960 520 {lab=psense}
N 960 520 960 610 {lab=psense}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 80 0 0 {name=M12 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 720 80 720 50 {lab=vdd}
N 720 50 720 0 {lab=vdd}
N 680 80 680 150 {lab=hold}
N 720 110 720 180 {lab=boost}
T {1/8 of peak} 730 116 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 80 0 0 {name=M13 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 860 80 860 50 {lab=vdd}
N 860 50 860 0 {lab=vdd}
N 820 80 820 150 {lab=hold}
N 860 110 860 180 {lab=boost}
T {1/8 of peak} 870 116 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 80 0 0 {name=M14 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1000 80 1000 50 {lab=vdd}
N 1000 50 1000 0 {lab=vdd}
N 960 80 960 150 {lab=hold}
N 1000 110 1000 180 {lab=boost}
T {1/8 of peak} 1010 116 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 80 0 0 {name=M15 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1140 80 1140 50 {lab=vdd}
N 1140 50 1140 0 {lab=vdd}
N 1100 80 1100 150 {lab=hold}
N 1140 110 1140 180 {lab=boost}
T {1/8 of peak} 1150 116 0 0 0.2 0.2 {}
N 120 150 260 150 {lab=hold}
N 260 150 400 150 {lab=hold}
N 400 150 540 150 {lab=hold}
N 540 150 680 150 {lab=hold}
N 680 150 820 150 {lab=hold}
N 820 150 960 150 {lab=hold}
N 960 150 1100 150 {lab=hold}
N 1100 150 1340 150 {lab=hold}
N 160 180 300 180 {lab=boost}
N 300 180 440 180 {lab=boost}
N 440 180 580 180 {lab=boost}
N 580 180 720 180 {lab=boost}
N 720 180 860 180 {lab=boost}
N 860 180 1000 180 {lab=boost}
N 1000 180 1140 180 {lab=boost}
N 1140 180 1200 180 {lab=boost}
