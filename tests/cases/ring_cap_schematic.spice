** written by hand for the ring-cap tests, in the form of the cell netlists
.subckt dco_core vdd vss n1 n2 n3 vring vbp tap1 tap2 tap3 enb
XMBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=16 m=16
XMH vring vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=20 m=20
XMP1 n1 n3 vring vring sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
XMN1 n1 n3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XMTP1 tap1 n1 vring vring sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMTN1 tap1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
Cw_n1 n1 vss 3f m=1
XMP2 n2 n1 vring vring sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
XMN2 n2 n1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XMTP2 tap2 n2 vring vring sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMTN2 tap2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
Cw_n2 n2 vss 3f m=1
XMP3 n3 n2 vring vring sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
XMN3 n3 n2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XMTP3 tap3 n3 vring vring sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMTN3 tap3 n3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
Cw_n3 n3 vss 3f m=1
XMSTOP1 n1 enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
.ends
