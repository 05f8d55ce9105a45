.subckt detector en t0 t1 t2 t3 vip vim vqp vqm vdd vss vcm vc vref vsq
*.PININFO en:I t0:I t1:I t2:I t3:I vip:I vim:I vqp:I vqm:I vdd:B vss:B vcm:O vc:O vref:O vsq:O
XB vdd vss en t0 t1 t2 t3 vr0 vr1 vr2 vr3 vr4 vr5 vr6 vmid vref vcm ib0 ib1 ib2 ib3 bias
XV vip vim vqp vqm vc vcm ib0 ib1 vdd vss vr0 vr1 vr2 vr3 vr4 vr5 vr6 oip oim oqp oqm vga
XS oip oim oqp oqm vcm ib2 pre preb vdd vss vsq squarer_quad
XL en ib3 vsq vref vmid vcm vdd vss vc pre preb loop
.ends

* expanding   symbol:  ../bias/bias.sym # of pins=21
.subckt bias vdd vss en t0 t1 t2 t3 vr0 vr1 vr2 vr3 vr4 vr5 vr6 vmid vref vcm ib0 ib1 ib2 ib3
*.PININFO vdd:B vss:B en:I t0:I t1:I t2:I t3:I vr0:O vr1:O vr2:O vr3:O vr4:O vr5:O vr6:O vmid:O vref:O vcm:O ib0:O ib1:O ib2:O
*+ ib3:O
XI1p enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XI1n enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XMPA vx0 pg vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=16 nf=2 m=1
XMPB pg pg vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=16 nf=2 m=1
XR3 vx0 ng vss sky130_fd_pr__res_high_po_0p35 L=91 mult=1 m=1
XMN1 ng ng vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 m=1
XMN2 pg ng ns vss sky130_fd_pr__nfet_01v8 L=2 W=64 nf=8 m=1
XR1 ns vss vss sky130_fd_pr__res_high_po_0p35 L=40 mult=1 m=1
XMS1 pg su vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 m=1
XMS2 su enb vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=0.42 nf=1 m=1
XMS3 su ng vss vss sky130_fd_pr__nfet_01v8 L=2 W=16 nf=1 m=1
XME1 pg en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XME2 ng enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XME3 pp en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XME4 su enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XME5 b2 en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMT1 ot ng vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=25 nf=2 m=1
XMA1 oa sx ot vss sky130_fd_pr__nfet_01v8 L=2 W=16 nf=2 m=1
XMA2 pp vm ot vss sky130_fd_pr__nfet_01v8 L=2 W=16 nf=2 m=1
XML1 oa oa vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 m=1
XML2 pp oa vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 m=1
XCC pp cz sky130_fd_pr__cap_mim_m3_1 W=12 L=12 m=1
XRZ2 cz top vss sky130_fd_pr__res_high_po_0p35 L=30 mult=1 m=1
XMP top pp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=24 nf=6 m=1
XMO0 ib0 pp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=3.6 nf=1 m=1
XMO1 ib1 pp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=3.6 nf=1 m=1
XMO2 ib2 pp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=3.6 nf=1 m=1
XMO3 ib3 pp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=3.6 nf=1 m=1
XRV0 u1 vss vss sky130_fd_pr__res_high_po_0p69 L=7 mult=1 m=1
XRV1 u2 u1 vss sky130_fd_pr__res_high_po_0p69 L=7 mult=1 m=1
XRV2 vr0 u2 vss sky130_fd_pr__res_high_po_0p69 L=7 mult=1 m=1
XRV3 u3 vr0 vss sky130_fd_pr__res_high_po_0p69 L=7 mult=1 m=1
XRV4 vr1 u3 vss sky130_fd_pr__res_high_po_0p69 L=7 mult=1 m=1
XRV5 u4 vr1 vss sky130_fd_pr__res_high_po_0p69 L=7 mult=1 m=1
XRV6 vr2 u4 vss sky130_fd_pr__res_high_po_0p69 L=7 mult=1 m=1
XRV7 u5 vr2 vss sky130_fd_pr__res_high_po_0p69 L=7 mult=1 m=1
XRV8 vr3 u5 vss sky130_fd_pr__res_high_po_0p69 L=7 mult=1 m=1
XRV9 u6 vr3 vss sky130_fd_pr__res_high_po_0p69 L=7 mult=1 m=1
XRV10 vr4 u6 vss sky130_fd_pr__res_high_po_0p69 L=7 mult=1 m=1
XRV11 u7 vr4 vss sky130_fd_pr__res_high_po_0p69 L=7 mult=1 m=1
XRV12 vr5 u7 vss sky130_fd_pr__res_high_po_0p69 L=7 mult=1 m=1
XRV13 u8 vr5 vss sky130_fd_pr__res_high_po_0p69 L=7 mult=1 m=1
XRV14 vr6 u8 vss sky130_fd_pr__res_high_po_0p69 L=7 mult=1 m=1
XRV15 u9 vr6 vss sky130_fd_pr__res_high_po_0p69 L=7 mult=1 m=1
XRV16 u10 u9 vss sky130_fd_pr__res_high_po_0p69 L=7 mult=1 m=1
XRV17 u11 u10 vss sky130_fd_pr__res_high_po_0p69 L=7 mult=1 m=1
XRV18 sx u11 vss sky130_fd_pr__res_high_po_0p69 L=7 mult=1 m=1
XRV19 u12 sx vss sky130_fd_pr__res_high_po_0p69 L=7 mult=1 m=1
XRV20 u13 u12 vss sky130_fd_pr__res_high_po_0p69 L=7 mult=1 m=1
XRV21 u14 u13 vss sky130_fd_pr__res_high_po_0p69 L=7 mult=1 m=1
XRV22 top u14 vss sky130_fd_pr__res_high_po_0p69 L=3.41 mult=1 m=1
XRD0 d0 vss vss sky130_fd_pr__res_high_po_0p35 L=47.14 mult=1 m=1
XRD1 d1 d0 vss sky130_fd_pr__res_high_po_0p35 L=3.67 mult=1 m=1
XRD2 d2 d1 vss sky130_fd_pr__res_high_po_0p35 L=4.12 mult=1 m=1
XRD3 d3 d2 vss sky130_fd_pr__res_high_po_0p35 L=4.61 mult=1 m=1
XRD4 d4 d3 vss sky130_fd_pr__res_high_po_0p35 L=5.15 mult=1 m=1
XRD5 d5 d4 vss sky130_fd_pr__res_high_po_0p35 L=5.74 mult=1 m=1
XRD6 d6 d5 vss sky130_fd_pr__res_high_po_0p35 L=6.39 mult=1 m=1
XRD7 d7 d6 vss sky130_fd_pr__res_high_po_0p35 L=7.10 mult=1 m=1
XRD8 d8 d7 vss sky130_fd_pr__res_high_po_0p35 L=7.88 mult=1 m=1
XRD9 d9 d8 vss sky130_fd_pr__res_high_po_0p35 L=8.73 mult=1 m=1
XRD10 d10 d9 vss sky130_fd_pr__res_high_po_0p35 L=9.66 mult=1 m=1
XRD11 d11 d10 vss sky130_fd_pr__res_high_po_0p35 L=10.69 mult=1 m=1
XRD12 d12 d11 vss sky130_fd_pr__res_high_po_0p35 L=11.81 mult=1 m=1
XRD13 d13 d12 vss sky130_fd_pr__res_high_po_0p35 L=13.05 mult=1 m=1
XRD14 d14 d13 vss sky130_fd_pr__res_high_po_0p35 L=14.40 mult=1 m=1
XRD15 vmid d14 vss sky130_fd_pr__res_high_po_0p35 L=5.28 mult=1 m=1
XRD16 d15 vmid vss sky130_fd_pr__res_high_po_0p35 L=9.63 mult=1 m=1
XRD17_0 top_0 d15 vss sky130_fd_pr__res_high_po_0p35 L=64.22 mult=1 m=1
XRD17_1 top_1 top_0 vss sky130_fd_pr__res_high_po_0p35 L=64.22 mult=1 m=1
XRD17_2 top_2 top_1 vss sky130_fd_pr__res_high_po_0p35 L=64.22 mult=1 m=1
XRD17_3 top top_2 vss sky130_fd_pr__res_high_po_0p35 L=64.22 mult=1 m=1
XS0_0a s0_0 t0b d0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XS0_0b s0_0 t0 d1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XS0_1a s0_1 t0b d2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XS0_1b s0_1 t0 d3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XS0_2a s0_2 t0b d4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XS0_2b s0_2 t0 d5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XS0_3a s0_3 t0b d6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XS0_3b s0_3 t0 d7 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XS0_4a s0_4 t0b d8 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XS0_4b s0_4 t0 d9 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XS0_5a s0_5 t0b d10 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XS0_5b s0_5 t0 d11 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XS0_6a s0_6 t0b d12 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XS0_6b s0_6 t0 d13 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XS0_7a s0_7 t0b d14 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XS0_7b s0_7 t0 d15 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XS1_0a s1_0 t1b s0_0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XS1_0b s1_0 t1 s0_1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XS1_1a s1_1 t1b s0_2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XS1_1b s1_1 t1 s0_3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XS1_2a s1_2 t1b s0_4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XS1_2b s1_2 t1 s0_5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XS1_3a s1_3 t1b s0_6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XS1_3b s1_3 t1 s0_7 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XS2_0a s2_0 t2b s1_0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XS2_0b s2_0 t2 s1_1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XS2_1a s2_1 t2b s1_2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XS2_1b s2_1 t2 s1_3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XS3_0a vref t3b s2_0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XS3_0b vref t3 s2_1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XT0p t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XT0n t0b t0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XT1p t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XT1n t1b t1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XT2p t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XT2n t2b t2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XT3p t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XT3n t3b t3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XMB1 bt ng vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=25 nf=2 m=1
XMB2 b1 vcm bt vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 m=1
XMB3 b2 top bt vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 m=1
XMB4 b1 b1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 m=1
XMB5 b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 m=1
XMB6 vcm b2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=2 m=1
XMB7 vcm ng vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=22 nf=2 m=1
XCB b2 bz sky130_fd_pr__cap_mim_m3_1 W=17 L=17 m=1
XRZ bz vcm vss sky130_fd_pr__res_high_po_0p35 L=24 mult=1 m=1
XMPQ q pg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 m=1
XMPX vm pg vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=1 m=1
XMPD vss vss q q sky130_fd_pr__pfet_01v8 L=4 W=16 nf=2 m=1
XRA_0 vx0 ra1 vss sky130_fd_pr__res_high_po_0p35 L=65.37 mult=1 m=1
XRA_1 ra1 ra2 vss sky130_fd_pr__res_high_po_0p35 L=65.37 mult=1 m=1
XRA_2 ra2 ra3 vss sky130_fd_pr__res_high_po_0p35 L=65.37 mult=1 m=1
XRA_3 ra3 ra4 vss sky130_fd_pr__res_high_po_0p35 L=65.37 mult=1 m=1
XRA_4 ra4 ra5 vss sky130_fd_pr__res_high_po_0p35 L=65.37 mult=1 m=1
XRA_5 ra5 ra6 vss sky130_fd_pr__res_high_po_0p35 L=65.37 mult=1 m=1
XRA_6 ra6 ra7 vss sky130_fd_pr__res_high_po_0p35 L=65.37 mult=1 m=1
XRA_7 ra7 ra8 vss sky130_fd_pr__res_high_po_0p35 L=65.37 mult=1 m=1
XRA_8 ra8 ra9 vss sky130_fd_pr__res_high_po_0p35 L=65.37 mult=1 m=1
XRA_9 ra9 ra10 vss sky130_fd_pr__res_high_po_0p35 L=65.37 mult=1 m=1
XRA_10 ra10 ra11 vss sky130_fd_pr__res_high_po_0p35 L=65.37 mult=1 m=1
XRA_11 ra11 ra12 vss sky130_fd_pr__res_high_po_0p35 L=65.37 mult=1 m=1
XRA_12 ra12 ra13 vss sky130_fd_pr__res_high_po_0p35 L=65.37 mult=1 m=1
XRA_13 ra13 ra14 vss sky130_fd_pr__res_high_po_0p35 L=65.37 mult=1 m=1
XRA_14 ra14 vm vss sky130_fd_pr__res_high_po_0p35 L=65.37 mult=1 m=1
XRB_0 q rb1 vss sky130_fd_pr__res_high_po_0p35 L=69.66 mult=1 m=1
XRB_1 rb1 rb2 vss sky130_fd_pr__res_high_po_0p35 L=69.66 mult=1 m=1
XRB_2 rb2 rb3 vss sky130_fd_pr__res_high_po_0p35 L=69.66 mult=1 m=1
XRB_3 rb3 rb4 vss sky130_fd_pr__res_high_po_0p35 L=69.66 mult=1 m=1
XRB_4 rb4 rb5 vss sky130_fd_pr__res_high_po_0p35 L=69.66 mult=1 m=1
XRB_5 rb5 vm vss sky130_fd_pr__res_high_po_0p35 L=69.66 mult=1 m=1
XRG_0 vm rg1 vss sky130_fd_pr__res_high_po_0p35 L=61.56 mult=1 m=1
XRG_1 rg1 rg2 vss sky130_fd_pr__res_high_po_0p35 L=61.56 mult=1 m=1
XRG_2 rg2 rg3 vss sky130_fd_pr__res_high_po_0p35 L=61.56 mult=1 m=1
XRG_3 rg3 rg4 vss sky130_fd_pr__res_high_po_0p35 L=61.56 mult=1 m=1
XRG_4 rg4 rg5 vss sky130_fd_pr__res_high_po_0p35 L=61.56 mult=1 m=1
XRG_5 rg5 rg6 vss sky130_fd_pr__res_high_po_0p35 L=61.56 mult=1 m=1
XRG_6 rg6 vss vss sky130_fd_pr__res_high_po_0p35 L=61.56 mult=1 m=1
.ends


