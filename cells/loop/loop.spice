.subckt loop en ib vsq vref vmid vcm vdd vss vc pre preb
*.PININFO en:I ib:I vsq:I vref:I vmid:I vcm:I vdd:B vss:B vc:O pre:O preb:O
XNB ib ib vss vss sky130_fd_pr__nfet_01v8 L=2 W=3.2 nf=1 m=1
XNP pb ib vss vss sky130_fd_pr__nfet_01v8 L=2 W=3.2 nf=1 m=1
XPB pb pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 m=1
XT1 sa pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=7 nf=2 m=1
XT2 sb pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=7 nf=2 m=1
XSA1 ga preb vsq vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XSA2 ga pre vc vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XSB1 gb preb vref vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XSB2 gb pre vmid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XRS sb sa vss sky130_fd_pr__res_high_po_0p35 L=80 mult=1 m=1
XSRS sa preb sb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XPA na ga sa vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 m=1
XPB2 nbb gb sb vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 m=1
XNA na na vss vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=2 m=1
XNBD nbb nbb vss vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=2 m=1
XM2 vc nbb vss vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=2 m=1
XM1 cs na vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 m=1
XC1 p1 vcm cs vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
XC2 vdd vc cs vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 m=1
XP1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=2 m=1
XP2 vc p1 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=4 m=1
XCL0 vc cz sky130_fd_pr__cap_mim_m3_1 W=28.27 L=28.27 m=1
XCL1 vc cz sky130_fd_pr__cap_mim_m3_1 W=28.27 L=28.27 m=1
XCL2 vc cz sky130_fd_pr__cap_mim_m3_1 W=28.27 L=28.27 m=1
XCL3 vc cz sky130_fd_pr__cap_mim_m3_1 W=28.27 L=28.27 m=1
XCL4 vc cz sky130_fd_pr__cap_mim_m3_1 W=28.27 L=28.27 m=1
XCL5 vc cz sky130_fd_pr__cap_mim_m3_1 W=28.27 L=28.27 m=1
XRZ vss cz vss sky130_fd_pr__res_high_po_0p35 L=30 mult=1 m=1
XSRZ cz pre vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XDV vc enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XI1P enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XI1N enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XPT vt pb vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 m=1
XRT vt enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XCT vt vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 m=1
XI2P vtb vt vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 m=1
XI2N vtb vt vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 m=1
XNDP1 preb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XNDP2 preb vtb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XNDN1 preb en nd vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XNDN2 nd vtb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XI3P pre preb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XI3N pre preb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
.ends
