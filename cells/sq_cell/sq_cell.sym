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
L 4 -80 120 80 120 {}
L 4 -80 -20 -80 120 {}
L 4 80 -20 80 120 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=xp dir=in}
L 4 -100 0 -80 0 {}
T {xp} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=xm dir=in}
L 4 -100 20 -80 20 {}
T {xm} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=yp dir=in}
L 4 -100 40 -80 40 {}
T {yp} -75 36 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=ym dir=in}
L 4 -100 60 -80 60 {}
T {ym} -75 56 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=nb dir=in}
L 4 -100 80 -80 80 {}
T {nb} -75 76 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vss dir=inout}
L 4 -100 100 -80 100 {}
T {vss} -75 96 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=op dir=inout}
L 4 80 0 100 0 {}
T {op} 75 -4 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=om dir=inout}
L 4 80 20 100 20 {}
T {om} 75 16 0 1 0.2 0.2 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} 85 -40 0 0 0.2 0.2 {}
