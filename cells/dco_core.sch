v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=iref}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=coarse[5:0]}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=fine_th[30:0]}
C {devices/ipin.sym} -400 240 0 0 {name=p8 lab=fine_sub[2:0]}
C {devices/opin.sym} -400 280 0 0 {name=p7 lab=clk}
T {ENABLE} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 58 90 0 0 {name=MENP W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 78 120 0 1 {name=l1 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 38 90 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 78 60 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 78 90 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {en inverter} 38 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 276 90 0 0 {name=MENN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 296 60 0 1 {name=l5 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 256 90 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 296 120 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 296 90 0 1 {name=l8 sig_type=std_logic lab=vss}
T {REFERENCE MIRROR} 0 270 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 76 360 0 0 {name=MREF W=4 L=1 nf=1 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 96 390 0 1 {name=l9 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 56 360 0 0 {name=l10 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 96 330 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 96 360 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {Takes iref from beta_bias} 56 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 312 360 0 0 {name=MCOPY W=4 L=1 nf=1 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 332 390 0 1 {name=l13 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 292 360 0 0 {name=l14 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 332 330 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 332 360 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {1:1 copy} 292 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 557 360 0 0 {name=MNB W=0.42 L=4 nf=1 mult=176 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 577 330 0 1 {name=l17 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 537 360 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 577 390 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 577 360 0 1 {name=l20 sig_type=std_logic lab=vss}
T {176 units at iref/176 each} 537 410 0 0 0.2 0.2 {}
C {devices/capa.sym} 757 360 0 0 {name=Cw_nbias m=1 value=20f}
C {devices/lab_pin.sym} 757 330 0 1 {name=l21 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 757 390 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 975 360 0 0 {name=MBANKEN W=10 L=0.15 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 995 330 0 1 {name=l23 sig_type=std_logic lab=bgnd}
C {devices/lab_pin.sym} 955 360 0 0 {name=l24 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 995 390 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 995 360 0 1 {name=l26 sig_type=std_logic lab=vss}
T {Bank tail, open when en is low} 955 410 0 0 0.2 0.2 {}
T {CURRENT BANK} 0 540 0 0 0.3 0.3 {}
T {Every unit is 0.42/4, long and narrow for matching at 0.11 uA with a small drain.} 0 580 0 0 0.2 0.2 {}
T {Each cell steers its unit into vbp or into vdd and keeps it on, to avoid kicking nbias.} 0 610 0 0 0.2 0.2 {}
T {The two switches of a pair take opposite gate edges, and their coupling into the cell node cancels.} 0 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 85 720 0 0 {name=MBASE W=21 L=4 nf=1 mult=1 ad=6.09 as=6.09 pd=42.58 ps=42.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 105 690 0 1 {name=l27 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 65 720 0 0 {name=l28 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 105 750 0 1 {name=l29 sig_type=std_logic lab=bgnd}
C {devices/lab_pin.sym} 105 720 0 1 {name=l30 sig_type=std_logic lab=vss}
T {Base of 50 units sets band 0} 65 770 0 0 0.2 0.2 {}
T {COARSE BITS} 0 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 85 990 0 0 {name=MC0 W=0.42 L=4 nf=1 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 105 960 0 1 {name=l31 sig_type=std_logic lab=dc0}
C {devices/lab_pin.sym} 65 990 0 0 {name=l32 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 105 1020 0 1 {name=l33 sig_type=std_logic lab=bgnd}
C {devices/lab_pin.sym} 105 990 0 1 {name=l34 sig_type=std_logic lab=vss}
T {16 units} 65 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 366 990 0 0 {name=MCON0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 386 960 0 1 {name=l35 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 346 990 0 0 {name=l36 sig_type=std_logic lab=coarse[0]}
C {devices/lab_pin.sym} 386 1020 0 1 {name=l37 sig_type=std_logic lab=dc0}
C {devices/lab_pin.sym} 386 990 0 1 {name=l38 sig_type=std_logic lab=vss}
T {bit switch} 346 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 638 990 0 0 {name=MCOFF0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 658 960 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 618 990 0 0 {name=l40 sig_type=std_logic lab=coarseb0}
C {devices/lab_pin.sym} 658 1020 0 1 {name=l41 sig_type=std_logic lab=dc0}
C {devices/lab_pin.sym} 658 990 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 919 990 0 0 {name=MCIP0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 939 1020 0 1 {name=l43 sig_type=std_logic lab=coarseb0}
C {devices/lab_pin.sym} 899 990 0 0 {name=l44 sig_type=std_logic lab=coarse[0]}
C {devices/lab_pin.sym} 939 960 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 939 990 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 990 0 0 {name=MCIN0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 960 0 1 {name=l47 sig_type=std_logic lab=coarseb0}
C {devices/lab_pin.sym} 1180 990 0 0 {name=l48 sig_type=std_logic lab=coarse[0]}
C {devices/lab_pin.sym} 1220 1020 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 990 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1445 990 0 0 {name=MC1 W=0.42 L=4 nf=1 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1465 960 0 1 {name=l51 sig_type=std_logic lab=dc1}
C {devices/lab_pin.sym} 1425 990 0 0 {name=l52 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1465 1020 0 1 {name=l53 sig_type=std_logic lab=bgnd}
C {devices/lab_pin.sym} 1465 990 0 1 {name=l54 sig_type=std_logic lab=vss}
T {32 units} 1425 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1726 990 0 0 {name=MCON1 W=0.42 L=0.15 nf=1 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1746 960 0 1 {name=l55 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1706 990 0 0 {name=l56 sig_type=std_logic lab=coarse[1]}
C {devices/lab_pin.sym} 1746 1020 0 1 {name=l57 sig_type=std_logic lab=dc1}
C {devices/lab_pin.sym} 1746 990 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1998 990 0 0 {name=MCOFF1 W=0.42 L=0.15 nf=1 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2018 960 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1978 990 0 0 {name=l60 sig_type=std_logic lab=coarseb1}
C {devices/lab_pin.sym} 2018 1020 0 1 {name=l61 sig_type=std_logic lab=dc1}
C {devices/lab_pin.sym} 2018 990 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2279 990 0 0 {name=MCIP1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2299 1020 0 1 {name=l63 sig_type=std_logic lab=coarseb1}
C {devices/lab_pin.sym} 2259 990 0 0 {name=l64 sig_type=std_logic lab=coarse[1]}
C {devices/lab_pin.sym} 2299 960 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2299 990 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2560 990 0 0 {name=MCIN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 960 0 1 {name=l67 sig_type=std_logic lab=coarseb1}
C {devices/lab_pin.sym} 2540 990 0 0 {name=l68 sig_type=std_logic lab=coarse[1]}
C {devices/lab_pin.sym} 2580 1020 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2580 990 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2805 990 0 0 {name=MC2 W=0.42 L=4 nf=1 mult=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2825 960 0 1 {name=l71 sig_type=std_logic lab=dc2}
C {devices/lab_pin.sym} 2785 990 0 0 {name=l72 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2825 1020 0 1 {name=l73 sig_type=std_logic lab=bgnd}
C {devices/lab_pin.sym} 2825 990 0 1 {name=l74 sig_type=std_logic lab=vss}
T {64 units} 2785 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3086 990 0 0 {name=MCON2 W=0.42 L=0.15 nf=1 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3106 960 0 1 {name=l75 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3066 990 0 0 {name=l76 sig_type=std_logic lab=coarse[2]}
C {devices/lab_pin.sym} 3106 1020 0 1 {name=l77 sig_type=std_logic lab=dc2}
C {devices/lab_pin.sym} 3106 990 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 112 1170 0 0 {name=MCOFF2 W=0.42 L=0.15 nf=1 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 132 1140 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 92 1170 0 0 {name=l80 sig_type=std_logic lab=coarseb2}
C {devices/lab_pin.sym} 132 1200 0 1 {name=l81 sig_type=std_logic lab=dc2}
C {devices/lab_pin.sym} 132 1170 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 393 1170 0 0 {name=MCIP2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 413 1200 0 1 {name=l83 sig_type=std_logic lab=coarseb2}
C {devices/lab_pin.sym} 373 1170 0 0 {name=l84 sig_type=std_logic lab=coarse[2]}
C {devices/lab_pin.sym} 413 1140 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 413 1170 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 674 1170 0 0 {name=MCIN2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 694 1140 0 1 {name=l87 sig_type=std_logic lab=coarseb2}
C {devices/lab_pin.sym} 654 1170 0 0 {name=l88 sig_type=std_logic lab=coarse[2]}
C {devices/lab_pin.sym} 694 1200 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 694 1170 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 919 1170 0 0 {name=MC3 W=0.42 L=4 nf=1 mult=128 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 939 1140 0 1 {name=l91 sig_type=std_logic lab=dc3}
C {devices/lab_pin.sym} 899 1170 0 0 {name=l92 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 939 1200 0 1 {name=l93 sig_type=std_logic lab=bgnd}
C {devices/lab_pin.sym} 939 1170 0 1 {name=l94 sig_type=std_logic lab=vss}
T {128 units} 899 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1170 0 0 {name=MCON3 W=0.42 L=0.15 nf=1 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1140 0 1 {name=l95 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1180 1170 0 0 {name=l96 sig_type=std_logic lab=coarse[3]}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l97 sig_type=std_logic lab=dc3}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1472 1170 0 0 {name=MCOFF3 W=0.42 L=0.15 nf=1 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1492 1140 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1452 1170 0 0 {name=l100 sig_type=std_logic lab=coarseb3}
C {devices/lab_pin.sym} 1492 1200 0 1 {name=l101 sig_type=std_logic lab=dc3}
C {devices/lab_pin.sym} 1492 1170 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1753 1170 0 0 {name=MCIP3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1773 1200 0 1 {name=l103 sig_type=std_logic lab=coarseb3}
C {devices/lab_pin.sym} 1733 1170 0 0 {name=l104 sig_type=std_logic lab=coarse[3]}
C {devices/lab_pin.sym} 1773 1140 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1773 1170 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2034 1170 0 0 {name=MCIN3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2054 1140 0 1 {name=l107 sig_type=std_logic lab=coarseb3}
C {devices/lab_pin.sym} 2014 1170 0 0 {name=l108 sig_type=std_logic lab=coarse[3]}
C {devices/lab_pin.sym} 2054 1200 0 1 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2054 1170 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2279 1170 0 0 {name=MC4 W=0.42 L=4 nf=1 mult=256 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2299 1140 0 1 {name=l111 sig_type=std_logic lab=dc4}
C {devices/lab_pin.sym} 2259 1170 0 0 {name=l112 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2299 1200 0 1 {name=l113 sig_type=std_logic lab=bgnd}
C {devices/lab_pin.sym} 2299 1170 0 1 {name=l114 sig_type=std_logic lab=vss}
T {256 units} 2259 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 1170 0 0 {name=MCON4 W=0.42 L=0.15 nf=1 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 1140 0 1 {name=l115 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2540 1170 0 0 {name=l116 sig_type=std_logic lab=coarse[4]}
C {devices/lab_pin.sym} 2580 1200 0 1 {name=l117 sig_type=std_logic lab=dc4}
C {devices/lab_pin.sym} 2580 1170 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2832 1170 0 0 {name=MCOFF4 W=0.42 L=0.15 nf=1 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2852 1140 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2812 1170 0 0 {name=l120 sig_type=std_logic lab=coarseb4}
C {devices/lab_pin.sym} 2852 1200 0 1 {name=l121 sig_type=std_logic lab=dc4}
C {devices/lab_pin.sym} 2852 1170 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3113 1170 0 0 {name=MCIP4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3133 1200 0 1 {name=l123 sig_type=std_logic lab=coarseb4}
C {devices/lab_pin.sym} 3093 1170 0 0 {name=l124 sig_type=std_logic lab=coarse[4]}
C {devices/lab_pin.sym} 3133 1140 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3133 1170 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 121 1350 0 0 {name=MCIN4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 141 1320 0 1 {name=l127 sig_type=std_logic lab=coarseb4}
C {devices/lab_pin.sym} 101 1350 0 0 {name=l128 sig_type=std_logic lab=coarse[4]}
C {devices/lab_pin.sym} 141 1380 0 1 {name=l129 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 141 1350 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 366 1350 0 0 {name=MC5 W=0.42 L=4 nf=1 mult=512 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 386 1320 0 1 {name=l131 sig_type=std_logic lab=dc5}
C {devices/lab_pin.sym} 346 1350 0 0 {name=l132 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 386 1380 0 1 {name=l133 sig_type=std_logic lab=bgnd}
C {devices/lab_pin.sym} 386 1350 0 1 {name=l134 sig_type=std_logic lab=vss}
T {512 units} 346 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 647 1350 0 0 {name=MCON5 W=0.42 L=0.15 nf=1 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 667 1320 0 1 {name=l135 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 627 1350 0 0 {name=l136 sig_type=std_logic lab=coarse[5]}
C {devices/lab_pin.sym} 667 1380 0 1 {name=l137 sig_type=std_logic lab=dc5}
C {devices/lab_pin.sym} 667 1350 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 919 1350 0 0 {name=MCOFF5 W=0.42 L=0.15 nf=1 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 939 1320 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 899 1350 0 0 {name=l140 sig_type=std_logic lab=coarseb5}
C {devices/lab_pin.sym} 939 1380 0 1 {name=l141 sig_type=std_logic lab=dc5}
C {devices/lab_pin.sym} 939 1350 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1350 0 0 {name=MCIP5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1380 0 1 {name=l143 sig_type=std_logic lab=coarseb5}
C {devices/lab_pin.sym} 1180 1350 0 0 {name=l144 sig_type=std_logic lab=coarse[5]}
C {devices/lab_pin.sym} 1220 1320 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1350 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1481 1350 0 0 {name=MCIN5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1501 1320 0 1 {name=l147 sig_type=std_logic lab=coarseb5}
C {devices/lab_pin.sym} 1461 1350 0 0 {name=l148 sig_type=std_logic lab=coarse[5]}
C {devices/lab_pin.sym} 1501 1380 0 1 {name=l149 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1501 1350 0 1 {name=l150 sig_type=std_logic lab=vss}
T {FINE CELLS} 0 1530 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 85 1620 0 0 {name=MF[30:0] W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 105 1590 0 1 {name=l151 sig_type=std_logic lab=df[30:0]}
C {devices/lab_pin.sym} 65 1620 0 0 {name=l152 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 105 1650 0 1 {name=l153 sig_type=std_logic lab=bgnd}
C {devices/lab_pin.sym} 105 1620 0 1 {name=l154 sig_type=std_logic lab=vss}
T {Fine cells, one unit each} 65 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 402 1620 0 0 {name=MFON[30:0] W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 422 1590 0 1 {name=l155 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 382 1620 0 0 {name=l156 sig_type=std_logic lab=fine_th[30:0]}
C {devices/lab_pin.sym} 422 1650 0 1 {name=l157 sig_type=std_logic lab=df[30:0]}
C {devices/lab_pin.sym} 422 1620 0 1 {name=l158 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 701 1620 0 0 {name=MFOFF[30:0] W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 721 1590 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 681 1620 0 0 {name=l160 sig_type=std_logic lab=fineb[30:0]}
C {devices/lab_pin.sym} 721 1650 0 1 {name=l161 sig_type=std_logic lab=df[30:0]}
C {devices/lab_pin.sym} 721 1620 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1018 1620 0 0 {name=MFIP[30:0] W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1038 1650 0 1 {name=l163 sig_type=std_logic lab=fineb[30:0]}
C {devices/lab_pin.sym} 998 1620 0 0 {name=l164 sig_type=std_logic lab=fine_th[30:0]}
C {devices/lab_pin.sym} 1038 1590 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1038 1620 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1335 1620 0 0 {name=MFIN[30:0] W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1355 1590 0 1 {name=l167 sig_type=std_logic lab=fineb[30:0]}
C {devices/lab_pin.sym} 1315 1620 0 0 {name=l168 sig_type=std_logic lab=fine_th[30:0]}
C {devices/lab_pin.sym} 1355 1650 0 1 {name=l169 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1355 1620 0 1 {name=l170 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1535 1620 0 0 {name=Cw_coarse[5:0] m=1 value=4f}
C {devices/lab_pin.sym} 1535 1590 0 1 {name=l171 sig_type=std_logic lab=coarse[5:0]}
C {devices/lab_pin.sym} 1535 1650 0 1 {name=l172 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1735 1620 0 0 {name=Cw_fine_th[30:0] m=1 value=4f}
C {devices/lab_pin.sym} 1735 1590 0 1 {name=l173 sig_type=std_logic lab=fine_th[30:0]}
C {devices/lab_pin.sym} 1735 1650 0 1 {name=l174 sig_type=std_logic lab=vss}
T {SUB-LSB CELLS} 2000 1530 0 0 0.3 0.3 {}
T {fine_sub[2], [1] and [0] add 1/2, 1/4 and 1/8 of a unit. First cut: the unit lengthened 2, 4 and 8 times.} 2000 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2085 1620 0 0 {name=MS2 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2105 1590 0 1 {name=l901 sig_type=std_logic lab=ds[2]}
C {devices/lab_pin.sym} 2065 1620 0 0 {name=l902 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2105 1650 0 1 {name=l903 sig_type=std_logic lab=bgnd}
C {devices/lab_pin.sym} 2105 1620 0 1 {name=l904 sig_type=std_logic lab=vss}
T {Half unit} 2065 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2285 1620 0 0 {name=MS1 W=0.42 L=16 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2305 1590 0 1 {name=l905 sig_type=std_logic lab=ds[1]}
C {devices/lab_pin.sym} 2265 1620 0 0 {name=l906 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2305 1650 0 1 {name=l907 sig_type=std_logic lab=bgnd}
C {devices/lab_pin.sym} 2305 1620 0 1 {name=l908 sig_type=std_logic lab=vss}
T {Quarter unit} 2265 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2485 1620 0 0 {name=MS0A W=0.42 L=16 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2505 1590 0 1 {name=l909 sig_type=std_logic lab=ds[0]}
C {devices/lab_pin.sym} 2465 1620 0 0 {name=l910 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2505 1650 0 1 {name=l911 sig_type=std_logic lab=sm0}
C {devices/lab_pin.sym} 2505 1620 0 1 {name=l912 sig_type=std_logic lab=vss}
T {Eighth unit, two in series, since no model bin is longer than 20 um} 2465 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2685 1620 0 0 {name=MS0B W=0.42 L=16 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2705 1590 0 1 {name=l931 sig_type=std_logic lab=sm0}
C {devices/lab_pin.sym} 2665 1620 0 0 {name=l932 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2705 1650 0 1 {name=l933 sig_type=std_logic lab=bgnd}
C {devices/lab_pin.sym} 2705 1620 0 1 {name=l934 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2085 1780 0 0 {name=MSON[2:0] W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2105 1750 0 1 {name=l913 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2065 1780 0 0 {name=l914 sig_type=std_logic lab=fine_sub[2:0]}
C {devices/lab_pin.sym} 2105 1810 0 1 {name=l915 sig_type=std_logic lab=ds[2:0]}
C {devices/lab_pin.sym} 2105 1780 0 1 {name=l916 sig_type=std_logic lab=vss}
T {Steered as the fine cells} 2065 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2285 1780 0 0 {name=MSOFF[2:0] W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2305 1750 0 1 {name=l917 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2265 1780 0 0 {name=l918 sig_type=std_logic lab=subb[2:0]}
C {devices/lab_pin.sym} 2305 1810 0 1 {name=l919 sig_type=std_logic lab=ds[2:0]}
C {devices/lab_pin.sym} 2305 1780 0 1 {name=l920 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2485 1780 0 0 {name=MSIP[2:0] W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2505 1810 0 1 {name=l921 sig_type=std_logic lab=subb[2:0]}
C {devices/lab_pin.sym} 2465 1780 0 0 {name=l922 sig_type=std_logic lab=fine_sub[2:0]}
C {devices/lab_pin.sym} 2505 1750 0 1 {name=l923 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2505 1780 0 1 {name=l924 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2685 1780 0 0 {name=MSIN[2:0] W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2705 1750 0 1 {name=l925 sig_type=std_logic lab=subb[2:0]}
C {devices/lab_pin.sym} 2665 1780 0 0 {name=l926 sig_type=std_logic lab=fine_sub[2:0]}
C {devices/lab_pin.sym} 2705 1810 0 1 {name=l927 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2705 1780 0 1 {name=l928 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2885 1780 0 0 {name=Cw_fine_sub[2:0] m=1 value=4f}
C {devices/lab_pin.sym} 2885 1750 0 1 {name=l929 sig_type=std_logic lab=fine_sub[2:0]}
C {devices/lab_pin.sym} 2885 1810 0 1 {name=l930 sig_type=std_logic lab=vss}
T {RING SUPPLY} 0 1800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 67 1890 0 0 {name=MBP W=4 L=0.35 nf=1 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 87 1920 0 1 {name=l175 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 47 1890 0 0 {name=l176 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 87 1860 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 87 1890 0 1 {name=l178 sig_type=std_logic lab=vdd}
T {Diode of the ring supply} 47 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 285 1890 0 0 {name=MBPOFF W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 305 1920 0 1 {name=l179 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 265 1890 0 0 {name=l180 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 305 1860 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 305 1890 0 1 {name=l182 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 512 1890 0 0 {name=MH W=4 L=0.35 nf=1 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 532 1920 0 1 {name=l183 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 492 1890 0 0 {name=l184 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 532 1860 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 532 1890 0 1 {name=l186 sig_type=std_logic lab=vdd}
T {5:4 header feeds the ring 1.25 times the bank} 492 1940 0 0 0.2 0.2 {}
C {devices/capa.sym} 822 1890 0 0 {name=Cw_vbp m=1 value=20f}
C {devices/lab_pin.sym} 822 1860 0 1 {name=l187 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 822 1920 0 1 {name=l188 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1022 1890 0 0 {name=Cw_vring m=1 value=5f}
C {devices/lab_pin.sym} 1022 1860 0 1 {name=l189 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 1022 1920 0 1 {name=l190 sig_type=std_logic lab=vss}
T {RING} 0 2070 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 58 2160 0 0 {name=MP1 W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 78 2190 0 1 {name=l191 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 38 2160 0 0 {name=l192 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 78 2130 0 1 {name=l193 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 78 2160 0 1 {name=l194 sig_type=std_logic lab=vring}
T {lvt at its least length, so band 0 runs near 0.8 V} 38 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 416 2160 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 436 2130 0 1 {name=l195 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 396 2160 0 0 {name=l196 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 436 2190 0 1 {name=l197 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 436 2160 0 1 {name=l198 sig_type=std_logic lab=vss}
T {L = 0.15, because at 0.3 band 63 needs more than the header leaves} 396 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 870 2160 0 0 {name=MTP1 W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 890 2190 0 1 {name=l199 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 850 2160 0 0 {name=l200 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 890 2130 0 1 {name=l201 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 890 2160 0 1 {name=l202 sig_type=std_logic lab=vring}
T {Equal taps keep the stages alike, tap3 drives the buffer} 850 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1264 2160 0 0 {name=MTN1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1284 2130 0 1 {name=l203 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 1244 2160 0 0 {name=l204 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1284 2190 0 1 {name=l205 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1284 2160 0 1 {name=l206 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1464 2160 0 0 {name=Cw_n1 m=1 value=3f}
C {devices/lab_pin.sym} 1464 2130 0 1 {name=l207 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1464 2190 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1682 2160 0 0 {name=MP2 W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1702 2190 0 1 {name=l209 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1662 2160 0 0 {name=l210 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1702 2130 0 1 {name=l211 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 1702 2160 0 1 {name=l212 sig_type=std_logic lab=vring}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 2160 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 2130 0 1 {name=l213 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1880 2160 0 0 {name=l214 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1920 2190 0 1 {name=l215 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 2160 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2118 2160 0 0 {name=MTP2 W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2138 2190 0 1 {name=l217 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 2098 2160 0 0 {name=l218 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2138 2130 0 1 {name=l219 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 2138 2160 0 1 {name=l220 sig_type=std_logic lab=vring}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2336 2160 0 0 {name=MTN2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2356 2130 0 1 {name=l221 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 2316 2160 0 0 {name=l222 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2356 2190 0 1 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2356 2160 0 1 {name=l224 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2536 2160 0 0 {name=Cw_n2 m=1 value=3f}
C {devices/lab_pin.sym} 2536 2130 0 1 {name=l225 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2536 2190 0 1 {name=l226 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2754 2160 0 0 {name=MP3 W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2774 2190 0 1 {name=l227 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 2734 2160 0 0 {name=l228 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2774 2130 0 1 {name=l229 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 2774 2160 0 1 {name=l230 sig_type=std_logic lab=vring}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2972 2160 0 0 {name=MN3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2992 2130 0 1 {name=l231 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 2952 2160 0 0 {name=l232 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2992 2190 0 1 {name=l233 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2992 2160 0 1 {name=l234 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3190 2160 0 0 {name=MTP3 W=1 L=0.35 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3210 2190 0 1 {name=l235 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 3170 2160 0 0 {name=l236 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 3210 2130 0 1 {name=l237 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 3210 2160 0 1 {name=l238 sig_type=std_logic lab=vring}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 58 2340 0 0 {name=MTN3 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 78 2310 0 1 {name=l239 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 38 2340 0 0 {name=l240 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 78 2370 0 1 {name=l241 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 78 2340 0 1 {name=l242 sig_type=std_logic lab=vss}
C {devices/capa.sym} 258 2340 0 0 {name=Cw_n3 m=1 value=3f}
C {devices/lab_pin.sym} 258 2310 0 1 {name=l243 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 258 2370 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 485 2340 0 0 {name=MSTOP1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 505 2310 0 1 {name=l245 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 465 2340 0 0 {name=l246 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 505 2370 0 1 {name=l247 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 505 2340 0 1 {name=l248 sig_type=std_logic lab=vss}
T {Park the ring when en is low} 465 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2340 0 0 {name=MSTOP2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2310 0 1 {name=l249 sig_type=std_logic lab=vring}
C {devices/lab_pin.sym} 700 2340 0 0 {name=l250 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 740 2370 0 1 {name=l251 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 2340 0 1 {name=l252 sig_type=std_logic lab=vss}
T {CLOCK BUFFER} 0 2520 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 2610 0 0 {name=CC model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 2580 0 1 {name=l253 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 40 2640 0 1 {name=l254 sig_type=std_logic lab=ac}
T {AC coupling, the ring swings only 0 to vring} 20 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 371 2610 0 0 {name=RF L=35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 371 2580 0 1 {name=l255 sig_type=std_logic lab=ac}
C {devices/lab_pin.sym} 371 2640 0 1 {name=l256 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 351 2610 0 0 {name=l257 sig_type=std_logic lab=vss}
T {200 kOhm self-bias, corner near 15 MHz} 351 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 666 2610 0 0 {name=MB1EN W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 686 2640 0 1 {name=l258 sig_type=std_logic lab=b1s}
C {devices/lab_pin.sym} 646 2610 0 0 {name=l259 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 686 2580 0 1 {name=l260 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 686 2610 0 1 {name=l261 sig_type=std_logic lab=vdd}
T {No bias current when en is low} 646 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 904 2610 0 0 {name=MB1P W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 924 2640 0 1 {name=l262 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 884 2610 0 0 {name=l263 sig_type=std_logic lab=ac}
C {devices/lab_pin.sym} 924 2580 0 1 {name=l264 sig_type=std_logic lab=b1s}
C {devices/lab_pin.sym} 924 2610 0 1 {name=l265 sig_type=std_logic lab=vdd}
T {Held at its trip point} 884 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1122 2610 0 0 {name=MB1N W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1142 2580 0 1 {name=l266 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1102 2610 0 0 {name=l267 sig_type=std_logic lab=ac}
C {devices/lab_pin.sym} 1142 2640 0 1 {name=l268 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1142 2610 0 1 {name=l269 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1340 2610 0 0 {name=MB2PA W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 2640 0 1 {name=l270 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1320 2610 0 0 {name=l271 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1360 2580 0 1 {name=l272 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1360 2610 0 1 {name=l273 sig_type=std_logic lab=vdd}
T {NAND holds clk low when en is low} 1320 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1596 2610 0 0 {name=MB2PB W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1616 2640 0 1 {name=l274 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1576 2610 0 0 {name=l275 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1616 2580 0 1 {name=l276 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1616 2610 0 1 {name=l277 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1814 2610 0 0 {name=MB2NA W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1834 2580 0 1 {name=l278 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1794 2610 0 0 {name=l279 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1834 2640 0 1 {name=l280 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 1834 2610 0 1 {name=l281 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2032 2610 0 0 {name=MB2NB W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2052 2580 0 1 {name=l282 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 2012 2610 0 0 {name=l283 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2052 2640 0 1 {name=l284 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2052 2610 0 1 {name=l285 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2250 2610 0 0 {name=MB3P W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2270 2640 0 1 {name=l286 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2230 2610 0 0 {name=l287 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 2270 2580 0 1 {name=l288 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2270 2610 0 1 {name=l289 sig_type=std_logic lab=vdd}
T {Drives about 30 fF of fanout} 2230 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2476 2610 0 0 {name=MB3N W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2496 2580 0 1 {name=l290 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2456 2610 0 0 {name=l291 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 2496 2640 0 1 {name=l292 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2496 2610 0 1 {name=l293 sig_type=std_logic lab=vss}
