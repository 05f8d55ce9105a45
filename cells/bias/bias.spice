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
