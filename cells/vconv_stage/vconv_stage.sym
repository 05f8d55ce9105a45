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
L 4 -80 80 80 80 {}
L 4 -80 -20 -80 80 {}
L 4 80 -20 80 80 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vc dir=in}
L 4 -100 0 -80 0 {}
T {vc} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vr dir=in}
L 4 -100 20 -80 20 {}
T {vr} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=pb dir=in}
L 4 -100 40 -80 40 {}
T {pb} -75 36 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vdd dir=inout}
L 4 -100 60 -80 60 {}
T {vdd} -75 56 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=oa dir=out}
L 4 80 0 100 0 {}
T {oa} 75 -4 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=ob dir=out}
L 4 80 20 100 20 {}
T {ob} 75 16 0 1 0.2 0.2 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} 85 -40 0 0 0.2 0.2 {}
