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
L 4 -80 60 80 60 {}
L 4 -80 -20 -80 60 {}
L 4 80 -20 80 60 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vss dir=inout}
L 4 -100 0 -80 0 {}
T {vss} -75 -4 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=inout}
L 4 80 0 100 0 {}
T {out} 75 -4 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=fb dir=inout}
L 4 80 20 100 20 {}
T {fb} 75 16 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vcm dir=inout}
L 4 80 40 100 40 {}
T {vcm} 75 36 0 1 0.2 0.2 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} 85 -40 0 0 0.2 0.2 {}
