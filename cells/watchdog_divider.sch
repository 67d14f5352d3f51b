v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=fb}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=wdclk}
T {fb buffer, one small load on fb} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 58 90 0 0 {name=MNCK1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 78 60 0 1 {name=l1 sig_type=std_logic lab=fb_b}
C {devices/lab_pin.sym} 38 90 0 0 {name=l2 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 78 120 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 78 90 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 276 90 0 0 {name=MPCK1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 296 120 0 1 {name=l5 sig_type=std_logic lab=fb_b}
C {devices/lab_pin.sym} 256 90 0 0 {name=l6 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 296 60 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 296 90 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 512 90 0 0 {name=MNCK2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 532 60 0 1 {name=l9 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 492 90 0 0 {name=l10 sig_type=std_logic lab=fb_b}
C {devices/lab_pin.sym} 532 120 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 532 90 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 748 90 0 0 {name=MPCK2 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 768 120 0 1 {name=l13 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 728 90 0 0 {name=l14 sig_type=std_logic lab=fb_b}
C {devices/lab_pin.sym} 768 60 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 768 90 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {Two-bit counter on fb at minimum size, L = 1 keepers hold between fb pulses} 0 270 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 76 360 0 0 {name=MNB0S11 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 96 330 0 1 {name=l17 sig_type=std_logic lab=b0_n1}
C {devices/lab_pin.sym} 56 360 0 0 {name=l18 sig_type=std_logic lab=b0_d}
C {devices/lab_pin.sym} 96 390 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 96 360 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 294 360 0 0 {name=MPB0S1_clock W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 314 390 0 1 {name=l21 sig_type=std_logic lab=b0_n1}
C {devices/lab_pin.sym} 274 360 0 0 {name=l22 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 314 330 0 1 {name=l23 sig_type=std_logic lab=b0s1_head}
C {devices/lab_pin.sym} 314 360 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 530 360 0 0 {name=MPB0S11 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 550 390 0 1 {name=l25 sig_type=std_logic lab=b0s1_head}
C {devices/lab_pin.sym} 510 360 0 0 {name=l26 sig_type=std_logic lab=b0_d}
C {devices/lab_pin.sym} 550 330 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 550 360 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 748 360 0 0 {name=MPB0S2 W=0.64 L=0.15 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 768 390 0 1 {name=l29 sig_type=std_logic lab=b0_n2}
C {devices/lab_pin.sym} 728 360 0 0 {name=l30 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 768 330 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 768 360 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 993 360 0 0 {name=MNB0S2a W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1013 330 0 1 {name=l33 sig_type=std_logic lab=b0_n2}
C {devices/lab_pin.sym} 973 360 0 0 {name=l34 sig_type=std_logic lab=b0_n1}
C {devices/lab_pin.sym} 1013 390 0 1 {name=l35 sig_type=std_logic lab=b0_s2}
C {devices/lab_pin.sym} 1013 360 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1211 360 0 0 {name=MNB0S2b W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1231 330 0 1 {name=l37 sig_type=std_logic lab=b0_s2}
C {devices/lab_pin.sym} 1191 360 0 0 {name=l38 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1231 390 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1231 360 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1456 360 0 0 {name=MPB0S3 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1476 390 0 1 {name=l41 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1436 360 0 0 {name=l42 sig_type=std_logic lab=b0_n2}
C {devices/lab_pin.sym} 1476 330 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1476 360 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1701 360 0 0 {name=MNB0S3a W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1721 330 0 1 {name=l45 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1681 360 0 0 {name=l46 sig_type=std_logic lab=b0_n2}
C {devices/lab_pin.sym} 1721 390 0 1 {name=l47 sig_type=std_logic lab=b0_s3}
C {devices/lab_pin.sym} 1721 360 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1919 360 0 0 {name=MNB0S3b W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1939 330 0 1 {name=l49 sig_type=std_logic lab=b0_s3}
C {devices/lab_pin.sym} 1899 360 0 0 {name=l50 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1939 390 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1939 360 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2137 360 0 0 {name=MNB0I W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2157 330 0 1 {name=l53 sig_type=std_logic lab=b0_b}
C {devices/lab_pin.sym} 2117 360 0 0 {name=l54 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 2157 390 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2157 360 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2355 360 0 0 {name=MPB0I W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2375 390 0 1 {name=l57 sig_type=std_logic lab=b0_b}
C {devices/lab_pin.sym} 2335 360 0 0 {name=l58 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 2375 330 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2375 360 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2591 360 0 0 {name=MNB0D W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2611 330 0 1 {name=l61 sig_type=std_logic lab=b0_d}
C {devices/lab_pin.sym} 2571 360 0 0 {name=l62 sig_type=std_logic lab=b0_b}
C {devices/lab_pin.sym} 2611 390 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2611 360 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2827 360 0 0 {name=MPB0D W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2847 390 0 1 {name=l65 sig_type=std_logic lab=b0_d}
C {devices/lab_pin.sym} 2807 360 0 0 {name=l66 sig_type=std_logic lab=b0_b}
C {devices/lab_pin.sym} 2847 330 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2847 360 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3063 360 0 0 {name=MNB0K W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3083 330 0 1 {name=l69 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 3043 360 0 0 {name=l70 sig_type=std_logic lab=b0_b}
C {devices/lab_pin.sym} 3083 390 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3083 360 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 76 540 0 0 {name=MPB0K W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 96 570 0 1 {name=l73 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 56 540 0 0 {name=l74 sig_type=std_logic lab=b0_b}
C {devices/lab_pin.sym} 96 510 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 96 540 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 312 540 0 0 {name=MNB1S11 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 332 510 0 1 {name=l77 sig_type=std_logic lab=b1_n1}
C {devices/lab_pin.sym} 292 540 0 0 {name=l78 sig_type=std_logic lab=b0_d}
C {devices/lab_pin.sym} 332 570 0 1 {name=l79 sig_type=std_logic lab=nb1s1_x1}
C {devices/lab_pin.sym} 332 540 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 548 540 0 0 {name=MNB1S12 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 568 510 0 1 {name=l81 sig_type=std_logic lab=nb1s1_x1}
C {devices/lab_pin.sym} 528 540 0 0 {name=l82 sig_type=std_logic lab=b1_d}
C {devices/lab_pin.sym} 568 570 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 568 540 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 784 540 0 0 {name=MNB1S13 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 804 510 0 1 {name=l85 sig_type=std_logic lab=b1_n1}
C {devices/lab_pin.sym} 764 540 0 0 {name=l86 sig_type=std_logic lab=b0_b}
C {devices/lab_pin.sym} 804 570 0 1 {name=l87 sig_type=std_logic lab=nb1s1_x2}
C {devices/lab_pin.sym} 804 540 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 540 0 0 {name=MNB1S14 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 510 0 1 {name=l89 sig_type=std_logic lab=nb1s1_x2}
C {devices/lab_pin.sym} 1000 540 0 0 {name=l90 sig_type=std_logic lab=b1_b}
C {devices/lab_pin.sym} 1040 570 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 540 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1238 540 0 0 {name=MPB1S1_clock W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1258 570 0 1 {name=l93 sig_type=std_logic lab=b1_n1}
C {devices/lab_pin.sym} 1218 540 0 0 {name=l94 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1258 510 0 1 {name=l95 sig_type=std_logic lab=b1s1_head}
C {devices/lab_pin.sym} 1258 540 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1474 540 0 0 {name=MPB1S11 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1494 570 0 1 {name=l97 sig_type=std_logic lab=b1s1_head}
C {devices/lab_pin.sym} 1454 540 0 0 {name=l98 sig_type=std_logic lab=b0_d}
C {devices/lab_pin.sym} 1494 510 0 1 {name=l99 sig_type=std_logic lab=pb1s1_x3}
C {devices/lab_pin.sym} 1494 540 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1710 540 0 0 {name=MPB1S12 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1730 570 0 1 {name=l101 sig_type=std_logic lab=b1s1_head}
C {devices/lab_pin.sym} 1690 540 0 0 {name=l102 sig_type=std_logic lab=b1_d}
C {devices/lab_pin.sym} 1730 510 0 1 {name=l103 sig_type=std_logic lab=pb1s1_x3}
C {devices/lab_pin.sym} 1730 540 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1946 540 0 0 {name=MPB1S13 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1966 570 0 1 {name=l105 sig_type=std_logic lab=pb1s1_x3}
C {devices/lab_pin.sym} 1926 540 0 0 {name=l106 sig_type=std_logic lab=b0_b}
C {devices/lab_pin.sym} 1966 510 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1966 540 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2182 540 0 0 {name=MPB1S14 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2202 570 0 1 {name=l109 sig_type=std_logic lab=pb1s1_x3}
C {devices/lab_pin.sym} 2162 540 0 0 {name=l110 sig_type=std_logic lab=b1_b}
C {devices/lab_pin.sym} 2202 510 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2202 540 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 540 0 0 {name=MPB1S2 W=0.64 L=0.15 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l113 sig_type=std_logic lab=b1_n2}
C {devices/lab_pin.sym} 2380 540 0 0 {name=l114 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2420 510 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 540 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2645 540 0 0 {name=MNB1S2a W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2665 510 0 1 {name=l117 sig_type=std_logic lab=b1_n2}
C {devices/lab_pin.sym} 2625 540 0 0 {name=l118 sig_type=std_logic lab=b1_n1}
C {devices/lab_pin.sym} 2665 570 0 1 {name=l119 sig_type=std_logic lab=b1_s2}
C {devices/lab_pin.sym} 2665 540 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2863 540 0 0 {name=MNB1S2b W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2883 510 0 1 {name=l121 sig_type=std_logic lab=b1_s2}
C {devices/lab_pin.sym} 2843 540 0 0 {name=l122 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2883 570 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2883 540 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3108 540 0 0 {name=MPB1S3 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3128 570 0 1 {name=l125 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 3088 540 0 0 {name=l126 sig_type=std_logic lab=b1_n2}
C {devices/lab_pin.sym} 3128 510 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3128 540 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 85 720 0 0 {name=MNB1S3a W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 105 690 0 1 {name=l129 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 65 720 0 0 {name=l130 sig_type=std_logic lab=b1_n2}
C {devices/lab_pin.sym} 105 750 0 1 {name=l131 sig_type=std_logic lab=b1_s3}
C {devices/lab_pin.sym} 105 720 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 303 720 0 0 {name=MNB1S3b W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 323 690 0 1 {name=l133 sig_type=std_logic lab=b1_s3}
C {devices/lab_pin.sym} 283 720 0 0 {name=l134 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 323 750 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 323 720 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 521 720 0 0 {name=MNB1I W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 541 690 0 1 {name=l137 sig_type=std_logic lab=b1_b}
C {devices/lab_pin.sym} 501 720 0 0 {name=l138 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 541 750 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 541 720 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 739 720 0 0 {name=MPB1I W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 759 750 0 1 {name=l141 sig_type=std_logic lab=b1_b}
C {devices/lab_pin.sym} 719 720 0 0 {name=l142 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 759 690 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 759 720 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 975 720 0 0 {name=MNB1D W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 995 690 0 1 {name=l145 sig_type=std_logic lab=b1_d}
C {devices/lab_pin.sym} 955 720 0 0 {name=l146 sig_type=std_logic lab=b1_b}
C {devices/lab_pin.sym} 995 750 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 995 720 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1211 720 0 0 {name=MPB1D W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1231 750 0 1 {name=l149 sig_type=std_logic lab=b1_d}
C {devices/lab_pin.sym} 1191 720 0 0 {name=l150 sig_type=std_logic lab=b1_b}
C {devices/lab_pin.sym} 1231 690 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1231 720 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1447 720 0 0 {name=MNB1K W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1467 690 0 1 {name=l153 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1427 720 0 0 {name=l154 sig_type=std_logic lab=b1_b}
C {devices/lab_pin.sym} 1467 750 0 1 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1467 720 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1683 720 0 0 {name=MPB1K W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1703 750 0 1 {name=l157 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1663 720 0 0 {name=l158 sig_type=std_logic lab=b1_b}
C {devices/lab_pin.sym} 1703 690 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1703 720 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {wdclk driver for one logic flop} 0 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 76 990 0 0 {name=MNOUT W=0.64 L=0.15 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 96 960 0 1 {name=l161 sig_type=std_logic lab=wdclk}
C {devices/lab_pin.sym} 56 990 0 0 {name=l162 sig_type=std_logic lab=b1_b}
C {devices/lab_pin.sym} 96 1020 0 1 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 96 990 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 312 990 0 0 {name=MPOUT W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 332 1020 0 1 {name=l165 sig_type=std_logic lab=wdclk}
C {devices/lab_pin.sym} 292 990 0 0 {name=l166 sig_type=std_logic lab=b1_b}
C {devices/lab_pin.sym} 332 960 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 332 990 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 512 990 0 0 {name=Cw_wdclk m=1 value=2f}
C {devices/lab_pin.sym} 512 960 0 1 {name=l169 sig_type=std_logic lab=wdclk}
C {devices/lab_pin.sym} 512 1020 0 1 {name=l170 sig_type=std_logic lab=vss}
T {MNCK1, MPCK1: minimum inverter, one small gate on fb (about 3 fF)} 20 140 0 0 0.2 0.2 {}
T {MNCK2, MPCK2: drive ck into the eight clock gates of both bits, about 4.6 um} 470 140 0 0 0.2 0.2 {}
T {MNB0S11 to MNB0S3b: bit 0's TSPC stages at small sizes in standard Vt, since fb never exceeds about 400 MHz} 40 410 0 0 0.2 0.2 {}
T {MNB0I, MPB0I, MNB0D, MPB0D: minimum inverters; the pair between b0 and stage 1 gives the toggle loop hold margin over stage 2} 2100 410 0 0 0.2 0.2 {}
T {MNB0K, MPB0K: L = 1 keeper holds b0 through the long fb-low phase} 3020 410 0 0 0.2 0.2 {}
T {MNB1S11 to MNB1S3b: bit 1's TSPC stages, sized as bit 0; the stage-1 stacks add the toggle term from bit 0} 270 590 0 0 0.2 0.2 {}
T {MNB1I, MPB1I, MNB1D, MPB1D: minimum inverters, as in bit 0} 480 770 0 0 0.2 0.2 {}
T {MNB1K, MPB1K: L = 1 keeper, as in bit 0} 1400 770 0 0 0.2 0.2 {}
T {MNOUT, MPOUT: drive one logic flop and the wire to it; Cw_wdclk is that wire} 40 1040 0 0 0.2 0.2 {}
