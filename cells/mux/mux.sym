v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 160 80 160 {}
L 4 -80 -20 -80 160 {}
L 4 80 -20 80 160 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=en dir=in}
L 4 -100 0 -80 0 {}
T {en} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=m0 dir=in}
L 4 -100 20 -80 20 {}
T {m0} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=m1 dir=in}
L 4 -100 40 -80 40 {}
T {m1} -75 36 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vc dir=in}
L 4 -100 60 -80 60 {}
T {vc} -75 56 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vref dir=in}
L 4 -100 80 -80 80 {}
T {vref} -75 76 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vsq dir=in}
L 4 -100 100 -80 100 {}
T {vsq} -75 96 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vdd dir=inout}
L 4 -100 120 -80 120 {}
T {vdd} -75 116 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=vss dir=inout}
L 4 -100 140 -80 140 {}
T {vss} -75 136 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=aout dir=out}
L 4 80 0 100 0 {}
T {aout} 75 -4 0 1 0.2 0.2 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} 85 -40 0 0 0.2 0.2 {}