* expanding   symbol:  ../vga/vga.sym # of pins=21
.subckt vga vip vim vqp vqm vc vcm ib nb2 vdd vss vr0 vr1 vr2 vr3 vr4 vr5 vr6 oip oim oqp oqm
*.PININFO vip:I vim:I vqp:I vqm:I vc:I vcm:I ib:I nb2:I vdd:B vss:B vr0:I vr1:I vr2:I vr3:I vr4:I vr5:I vr6:I oip:O oim:O oqp:O
*+ oqm:O
XC vc ib nb2 vdd vss vr0 vr1 vr2 vr3 vr4 vr5 vr6 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 vga_conv
XHIP vip vcm nb2 vdd vss oip bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 vga_half
XHIM vim vcm nb2 vdd vss oim bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 vga_half
XHQP vqp vcm nb2 vdd vss oqp bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 vga_half
XHQM vqm vcm nb2 vdd vss oqm bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 vga_half
.ends


* expanding   symbol:  ../squarer_quad/squarer_quad.sym # of pins=11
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


* expanding   symbol:  ../loop/loop.sym # of pins=11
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


* expanding   symbol:  ../vga_conv/vga_conv.sym # of pins=20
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


* expanding   symbol:  ../vga_half/vga_half.sym # of pins=14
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
