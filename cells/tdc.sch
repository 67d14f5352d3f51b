v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=fb}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=q[15:0]}
T {ref input, one small gate} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 67 90 0 0 {name=MREFN W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 87 60 0 1 {name=l1 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 47 90 0 0 {name=l2 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 87 120 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 87 90 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 294 90 0 0 {name=MREFP W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 314 120 0 1 {name=l5 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 274 90 0 0 {name=l6 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 314 60 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 314 90 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {True and complement, the pass gate matching the inverter delay} 0 270 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 85 360 0 0 {name=MSPLITN W=1.1 L=0.15 nf=1 mult=2 ad=0.1595 as=0.319 pd=1.39 ps=2.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 105 330 0 1 {name=l9 sig_type=std_logic lab=split_a}
C {devices/lab_pin.sym} 65 360 0 0 {name=l10 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 105 390 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 105 360 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 330 360 0 0 {name=MSPLITP W=2.64 L=0.15 nf=1 mult=2 ad=0.3828 as=0.7656 pd=2.93 ps=5.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 350 390 0 1 {name=l13 sig_type=std_logic lab=split_a}
C {devices/lab_pin.sym} 310 360 0 0 {name=l14 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 350 330 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 350 360 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 557 360 0 0 {name=MPASSN W=1.1 L=0.15 nf=1 mult=2 ad=0.1595 as=0.319 pd=1.39 ps=2.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 577 330 0 1 {name=l17 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 537 360 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 577 390 0 1 {name=l19 sig_type=std_logic lab=split_b}
C {devices/lab_pin.sym} 577 360 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 784 360 0 0 {name=MPASSP W=2.64 L=0.15 nf=1 mult=2 ad=0.3828 as=0.7656 pd=2.93 ps=5.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 804 390 0 1 {name=l21 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 764 360 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 804 330 0 1 {name=l23 sig_type=std_logic lab=split_b}
C {devices/lab_pin.sym} 804 360 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {Three entry stages so the lines reach tap 0 in step} 0 540 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 229 630 0 0 {name=MPREAN[2:0] W=1.1 L=0.15 nf=1 mult=2 ad=0.1595 as=0.319 pd=1.39 ps=2.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 249 600 0 1 {name=l25 sig_type=std_logic lab=tap_a[0],pre_a2,pre_a1}
C {devices/lab_pin.sym} 209 630 0 0 {name=l26 sig_type=std_logic lab=pre_a2,pre_a1,split_a}
C {devices/lab_pin.sym} 249 660 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 249 630 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 696 630 0 0 {name=MPREAP[2:0] W=2.64 L=0.15 nf=1 mult=2 ad=0.3828 as=0.7656 pd=2.93 ps=5.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 716 660 0 1 {name=l29 sig_type=std_logic lab=tap_a[0],pre_a2,pre_a1}
C {devices/lab_pin.sym} 676 630 0 0 {name=l30 sig_type=std_logic lab=pre_a2,pre_a1,split_a}
C {devices/lab_pin.sym} 716 600 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 716 630 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1163 630 0 0 {name=MPREBN[2:0] W=1.1 L=0.15 nf=1 mult=2 ad=0.1595 as=0.319 pd=1.39 ps=2.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1183 600 0 1 {name=l33 sig_type=std_logic lab=tap_b[0],pre_b2,pre_b1}
C {devices/lab_pin.sym} 1143 630 0 0 {name=l34 sig_type=std_logic lab=pre_b2,pre_b1,split_b}
C {devices/lab_pin.sym} 1183 660 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1183 630 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1630 630 0 0 {name=MPREBP[2:0] W=2.64 L=0.15 nf=1 mult=2 ad=0.3828 as=0.7656 pd=2.93 ps=5.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1650 660 0 1 {name=l37 sig_type=std_logic lab=tap_b[0],pre_b2,pre_b1}
C {devices/lab_pin.sym} 1610 630 0 0 {name=l38 sig_type=std_logic lab=pre_b2,pre_b1,split_b}
C {devices/lab_pin.sym} 1650 600 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1650 630 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {Weak cross-coupled inverters on the entry stages} 0 810 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 157 900 0 0 {name=MPREXAN[1:0] W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 177 870 0 1 {name=l41 sig_type=std_logic lab=pre_b2,pre_b1}
C {devices/lab_pin.sym} 137 900 0 0 {name=l42 sig_type=std_logic lab=pre_a2,pre_a1}
C {devices/lab_pin.sym} 177 930 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 177 900 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 474 900 0 0 {name=MPREXAP[1:0] W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 494 930 0 1 {name=l45 sig_type=std_logic lab=pre_b2,pre_b1}
C {devices/lab_pin.sym} 454 900 0 0 {name=l46 sig_type=std_logic lab=pre_a2,pre_a1}
C {devices/lab_pin.sym} 494 870 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 494 900 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 791 900 0 0 {name=MPREXBN[1:0] W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 811 870 0 1 {name=l49 sig_type=std_logic lab=pre_a2,pre_a1}
C {devices/lab_pin.sym} 771 900 0 0 {name=l50 sig_type=std_logic lab=pre_b2,pre_b1}
C {devices/lab_pin.sym} 811 930 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 811 900 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1108 900 0 0 {name=MPREXBP[1:0] W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1128 930 0 1 {name=l53 sig_type=std_logic lab=pre_a2,pre_a1}
C {devices/lab_pin.sym} 1088 900 0 0 {name=l54 sig_type=std_logic lab=pre_b2,pre_b1}
C {devices/lab_pin.sym} 1128 870 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1128 900 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {Delay lines, 27 ps a step at tt} 0 1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 139 1170 0 0 {name=MLINEAN[15:0] W=1.1 L=0.15 nf=1 mult=2 ad=0.1595 as=0.319 pd=1.39 ps=2.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 159 1140 0 1 {name=l57 sig_type=std_logic lab=tap_a[16:1]}
C {devices/lab_pin.sym} 119 1170 0 0 {name=l58 sig_type=std_logic lab=tap_a[15:0]}
C {devices/lab_pin.sym} 159 1200 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 159 1170 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 438 1170 0 0 {name=MLINEAP[15:0] W=2.64 L=0.15 nf=1 mult=2 ad=0.3828 as=0.7656 pd=2.93 ps=5.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 458 1200 0 1 {name=l61 sig_type=std_logic lab=tap_a[16:1]}
C {devices/lab_pin.sym} 418 1170 0 0 {name=l62 sig_type=std_logic lab=tap_a[15:0]}
C {devices/lab_pin.sym} 458 1140 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 458 1170 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 737 1170 0 0 {name=MLINEBN[15:0] W=1.1 L=0.15 nf=1 mult=2 ad=0.1595 as=0.319 pd=1.39 ps=2.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 757 1140 0 1 {name=l65 sig_type=std_logic lab=tap_b[16:1]}
C {devices/lab_pin.sym} 717 1170 0 0 {name=l66 sig_type=std_logic lab=tap_b[15:0]}
C {devices/lab_pin.sym} 757 1200 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 757 1170 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1036 1170 0 0 {name=MLINEBP[15:0] W=2.64 L=0.15 nf=1 mult=2 ad=0.3828 as=0.7656 pd=2.93 ps=5.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1056 1200 0 1 {name=l69 sig_type=std_logic lab=tap_b[16:1]}
C {devices/lab_pin.sym} 1016 1170 0 0 {name=l70 sig_type=std_logic lab=tap_b[15:0]}
C {devices/lab_pin.sym} 1056 1140 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1056 1170 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 1336 1170 0 0 {name=Cw_tap_a[15:0] m=1 value=2f}
C {devices/lab_pin.sym} 1336 1140 0 1 {name=l179 sig_type=std_logic lab=tap_a[15:0]}
C {devices/lab_pin.sym} 1336 1200 0 1 {name=l180 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1536 1170 0 0 {name=Cw_tap_b[15:0] m=1 value=2f}
C {devices/lab_pin.sym} 1536 1140 0 1 {name=l181 sig_type=std_logic lab=tap_b[15:0]}
C {devices/lab_pin.sym} 1536 1200 0 1 {name=l182 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1736 1170 0 0 {name=Cw_tap_a[16] m=1 value=0.7f}
C {devices/lab_pin.sym} 1736 1140 0 1 {name=l183 sig_type=std_logic lab=tap_a[16]}
C {devices/lab_pin.sym} 1736 1200 0 1 {name=l184 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1936 1170 0 0 {name=Cw_tap_b[16] m=1 value=0.7f}
C {devices/lab_pin.sym} 1936 1140 0 1 {name=l185 sig_type=std_logic lab=tap_b[16]}
C {devices/lab_pin.sym} 1936 1200 0 1 {name=l186 sig_type=std_logic lab=vss}
T {Cross pull-downs keep every tap pair crossing at one level, so odd and even bits match} 0 1350 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 139 1440 0 0 {name=MCROSSA[16:0] W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 159 1410 0 1 {name=l73 sig_type=std_logic lab=tap_b[16:0]}
C {devices/lab_pin.sym} 119 1440 0 0 {name=l74 sig_type=std_logic lab=tap_a[16:0]}
C {devices/lab_pin.sym} 159 1470 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 159 1440 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 438 1440 0 0 {name=MCROSSB[16:0] W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 458 1410 0 1 {name=l77 sig_type=std_logic lab=tap_a[16:0]}
C {devices/lab_pin.sym} 418 1440 0 0 {name=l78 sig_type=std_logic lab=tap_b[16:0]}
C {devices/lab_pin.sym} 458 1470 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 458 1440 0 1 {name=l80 sig_type=std_logic lab=vss}
T {Last nodes carry a gate like the others} 0 1620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 121 1710 0 0 {name=MENDA W=1.1 L=0.15 nf=1 mult=2 ad=0.1595 as=0.319 pd=1.39 ps=2.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 141 1680 0 1 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 101 1710 0 0 {name=l82 sig_type=std_logic lab=tap_a[16]}
C {devices/lab_pin.sym} 141 1740 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 141 1710 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 402 1710 0 0 {name=MENDB W=1.1 L=0.15 nf=1 mult=2 ad=0.1595 as=0.319 pd=1.39 ps=2.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 422 1680 0 1 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 382 1710 0 0 {name=l86 sig_type=std_logic lab=tap_b[16]}
C {devices/lab_pin.sym} 422 1740 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 422 1710 0 1 {name=l88 sig_type=std_logic lab=vss}
T {fb buffer, two stages to keep the resolve time short} 0 1890 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 58 1980 0 0 {name=MFBN W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 78 1950 0 1 {name=l89 sig_type=std_logic lab=fb_b}
C {devices/lab_pin.sym} 38 1980 0 0 {name=l90 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 78 2010 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 78 1980 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 276 1980 0 0 {name=MFBP W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 296 2010 0 1 {name=l93 sig_type=std_logic lab=fb_b}
C {devices/lab_pin.sym} 256 1980 0 0 {name=l94 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 296 1950 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 296 1980 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 512 1980 0 0 {name=MSAMPLEN W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 532 1950 0 1 {name=l97 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 492 1980 0 0 {name=l98 sig_type=std_logic lab=fb_b}
C {devices/lab_pin.sym} 532 2010 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 532 1980 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 748 1980 0 0 {name=MSAMPLEP W=8 L=0.15 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 768 2010 0 1 {name=l101 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 728 1980 0 0 {name=l102 sig_type=std_logic lab=fb_b}
C {devices/lab_pin.sym} 768 1950 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 768 1980 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 948 1980 0 0 {name=Cw_sample m=1 value=15f}
C {devices/lab_pin.sym} 948 1950 0 1 {name=l105 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 948 2010 0 1 {name=l106 sig_type=std_logic lab=vss}
T {Sense amplifiers, input pair at minimum to spare the line} 0 2160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 94 2250 0 0 {name=MTAIL[15:0] W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 114 2220 0 1 {name=l107 sig_type=std_logic lab=tail[15:0]}
C {devices/lab_pin.sym} 74 2250 0 0 {name=l108 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 114 2280 0 1 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 114 2250 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1635 2250 0 0 {name=MINA[15:0] W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1655 2220 0 1 {name=l111 sig_type=std_logic lab=drain_a[15:0]}
C {devices/lab_pin.sym} 1615 2250 0 0 {name=l112 sig_type=std_logic lab=tap_a[15],tap_b[14],tap_a[13],tap_b[12],tap_a[11],tap_b[10],tap_a[9],tap_b[8],tap_a[7],tap_b[6],tap_a[5],tap_b[4],tap_a[3],tap_b[2],tap_a[1],tap_b[0]}
C {devices/lab_pin.sym} 1655 2280 0 1 {name=l113 sig_type=std_logic lab=tail[15:0]}
C {devices/lab_pin.sym} 1655 2250 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3176 2250 0 0 {name=MINB[15:0] W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3196 2220 0 1 {name=l115 sig_type=std_logic lab=drain_b[15:0]}
C {devices/lab_pin.sym} 3156 2250 0 0 {name=l116 sig_type=std_logic lab=tap_b[15],tap_a[14],tap_b[13],tap_a[12],tap_b[11],tap_a[10],tap_b[9],tap_a[8],tap_b[7],tap_a[6],tap_b[5],tap_a[4],tap_b[3],tap_a[2],tap_b[1],tap_a[0]}
C {devices/lab_pin.sym} 3196 2280 0 1 {name=l117 sig_type=std_logic lab=tail[15:0]}
C {devices/lab_pin.sym} 3196 2250 0 1 {name=l118 sig_type=std_logic lab=vss}
T {Always-on bridge holds the low side after the taps swap} 0 2430 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 67 2520 0 0 {name=MBRIDGE[15:0] W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 87 2490 0 1 {name=l119 sig_type=std_logic lab=drain_a[15:0]}
C {devices/lab_pin.sym} 47 2520 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 87 2550 0 1 {name=l121 sig_type=std_logic lab=drain_b[15:0]}
C {devices/lab_pin.sym} 87 2520 0 1 {name=l122 sig_type=std_logic lab=vss}
T {Regeneration} 0 2700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 157 2790 0 0 {name=MREGNA[15:0] W=0.6 L=0.15 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 177 2760 0 1 {name=l123 sig_type=std_logic lab=sense_a[15:0]}
C {devices/lab_pin.sym} 137 2790 0 0 {name=l124 sig_type=std_logic lab=sense_b[15:0]}
C {devices/lab_pin.sym} 177 2820 0 1 {name=l125 sig_type=std_logic lab=drain_a[15:0]}
C {devices/lab_pin.sym} 177 2790 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 474 2790 0 0 {name=MREGNB[15:0] W=0.6 L=0.15 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 494 2760 0 1 {name=l127 sig_type=std_logic lab=sense_b[15:0]}
C {devices/lab_pin.sym} 454 2790 0 0 {name=l128 sig_type=std_logic lab=sense_a[15:0]}
C {devices/lab_pin.sym} 494 2820 0 1 {name=l129 sig_type=std_logic lab=drain_b[15:0]}
C {devices/lab_pin.sym} 494 2790 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 791 2790 0 0 {name=MREGPA[15:0] W=0.6 L=0.15 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 811 2820 0 1 {name=l131 sig_type=std_logic lab=sense_a[15:0]}
C {devices/lab_pin.sym} 771 2790 0 0 {name=l132 sig_type=std_logic lab=sense_b[15:0]}
C {devices/lab_pin.sym} 811 2760 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 811 2790 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1108 2790 0 0 {name=MREGPB[15:0] W=0.6 L=0.15 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1128 2820 0 1 {name=l135 sig_type=std_logic lab=sense_b[15:0]}
C {devices/lab_pin.sym} 1088 2790 0 0 {name=l136 sig_type=std_logic lab=sense_a[15:0]}
C {devices/lab_pin.sym} 1128 2760 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1128 2790 0 1 {name=l138 sig_type=std_logic lab=vdd}
T {Precharge} 0 2970 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 94 3060 0 0 {name=MRESETA[15:0] W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 114 3090 0 1 {name=l139 sig_type=std_logic lab=sense_a[15:0]}
C {devices/lab_pin.sym} 74 3060 0 0 {name=l140 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 114 3030 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 114 3060 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 348 3060 0 0 {name=MRESETB[15:0] W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 368 3090 0 1 {name=l143 sig_type=std_logic lab=sense_b[15:0]}
C {devices/lab_pin.sym} 328 3060 0 0 {name=l144 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 368 3030 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 368 3060 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {NAND latch, q taken straight from the set side} 0 3240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 157 3330 0 0 {name=MSETP1[15:0] W=0.6 L=0.15 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 177 3360 0 1 {name=l147 sig_type=std_logic lab=q[15:0]}
C {devices/lab_pin.sym} 137 3330 0 0 {name=l148 sig_type=std_logic lab=sense_a[15:0]}
C {devices/lab_pin.sym} 177 3300 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 177 3330 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 456 3330 0 0 {name=MSETP2[15:0] W=0.6 L=0.15 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 476 3360 0 1 {name=l151 sig_type=std_logic lab=q[15:0]}
C {devices/lab_pin.sym} 436 3330 0 0 {name=l152 sig_type=std_logic lab=latch[15:0]}
C {devices/lab_pin.sym} 476 3300 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 476 3330 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 773 3330 0 0 {name=MSETN1[15:0] W=0.6 L=0.15 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 793 3300 0 1 {name=l155 sig_type=std_logic lab=q[15:0]}
C {devices/lab_pin.sym} 753 3330 0 0 {name=l156 sig_type=std_logic lab=sense_a[15:0]}
C {devices/lab_pin.sym} 793 3360 0 1 {name=l157 sig_type=std_logic lab=stack_a[15:0]}
C {devices/lab_pin.sym} 793 3330 0 1 {name=l158 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1072 3330 0 0 {name=MSETN2[15:0] W=0.6 L=0.15 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1092 3300 0 1 {name=l159 sig_type=std_logic lab=stack_a[15:0]}
C {devices/lab_pin.sym} 1052 3330 0 0 {name=l160 sig_type=std_logic lab=latch[15:0]}
C {devices/lab_pin.sym} 1092 3360 0 1 {name=l161 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1092 3330 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1389 3330 0 0 {name=MCLRP1[15:0] W=0.6 L=0.15 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1409 3360 0 1 {name=l163 sig_type=std_logic lab=latch[15:0]}
C {devices/lab_pin.sym} 1369 3330 0 0 {name=l164 sig_type=std_logic lab=sense_b[15:0]}
C {devices/lab_pin.sym} 1409 3300 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1409 3330 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1652 3330 0 0 {name=MCLRP2[15:0] W=0.6 L=0.15 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1672 3360 0 1 {name=l167 sig_type=std_logic lab=latch[15:0]}
C {devices/lab_pin.sym} 1632 3330 0 0 {name=l168 sig_type=std_logic lab=q[15:0]}
C {devices/lab_pin.sym} 1672 3300 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1672 3330 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1969 3330 0 0 {name=MCLRN1[15:0] W=0.6 L=0.15 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1989 3300 0 1 {name=l171 sig_type=std_logic lab=latch[15:0]}
C {devices/lab_pin.sym} 1949 3330 0 0 {name=l172 sig_type=std_logic lab=sense_b[15:0]}
C {devices/lab_pin.sym} 1989 3360 0 1 {name=l173 sig_type=std_logic lab=stack_b[15:0]}
C {devices/lab_pin.sym} 1989 3330 0 1 {name=l174 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2232 3330 0 0 {name=MCLRN2[15:0] W=0.6 L=0.15 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2252 3300 0 1 {name=l175 sig_type=std_logic lab=stack_b[15:0]}
C {devices/lab_pin.sym} 2212 3330 0 0 {name=l176 sig_type=std_logic lab=q[15:0]}
C {devices/lab_pin.sym} 2252 3360 0 1 {name=l177 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2252 3330 0 1 {name=l178 sig_type=std_logic lab=vss}
T {MREFN, MREFP: 0.84/1.68 um, about 4 fF on ref. At minimum size tap 0 came 89 ps later, with more skew between the copies (scratch deck, tt)} 20 140 0 0 0.2 0.2 {}
T {MSPLITN, MSPLITP: a line stage's size (two 1.1/2.64 um), so the true copy leaves with the line's edge} 40 410 0 0 0.2 0.2 {}
T {MPASSN, MPASSP: the same size as the split inverter, which gives about the same delay to the complement copy} 520 410 0 0 0.2 0.2 {}
T {MPREAN to MPREBP: entry stages at a line stage's size, so both copies reach tap 0 with the line's own edge} 180 680 0 0 0.2 0.2 {}
T {MPREXAN to MPREXBP: 0.84 um, weak against the entry stages they pull into step, about 0.4 of their width} 120 950 0 0 0.2 0.2 {}
T {MLINEAN to MLINEBP: two 1.1/2.64 um devices, two fingers on a shared drain. Against the next stage, the pull-downs, the sense amplifier and 2 fF of tap wire they set the step, 27 ps at tt, 35 at ss, 21 at ff} 100 1220 0 0 0.2 0.2 {}
T {Cw_tap_a, Cw_tap_b: stage i of both lines sits above sense amplifier i at its 6 um pitch, so each tap has about 6 um of met1 to the next stage and 10 um down to its amplifier, about 16 um at 0.12 fF/um with its neighbours} 1296 1250 0 0 0.2 0.2 {}
T {Cw_tap_a[16], Cw_tap_b[16]: the last nodes have the 6 um to the dummy gate and no run to an amplifier} 1296 1290 0 0 0.2 0.2 {}
T {MCROSSA, MCROSSB: 0.84 um, about 0.4 of the line NMOS, which holds every tap crossing near 0.83 V and lets a skew between the lines die out within about six taps} 100 1490 0 0 0.2 0.2 {}
T {MENDA, MENDB: a line NMOS pair as dummy gate, so the last taps see the load of the others} 80 1760 0 0 0.2 0.2 {}
T {MFBN, MFBP: 1/2 um, about 5 fF on fb} 20 2030 0 0 0.2 0.2 {}
T {MSAMPLEN, MSAMPLEP: 4/8 um drive the 16 tails and 15 fF of wire; two stages keep fb to sample near 93 ps at tt} 470 2030 0 0 0.2 0.2 {}
T {Cw_sample: about 100 um of wire across the 16 sense amplifiers} 908 2060 0 0 0.2 0.2 {}
T {MINA, MINB: minimum input pair, to keep the load on the lines small} 1595 2300 0 0 0.2 0.2 {}
T {MBRIDGE: minimum, it only gives the floating low side a path to ground} 30 2570 0 0 0.2 0.2 {}
T {MRESETA, MRESETB: minimum; the nodes precharge while fb is low, nearly the whole reference period} 50 3110 0 0 0.2 0.2 {}
