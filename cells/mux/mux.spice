.subckt mux en m0 m1 vc vref vsq vdd vss aout
*.PININFO en:I m0:I m1:I vc:I vref:I vsq:I vdd:B vss:B aout:O
XIEP enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XIEN enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XI0P m0b m0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XI0N m0b m0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XI1P m1b m1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XI1N m1b m1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XD0PA d0x m0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XD0PB s0 m1 d0x vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XD0NA s0 m0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XD0NB s0 m1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XD1PA d1x m0b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XD1PB s1 m1 d1x vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XD1NA s1 m0b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XD1NB s1 m1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XD2PA d2x m0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XD2PB s2 m1b d2x vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XD2NA s2 m0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XD2NB s2 m1b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XD3PA d3x m0b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XD3PB s3 m1b d3x vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XD3NA s3 m0b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XD3NB s3 m1b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XC0P s0b s0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XC0N s0b s0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XTN0 bi s0 vc vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 m=1
XTP0 bi s0b vc vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 m=1
XC1P s1b s1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XC1N s1b s1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XTN1 bi s1 vref vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 m=1
XTP1 bi s1b vref vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 m=1
XC2P s2b s2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XC2N s2b s2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XTN2 bi s2 vsq vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 m=1
XTP2 bi s2b vsq vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 m=1
XPK bi s3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XMPB pb pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 m=1
XRB rb pb vss sky130_fd_pr__res_high_po_0p35 L=270 mult=1 m=1
XMNE rb en vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 m=1
XMPE pb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMT tl pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 m=1
XMPA o1 bi tl vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=4 m=1
XMPB2 nd aout tl vdd sky130_fd_pr__pfet_01v8 L=2 W=16 nf=4 m=1
XMNA nd nd vss vss sky130_fd_pr__nfet_01v8 L=8 W=4 nf=2 m=1
XMNB o1 nd vss vss sky130_fd_pr__nfet_01v8 L=8 W=4 nf=2 m=1
XMPN nb pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 m=1
XMNN nb nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 m=1
XMTN tn nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 m=1
XMNP1 o1 bi tn vss sky130_fd_pr__nfet_01v8 L=2 W=16 nf=4 m=1
XMNP2 pd aout tn vss sky130_fd_pr__nfet_01v8 L=2 W=16 nf=4 m=1
XMPD pd pd vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 m=1
XMPM o1 pd vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=8 nf=2 m=1
XMN5 aout o1 vss vss sky130_fd_pr__nfet_01v8 L=2 W=24 nf=3 m=1
XMP6 aout pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=24 nf=3 m=1
XCC0 o1 cz sky130_fd_pr__cap_mim_m3_1 W=26 L=26 m=1
XCC1 o1 cz sky130_fd_pr__cap_mim_m3_1 W=26 L=26 m=1
XCC2 o1 cz sky130_fd_pr__cap_mim_m3_1 W=26 L=26 m=1
XRZ aout cz vss sky130_fd_pr__res_high_po_0p35 L=15 mult=1 m=1
XMNO o1 enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XMND aout enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XMNBO nb enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
.ends
