.subckt vga_conv vc ib nb2 vdd vss vr0 vr1 vr2 vr3 vr4 vr5 vr6 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7
*.PININFO vc:I ib:I nb2:I vdd:B vss:B vr0:I vr1:I vr2:I vr3:I vr4:I vr5:I vr6:I bn0:B bn1:B bn2:B bn3:B bn4:B bn5:B bn6:B bn7:B
XI ib nb2 vdd vss pb0 vconv_in
XS0 vc vr0 pb0 vdd ps0 bn7 vconv_stage
XM0 ps0 vdd vss pb1 vconv_mirror
XS1 vc vr1 pb1 vdd ps1 bn6 vconv_stage
XM1 ps1 vdd vss pb2 vconv_mirror
XS2 vc vr2 pb2 vdd ps2 bn5 vconv_stage
XM2 ps2 vdd vss pb3 vconv_mirror
XS3 vc vr3 pb3 vdd ps3 bn4 vconv_stage
XM3 ps3 vdd vss pb4 vconv_mirror
XS4 vc vr4 pb4 vdd ps4 bn3 vconv_stage
XM4 ps4 vdd vss pb5 vconv_mirror
XS5 vc vr5 pb5 vdd ps5 bn2 vconv_stage
XM5 ps5 vdd vss pb6 vconv_mirror
XS6 vc vr6 pb6 vdd bn0 bn1 vconv_stage
.ends

* expanding   symbol:  ../vconv_in/vconv_in.sym # of pins=5
.subckt vconv_in ib nb2 vdd vss pb0
*.PININFO ib:I nb2:I pb0:O vdd:B vss:B
XNI ib ib vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 m=1
XNI0 pb0 ib vss vss sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 m=1
XPD0 pb0 pb0 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 m=1
XNB nb2 nb2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
.ends


* expanding   symbol:  ../vconv_stage/vconv_stage.sym # of pins=6
.subckt vconv_stage vc vr pb vdd oa ob
*.PININFO vc:I vr:I pb:I oa:O ob:O vdd:B
XMT tail pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 m=1
XMA oa vr tail tail sky130_fd_pr__pfet_01v8 L=0.5 W=128 nf=16 m=1
XMB ob vc tail tail sky130_fd_pr__pfet_01v8 L=0.5 W=128 nf=16 m=1
.ends


* expanding   symbol:  ../vconv_mirror/vconv_mirror.sym # of pins=4
.subckt vconv_mirror ps vdd vss pbn
*.PININFO ps:I pbn:O vdd:B vss:B
XND ps ps vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 m=1
XNM pbn ps vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 m=1
XPD pbn pbn vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 m=1
.ends
