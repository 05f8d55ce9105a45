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
L 4 -80 340 80 340 {}
L 4 -80 -20 -80 340 {}
L 4 80 -20 80 340 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vip dir=in}
L 4 -100 0 -80 0 {}
T {vip} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vim dir=in}
L 4 -100 20 -80 20 {}
T {vim} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vqp dir=in}
L 4 -100 40 -80 40 {}
T {vqp} -75 36 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vqm dir=in}
L 4 -100 60 -80 60 {}
T {vqm} -75 56 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vc dir=in}
L 4 -100 80 -80 80 {}
T {vc} -75 76 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vcm dir=in}
L 4 -100 100 -80 100 {}
T {vcm} -75 96 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=ib dir=in}
L 4 -100 120 -80 120 {}
T {ib} -75 116 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=nb2 dir=in}
L 4 -100 140 -80 140 {}
T {nb2} -75 136 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=vdd dir=inout}
L 4 -100 160 -80 160 {}
T {vdd} -75 156 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=vss dir=inout}
L 4 -100 180 -80 180 {}
T {vss} -75 176 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=vr0 dir=in}
L 4 -100 200 -80 200 {}
T {vr0} -75 196 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=vr1 dir=in}
L 4 -100 220 -80 220 {}
T {vr1} -75 216 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=vr2 dir=in}
L 4 -100 240 -80 240 {}
T {vr2} -75 236 0 0 0.2 0.2 {}
B 5 -102.5 257.5 -97.5 262.5 {name=vr3 dir=in}
L 4 -100 260 -80 260 {}
T {vr3} -75 256 0 0 0.2 0.2 {}
B 5 -102.5 277.5 -97.5 282.5 {name=vr4 dir=in}
L 4 -100 280 -80 280 {}
T {vr4} -75 276 0 0 0.2 0.2 {}
B 5 -102.5 297.5 -97.5 302.5 {name=vr5 dir=in}
L 4 -100 300 -80 300 {}
T {vr5} -75 296 0 0 0.2 0.2 {}
B 5 -102.5 317.5 -97.5 322.5 {name=vr6 dir=in}
L 4 -100 320 -80 320 {}
T {vr6} -75 316 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=oip dir=out}
L 4 80 0 100 0 {}
T {oip} 75 -4 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=oim dir=out}
L 4 80 20 100 20 {}
T {oim} 75 16 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=oqp dir=out}
L 4 80 40 100 40 {}
T {oqp} 75 36 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=oqm dir=out}
L 4 80 60 100 60 {}
T {oqm} 75 56 0 1 0.2 0.2 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} 85 -40 0 0 0.2 0.2 {}
