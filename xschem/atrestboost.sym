v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 -60 80 {}
L 4 -60 -80 80 0 {}
L 4 -60 80 80 0 {}
L 4 0 -100 0 -46 {}
L 4 0 46 0 100 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -20 -60 -20 {}
L 4 80 0 100 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 50 -60 50 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=inn dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 -82.5 -52.5 -77.5 -47.5 {name=ibias dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=speed dir=in}
T {vdd} 4 -70 0 0 0.15 0.15 {}
T {vss} 4 56 0 0 0.15 0.15 {}
T {+ inp} -55 -26 0 0 0.15 0.15 {}
T {- inn} -55 14 0 0 0.15 0.15 {}
T {out} 84 -16 0 0 0.15 0.15 {}
T {ibias} -55 -56 0 0 0.15 0.15 {}
T {speed} -55 44 0 0 0.15 0.15 {}
T {atrestboost} -20 -6 0 0 0.2 0.2 {}
T {@name} 30 -70 0 0 0.2 0.2 {}
