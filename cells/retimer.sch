v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=clk}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=ckr}
T {Clock buffer, one small gate on clk} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 67 90 0 0 {name=MCLKAN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 87 60 0 1 {name=l1 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 47 90 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 87 120 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 87 90 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 294 90 0 0 {name=MCLKAP W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 314 120 0 1 {name=l5 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 274 90 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 314 60 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 314 90 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 539 90 0 0 {name=MCLKBN W=0.6 L=0.15 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 559 60 0 1 {name=l9 sig_type=std_logic lab=clk_i}
C {devices/lab_pin.sym} 519 90 0 0 {name=l10 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 559 120 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 559 90 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 784 90 0 0 {name=MCLKBP W=1.2 L=0.15 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 804 120 0 1 {name=l13 sig_type=std_logic lab=clk_i}
C {devices/lab_pin.sym} 764 90 0 0 {name=l14 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 804 60 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 804 90 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 984 90 0 0 {name=Cw_clk_b m=1 value=3f}
C {devices/lab_pin.sym} 984 60 0 1 {name=l17 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 984 120 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1184 90 0 0 {name=Cw_clk_i m=1 value=3f}
C {devices/lab_pin.sym} 1184 60 0 1 {name=l19 sig_type=std_logic lab=clk_i}
C {devices/lab_pin.sym} 1184 120 0 1 {name=l20 sig_type=std_logic lab=vss}
T {ref buffer} 0 270 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 67 360 0 0 {name=MREFAN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 87 330 0 1 {name=l21 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 47 360 0 0 {name=l22 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 87 390 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 87 360 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 294 360 0 0 {name=MREFAP W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 314 390 0 1 {name=l25 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 274 360 0 0 {name=l26 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 314 330 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 314 360 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 539 360 0 0 {name=MREFBN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 559 330 0 1 {name=l29 sig_type=std_logic lab=ref_i}
C {devices/lab_pin.sym} 519 360 0 0 {name=l30 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 559 390 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 559 360 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 784 360 0 0 {name=MREFBP W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 804 390 0 1 {name=l33 sig_type=std_logic lab=ref_i}
C {devices/lab_pin.sym} 764 360 0 0 {name=l34 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 804 330 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 804 360 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {Masters, the first one sampling on the falling edge} 0 540 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 193 630 0 0 {name=MMASTERN[2:0] W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 213 600 0 1 {name=l37 sig_type=std_logic lab=stage[1],stage[0],ref_i}
C {devices/lab_pin.sym} 173 630 0 0 {name=l38 sig_type=std_logic lab=clk_b,clk_b,clk_i}
C {devices/lab_pin.sym} 213 660 0 1 {name=l39 sig_type=std_logic lab=master[2:0]}
C {devices/lab_pin.sym} 213 630 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 633 630 0 0 {name=MMASTERP[2:0] W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 653 660 0 1 {name=l41 sig_type=std_logic lab=stage[1],stage[0],ref_i}
C {devices/lab_pin.sym} 613 630 0 0 {name=l42 sig_type=std_logic lab=clk_i,clk_i,clk_b}
C {devices/lab_pin.sym} 653 600 0 1 {name=l43 sig_type=std_logic lab=master[2:0]}
C {devices/lab_pin.sym} 653 630 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1019 630 0 0 {name=MMASTERINVN[2:0] W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1039 600 0 1 {name=l45 sig_type=std_logic lab=master_b[2:0]}
C {devices/lab_pin.sym} 999 630 0 0 {name=l46 sig_type=std_logic lab=master[2:0]}
C {devices/lab_pin.sym} 1039 660 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1039 630 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1318 630 0 0 {name=MMASTERINVP[2:0] W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1338 660 0 1 {name=l49 sig_type=std_logic lab=master_b[2:0]}
C {devices/lab_pin.sym} 1298 630 0 0 {name=l50 sig_type=std_logic lab=master[2:0]}
C {devices/lab_pin.sym} 1338 600 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1338 630 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {Master keepers} 0 810 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 157 900 0 0 {name=MMASTERFBN[2:0] W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 177 870 0 1 {name=l53 sig_type=std_logic lab=master_k[2:0]}
C {devices/lab_pin.sym} 137 900 0 0 {name=l54 sig_type=std_logic lab=master_b[2:0]}
C {devices/lab_pin.sym} 177 930 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 177 900 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 474 900 0 0 {name=MMASTERFBP[2:0] W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 494 930 0 1 {name=l57 sig_type=std_logic lab=master_k[2:0]}
C {devices/lab_pin.sym} 454 900 0 0 {name=l58 sig_type=std_logic lab=master_b[2:0]}
C {devices/lab_pin.sym} 494 870 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 494 900 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 827 900 0 0 {name=MMASTERHOLDN[2:0] W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 847 870 0 1 {name=l61 sig_type=std_logic lab=master_k[2:0]}
C {devices/lab_pin.sym} 807 900 0 0 {name=l62 sig_type=std_logic lab=clk_i,clk_i,clk_b}
C {devices/lab_pin.sym} 847 930 0 1 {name=l63 sig_type=std_logic lab=master[2:0]}
C {devices/lab_pin.sym} 847 900 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1180 900 0 0 {name=MMASTERHOLDP[2:0] W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 930 0 1 {name=l65 sig_type=std_logic lab=master_k[2:0]}
C {devices/lab_pin.sym} 1160 900 0 0 {name=l66 sig_type=std_logic lab=clk_b,clk_b,clk_i}
C {devices/lab_pin.sym} 1200 870 0 1 {name=l67 sig_type=std_logic lab=master[2:0]}
C {devices/lab_pin.sym} 1200 900 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {Slaves} 0 1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 193 1170 0 0 {name=MSLAVEN[2:0] W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 213 1140 0 1 {name=l69 sig_type=std_logic lab=master_b[2:0]}
C {devices/lab_pin.sym} 173 1170 0 0 {name=l70 sig_type=std_logic lab=clk_i,clk_i,clk_b}
C {devices/lab_pin.sym} 213 1200 0 1 {name=l71 sig_type=std_logic lab=slave[2:0]}
C {devices/lab_pin.sym} 213 1170 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 546 1170 0 0 {name=MSLAVEP[2:0] W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 566 1200 0 1 {name=l73 sig_type=std_logic lab=master_b[2:0]}
C {devices/lab_pin.sym} 526 1170 0 0 {name=l74 sig_type=std_logic lab=clk_b,clk_b,clk_i}
C {devices/lab_pin.sym} 566 1140 0 1 {name=l75 sig_type=std_logic lab=slave[2:0]}
C {devices/lab_pin.sym} 566 1170 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 836 1170 0 0 {name=MSLAVEINVN[2:0] W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 856 1140 0 1 {name=l77 sig_type=std_logic lab=stage[2:0]}
C {devices/lab_pin.sym} 816 1170 0 0 {name=l78 sig_type=std_logic lab=slave[2:0]}
C {devices/lab_pin.sym} 856 1200 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 856 1170 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1126 1170 0 0 {name=MSLAVEINVP[2:0] W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1146 1200 0 1 {name=l81 sig_type=std_logic lab=stage[2:0]}
C {devices/lab_pin.sym} 1106 1170 0 0 {name=l82 sig_type=std_logic lab=slave[2:0]}
C {devices/lab_pin.sym} 1146 1140 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1146 1170 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {Slave keepers} 0 1350 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 130 1440 0 0 {name=MSLAVEFBN[2:0] W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 150 1410 0 1 {name=l85 sig_type=std_logic lab=slave_k[2:0]}
C {devices/lab_pin.sym} 110 1440 0 0 {name=l86 sig_type=std_logic lab=stage[2:0]}
C {devices/lab_pin.sym} 150 1470 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 150 1440 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 1440 0 0 {name=MSLAVEFBP[2:0] W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1470 0 1 {name=l89 sig_type=std_logic lab=slave_k[2:0]}
C {devices/lab_pin.sym} 400 1440 0 0 {name=l90 sig_type=std_logic lab=stage[2:0]}
C {devices/lab_pin.sym} 440 1410 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 1440 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 773 1440 0 0 {name=MSLAVEHOLDN[2:0] W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 793 1410 0 1 {name=l93 sig_type=std_logic lab=slave_k[2:0]}
C {devices/lab_pin.sym} 753 1440 0 0 {name=l94 sig_type=std_logic lab=clk_b,clk_b,clk_i}
C {devices/lab_pin.sym} 793 1470 0 1 {name=l95 sig_type=std_logic lab=slave[2:0]}
C {devices/lab_pin.sym} 793 1440 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1126 1440 0 0 {name=MSLAVEHOLDP[2:0] W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1146 1470 0 1 {name=l97 sig_type=std_logic lab=slave_k[2:0]}
C {devices/lab_pin.sym} 1106 1440 0 0 {name=l98 sig_type=std_logic lab=clk_i,clk_i,clk_b}
C {devices/lab_pin.sym} 1146 1410 0 1 {name=l99 sig_type=std_logic lab=slave[2:0]}
C {devices/lab_pin.sym} 1146 1440 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {ckr driver for about 20 fF of clock tree} 0 1620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 112 1710 0 0 {name=MOUTN W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 132 1680 0 1 {name=l101 sig_type=std_logic lab=ckr}
C {devices/lab_pin.sym} 92 1710 0 0 {name=l102 sig_type=std_logic lab=slave[2]}
C {devices/lab_pin.sym} 132 1740 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 132 1710 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 384 1710 0 0 {name=MOUTP W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 404 1740 0 1 {name=l105 sig_type=std_logic lab=ckr}
C {devices/lab_pin.sym} 364 1710 0 0 {name=l106 sig_type=std_logic lab=slave[2]}
C {devices/lab_pin.sym} 404 1680 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 404 1710 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {MCLKAN, MCLKAP: minimum inverter, the only gate on clk, about 2 fF of the DCO's load} 20 140 0 0 0.2 0.2 {}
T {MCLKBN, MCLKBP: drive clk_i, about 8 fF of pass-gate gates and wire; one size below the first cut to save power} 500 140 0 0 0.2 0.2 {}
T {Cw_clk_b, Cw_clk_i: about 30 um of clock line across the three flops} 944 170 0 0 0.2 0.2 {}
T {MREFAN, MREFAP, MREFBN, MREFBP: minimum, ref is a 100 MHz edge and its pin sees one small gate} 20 410 0 0 0.2 0.2 {}
T {MMASTERN, MMASTERP: minimum pass gates, which hold each clock line near 8 fF} 150 680 0 0 0.2 0.2 {}
T {MMASTERINVN, MMASTERINVP: minimum inverter} 980 680 0 0 0.2 0.2 {}
T {MMASTERFBN, MMASTERFBP, MMASTERHOLDN, MMASTERHOLDP: minimum keeper and hold gate, so the node is static while clk stops} 120 950 0 0 0.2 0.2 {}
T {MSLAVEN, MSLAVEP: minimum pass gates, as the masters} 150 1220 0 0 0.2 0.2 {}
T {MSLAVEINVN, MSLAVEINVP: minimum inverter, drives the next master and its own keeper} 800 1220 0 0 0.2 0.2 {}
T {MSLAVEFBN, MSLAVEFBP, MSLAVEHOLDN, MSLAVEHOLDP: minimum keeper and hold gate} 90 1490 0 0 0.2 0.2 {}
T {MOUTN, MOUTP: 1/2 um drive about 20 fF of clock tree} 70 1760 0 0 0.2 0.2 {}
