v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 80 -110 80 110 {}
L 4 80 110 -80 110 {}
L 4 -80 110 -80 -110 {}
L 4 -100 -90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 80 -90 100 -90 {}
L 4 80 -70 100 -70 {}
L 4 80 -50 100 -50 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 80 30 100 30 {}
L 4 80 50 100 50 {}
L 4 80 70 100 70 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=vdd dir=inout}
B 5 -102.5 -72.5 -97.5 -67.5 {name=vss dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=ibias dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=speed dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=boost dir=inout}
B 5 97.5 -92.5 102.5 -87.5 {name=nb dir=out}
B 5 97.5 -72.5 102.5 -67.5 {name=pb dir=out}
B 5 97.5 -52.5 102.5 -47.5 {name=ncas dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=pcas dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=nsense dir=out}
B 5 97.5 7.5 102.5 12.5 {name=psense dir=out}
B 5 97.5 27.5 102.5 32.5 {name=nab dir=out}
B 5 97.5 47.5 102.5 52.5 {name=pab dir=out}
B 5 97.5 67.5 102.5 72.5 {name=unbiased dir=out}
T {vdd} -75 -96 0 0 0.15 0.15 {}
T {vss} -75 -76 0 0 0.15 0.15 {}
T {ibias} -75 -56 0 0 0.15 0.15 {}
T {speed} -75 -36 0 0 0.15 0.15 {}
T {boost} -75 -16 0 0 0.15 0.15 {}
T {nb} 75 -96 0 1 0.15 0.15 {}
T {pb} 75 -76 0 1 0.15 0.15 {}
T {ncas} 75 -56 0 1 0.15 0.15 {}
T {pcas} 75 -36 0 1 0.15 0.15 {}
T {nsense} 75 -16 0 1 0.15 0.15 {}
T {psense} 75 4 0 1 0.15 0.15 {}
T {nab} 75 24 0 1 0.15 0.15 {}
T {pab} 75 44 0 1 0.15 0.15 {}
T {unbiased} 75 64 0 1 0.15 0.15 {}
T {@symname} -60 70 0 0 0.2 0.2 {}
T {@name} -80 -130 0 0 0.2 0.2 {}
