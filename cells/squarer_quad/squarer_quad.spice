.subckt squarer_quad oip oim oqp oqm vcm ib pre preb vdd vss vsq
*.PININFO oip:I oim:I oqp:I oqm:I vcm:I ib:I pre:I preb:I vdd:B vss:B vsq:O
XNB ib ib vss vss sky130_fd_pr__nfet_01v8 L=2 W=6.4 nf=1 m=1
XNP pb ib vss vss sky130_fd_pr__nfet_01v8 L=2 W=6.4 nf=1 m=1
XPB pb pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 m=1
XPC hu pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10 nf=2 m=1
XR2 vcm hu vss sky130_fd_pr__res_high_po_0p35 L=76 mult=1 m=1
XNC vcm ib vss vss sky130_fd_pr__nfet_01v8 L=2 W=16 nf=2 m=1
XCIPU oip ipu sky130_fd_pr__cap_mim_m3_1 W=22 L=22 m=1
XRIPU hu ipu vss sky130_fd_pr__res_high_po_0p69 L=846 mult=1 m=1
XCIPL oip ipl sky130_fd_pr__cap_mim_m3_1 W=22 L=22 m=1
XRIPL vcm ipl vss sky130_fd_pr__res_high_po_0p69 L=846 mult=1 m=1
XSIPU ipu preb hu vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XSIPL ipl pre vcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XCIMU oim imu sky130_fd_pr__cap_mim_m3_1 W=22 L=22 m=1
XRIMU hu imu vss sky130_fd_pr__res_high_po_0p69 L=846 mult=1 m=1
XCIML oim iml sky130_fd_pr__cap_mim_m3_1 W=22 L=22 m=1
XRIML vcm iml vss sky130_fd_pr__res_high_po_0p69 L=846 mult=1 m=1
XSIMU imu preb hu vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XSIML iml pre vcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XCQPU oqp qpu sky130_fd_pr__cap_mim_m3_1 W=22 L=22 m=1
XRQPU hu qpu vss sky130_fd_pr__res_high_po_0p69 L=846 mult=1 m=1
XCQPL oqp qpl sky130_fd_pr__cap_mim_m3_1 W=22 L=22 m=1
XRQPL vcm qpl vss sky130_fd_pr__res_high_po_0p69 L=846 mult=1 m=1
XSQPU qpu preb hu vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XSQPL qpl pre vcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XCQMU oqm qmu sky130_fd_pr__cap_mim_m3_1 W=22 L=22 m=1
XRQMU hu qmu vss sky130_fd_pr__res_high_po_0p69 L=846 mult=1 m=1
XCQML oqm qml sky130_fd_pr__cap_mim_m3_1 W=22 L=22 m=1
XRQML vcm qml vss sky130_fd_pr__res_high_po_0p69 L=846 mult=1 m=1
XSQMU qmu preb hu vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XSQML qml pre vcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XCI ipu imu ipl iml ib vss op om sq_cell
XCQ qpu qmu qpl qml ib vss op om sq_cell
XCS1 ipu qmu ipl qml ib vss op om sq_cell
XCS2 qpu imu qpl iml ib vss op om sq_cell
XCD1 ipu qpu ipl qpl ib vss op om sq_cell
XCD2 qmu imu qml iml ib vss op om sq_cell
XPOP op op vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=96 nf=8 m=1
XPOM om om vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=96 nf=8 m=1
XPMP z op vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=96 nf=8 m=1
XPMM nm om vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=96 nf=8 m=1
XNMD nm nm vss vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=2 m=1
XNMM z nm vss vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=2 m=1
XPCS vsq vss z z sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 m=1
XRL vss vsq vss sky130_fd_pr__res_high_po_0p35 L=165 mult=1 m=1
.ends

* expanding   symbol:  ../sq_cell/sq_cell.sym # of pins=8
.subckt sq_cell xp xm yp ym nb vss op om
*.PININFO xp:I xm:I yp:I ym:I nb:I op:B om:B vss:B
XL1 a yp t vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 m=1
XL2 b ym t vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 m=1
XU1 op xp a vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 m=1
XU2 om xm a vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 m=1
XU3 op xm b vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 m=1
XU4 om xp b vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 m=1
XT t nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=12.8 nf=2 m=1
.ends
