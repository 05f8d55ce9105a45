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
L 4 -80 220 80 220 {}
L 4 -80 -20 -80 220 {}
L 4 80 -20 80 220 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=en dir=in}
L 4 -100 0 -80 0 {}
T {en} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=t0 dir=in}
L 4 -100 20 -80 20 {}
T {t0} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=t1 dir=in}
L 4 -100 40 -80 40 {}
T {t1} -75 36 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=t2 dir=in}
L 4 -100 60 -80 60 {}
T {t2} -75 56 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=t3 dir=in}
L 4 -100 80 -80 80 {}
T {t3} -75 76 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vip dir=in}
L 4 -100 100 -80 100 {}
T {vip} -75 96 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vim dir=in}
L 4 -100 120 -80 120 {}
T {vim} -75 116 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=vqp dir=in}
L 4 -100 140 -80 140 {}
T {vqp} -75 136 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=vqm dir=in}
L 4 -100 160 -80 160 {}
T {vqm} -75 156 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=vdd dir=inout}
L 4 -100 180 -80 180 {}
T {vdd} -75 176 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=vss dir=inout}
L 4 -100 200 -80 200 {}
T {vss} -75 196 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vcm dir=out}
L 4 80 0 100 0 {}
T {vcm} 75 -4 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vc dir=out}
L 4 80 20 100 20 {}
T {vc} 75 16 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vref dir=out}
L 4 80 40 100 40 {}
T {vref} 75 36 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=vsq dir=out}
L 4 80 60 100 60 {}
T {vsq} 75 56 0 1 0.2 0.2 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} 85 -40 0 0 0.2 0.2 {}
