.subckt vga_half vin vcm nb2 vdd vss out bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7
*.PININFO vin:I vcm:I nb2:I out:O vdd:B vss:B bn0:B bn1:B bn2:B bn3:B bn4:B bn5:B bn6:B bn7:B
XU0 vin t1 vcm vss ladder_unit
XU1 t1 t2 vcm vss ladder_unit
XU2 t2 t3 vcm vss ladder_unit
XU3 t3 t4 vcm vss ladder_unit
XU4 t4 t5 vcm vss ladder_unit
XU5 t5 t6 vcm vss ladder_unit
XU6 t6 t7 vcm vss ladder_unit
XU7 t7 t7 vcm vss ladder_unit
XDL vcm vcm vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XDR vcm vcm vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XP0 vin fb vss d1 d2 bn0 vga_seg
XP1 t1 fb vss d1 d2 bn1 vga_seg
XP2 t2 fb vss d1 d2 bn2 vga_seg
XP3 t3 fb vss d1 d2 bn3 vga_seg
XP4 t4 fb vss d1 d2 bn4 vga_seg
XP5 t5 fb vss d1 d2 bn5 vga_seg
XP6 t6 fb vss d1 d2 bn6 vga_seg
XP7 t7 fb vss d1 d2 bn7 vga_seg
XL nb2 vdd vss d1 d2 out vga_load
XF vss out fb vcm vga_fb
.ends

* expanding   symbol:  ../ladder_unit/ladder_unit.sym # of pins=4
.subckt ladder_unit a b vcm vss
*.PININFO a:B b:B vcm:B vss:B
XRs a b vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XRp1 b m vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XRp2 m vcm vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
.ends


* expanding   symbol:  ../vga_seg/vga_seg.sym # of pins=6
.subckt vga_seg tap fb vss d1 d2 bn
*.PININFO tap:I fb:I d1:B d2:B bn:B vss:B
XM1 d1 fb s vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 m=1
XM2 d2 tap s vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 m=1
XMT s bn vss vss sky130_fd_pr__nfet_01v8 L=1 W=128 nf=16 m=1
XMD bn bn vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
.ends


* expanding   symbol:  ../vga_load/vga_load.sym # of pins=6
.subckt vga_load nb2 vdd vss d1 d2 out
*.PININFO d1:B d2:B out:O nb2:I vdd:B vss:B
XML1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4 m=1
XML2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4 m=1
XM2P out d2 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=24 nf=4 m=1
XM2N out nb2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=60 nf=4 m=1
XCC d2 cz sky130_fd_pr__cap_mim_m3_1 W=14.5 L=14.5 m=1
XRZ out cz vss sky130_fd_pr__res_high_po_0p69 L=6 mult=1 m=1
.ends


* expanding   symbol:  ../vga_fb/vga_fb.sym # of pins=4
.subckt vga_fb vss out fb vcm
*.PININFO out:B fb:B vcm:B vss:B
XR1 vcm fb vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XR2_0 fb f0 vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XR2_1 f0 f1 vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XR2_2 f1 f2 vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XR2_3 f2 f3 vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XR2_4 f3 f4 vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XR2_5 f4 f5 vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XR2_6 f5 f6 vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XR2_7 f6 f7 vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XR2_8 f7 f8 vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XR2_9 f8 f9 vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XR2_10 f9 f10 vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XR2_11 f10 f11 vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XR2_12 f11 f12 vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XR2_13 f12 f13 vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XR2_14 f13 out vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
.ends
