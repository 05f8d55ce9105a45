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
L 4 -80 180 80 180 {}
L 4 -80 -20 -80 180 {}
L 4 80 -20 80 180 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vin dir=in}
L 4 -100 0 -80 0 {}
T {vin} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vcm dir=in}
L 4 -100 20 -80 20 {}
T {vcm} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=nb2 dir=in}
L 4 -100 40 -80 40 {}
T {nb2} -75 36 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vdd dir=inout}
L 4 -100 60 -80 60 {}
T {vdd} -75 56 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vss dir=inout}
L 4 -100 80 -80 80 {}
T {vss} -75 76 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
L 4 80 0 100 0 {}
T {out} 75 -4 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=bn0 dir=inout}
L 4 80 20 100 20 {}
T {bn0} 75 16 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=bn1 dir=inout}
L 4 80 40 100 40 {}
T {bn1} 75 36 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=bn2 dir=inout}
L 4 80 60 100 60 {}
T {bn2} 75 56 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=bn3 dir=inout}
L 4 80 80 100 80 {}
T {bn3} 75 76 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=bn4 dir=inout}
L 4 80 100 100 100 {}
T {bn4} 75 96 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=bn5 dir=inout}
L 4 80 120 100 120 {}
T {bn5} 75 116 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=bn6 dir=inout}
L 4 80 140 100 140 {}
T {bn6} 75 136 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=bn7 dir=inout}
L 4 80 160 100 160 {}
T {bn7} 75 156 0 1 0.2 0.2 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} 85 -40 0 0 0.2 0.2 {}
