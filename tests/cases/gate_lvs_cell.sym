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
B 5 -102.5 -2.5 -97.5 2.5 {name=a dir=inout}
L 4 -100 0 -80 0 {}
T {a} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=g dir=in}
L 4 -100 20 -80 20 {}
T {g} -75 16 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=s dir=inout}
L 4 80 0 100 0 {}
T {s} 75 -4 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
L 4 80 20 100 20 {}
T {vss} 75 16 0 1 0.2 0.2 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} 85 -40 0 0 0.2 0.2 {}
