v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 80 -110 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -110 {}
L 4 -100 -90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 80 -90 100 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=vdd dir=inout}
B 5 -102.5 -72.5 -97.5 -67.5 {name=vss dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=gp dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=gn dir=in}
B 5 97.5 -92.5 102.5 -87.5 {name=out dir=out}
B 5 -102.5 -12.5 -97.5 -7.5 {name=nab dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=pab dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=unbiased dir=in}
T {vdd} -75 -96 0 0 0.15 0.15 {}
T {vss} -75 -76 0 0 0.15 0.15 {}
T {gp} -75 -56 0 0 0.15 0.15 {}
T {gn} -75 -36 0 0 0.15 0.15 {}
T {nab} -75 -16 0 0 0.15 0.15 {}
T {pab} -75 4 0 0 0.15 0.15 {}
T {unbiased} -75 24 0 0 0.15 0.15 {}
T {out} 75 -96 0 1 0.15 0.15 {}
T {@symname} -60 40 0 0 0.2 0.2 {}
T {@name} -80 -130 0 0 0.2 0.2 {}
