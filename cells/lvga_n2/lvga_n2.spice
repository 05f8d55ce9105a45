.subckt lvga_n2 vdd vss vin vcm fb vc vr0 vbp out
*.PININFO vdd:B vss:B vin:I vcm:I fb:I vc:I vr0:I vbp:B out:O
XU0 vin t1 vcm vss ladder_unit
XU1 t1 t1 vcm vss ladder_unit
XP0 vin fb d1 out bn0 vss seg_pair
XP1 t1 fb d1 out bn1 vss seg_pair
XC0 vc vr0 bn0 bn1 vbp vdd conv_stage
XL d1 out vbp vdd fs_load
.ends

* expanding   symbol:  ../ladder_unit/ladder_unit.sym # of pins=4
.subckt ladder_unit a b vcm vss
*.PININFO a:B b:B vcm:B vss:B
XRs a b vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XRp1 b m vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XRp2 m vcm vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
.ends


* expanding   symbol:  ../seg_pair/seg_pair.sym # of pins=6
.subckt seg_pair tap fb d1 d2 bn vss
*.PININFO tap:I fb:I d1:B d2:B bn:B vss:B
XM1 d1 fb s vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 m=1
XM2 d2 tap s vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 m=1
XMT s bn vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 m=1
XMD bn bn vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
.ends


* expanding   symbol:  ../conv_stage/conv_stage.sym # of pins=6
.subckt conv_stage vc vr oa ob vbp vdd
*.PININFO vc:I vr:I oa:O ob:O vbp:I vdd:B
XMT tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=24 nf=4 m=1
XMA oa vr tail vdd sky130_fd_pr__pfet_01v8 L=0.5 W=32 nf=4 m=1
XMB ob vc tail vdd sky130_fd_pr__pfet_01v8 L=0.5 W=32 nf=4 m=1
.ends


* expanding   symbol:  ../fs_load/fs_load.sym # of pins=4
.subckt fs_load d1 d2 vbp vdd
*.PININFO d1:B d2:B vbp:B vdd:B
XML1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4 m=1
XML2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4 m=1
XMB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=12 nf=2 m=1
.ends
