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
L 4 -80 280 80 280 {}
L 4 -80 -20 -80 280 {}
L 4 80 -20 80 280 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 4 -100 0 -80 0 {}
T {vdd} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {vss} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=en dir=in}
L 4 -100 40 -80 40 {}
T {en} -75 36 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=t0 dir=in}
L 4 -100 60 -80 60 {}
T {t0} -75 56 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=t1 dir=in}
L 4 -100 80 -80 80 {}
T {t1} -75 76 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=t2 dir=in}
L 4 -100 100 -80 100 {}
T {t2} -75 96 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=t3 dir=in}
L 4 -100 120 -80 120 {}
T {t3} -75 116 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vr0 dir=out}
L 4 80 0 100 0 {}
T {vr0} 75 -4 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vr1 dir=out}
L 4 80 20 100 20 {}
T {vr1} 75 16 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vr2 dir=out}
L 4 80 40 100 40 {}
T {vr2} 75 36 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=vr3 dir=out}
L 4 80 60 100 60 {}
T {vr3} 75 56 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=vr4 dir=out}
L 4 80 80 100 80 {}
T {vr4} 75 76 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=vr5 dir=out}
L 4 80 100 100 100 {}
T {vr5} 75 96 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=vr6 dir=out}
L 4 80 120 100 120 {}
T {vr6} 75 116 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=vmid dir=out}
L 4 80 140 100 140 {}
T {vmid} 75 136 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=vref dir=out}
L 4 80 160 100 160 {}
T {vref} 75 156 0 1 0.2 0.2 {}
B 5 97.5 177.5 102.5 182.5 {name=vcm dir=out}
L 4 80 180 100 180 {}
T {vcm} 75 176 0 1 0.2 0.2 {}
B 5 97.5 197.5 102.5 202.5 {name=ib0 dir=out}
L 4 80 200 100 200 {}
T {ib0} 75 196 0 1 0.2 0.2 {}
B 5 97.5 217.5 102.5 222.5 {name=ib1 dir=out}
L 4 80 220 100 220 {}
T {ib1} 75 216 0 1 0.2 0.2 {}
B 5 97.5 237.5 102.5 242.5 {name=ib2 dir=out}
L 4 80 240 100 240 {}
T {ib2} 75 236 0 1 0.2 0.2 {}
B 5 97.5 257.5 102.5 262.5 {name=ib3 dir=out}
L 4 80 260 100 260 {}
T {ib3} 75 256 0 1 0.2 0.2 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} 85 -40 0 0 0.2 0.2 {}
