v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=pd}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=iref}
T {POWER DOWN} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 58 90 0 0 {name=MPDP W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 78 120 0 1 {name=l1 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 38 90 0 0 {name=l2 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 78 60 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 78 90 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 276 90 0 0 {name=MPDN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 296 60 0 1 {name=l5 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 256 90 0 0 {name=l6 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 296 120 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 296 90 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 494 90 0 0 {name=MOFFN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 514 60 0 1 {name=l9 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 474 90 0 0 {name=l10 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 514 120 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 514 90 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Holds the core off} 474 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 721 90 0 0 {name=MOFFP W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 741 120 0 1 {name=l13 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 701 90 0 0 {name=l14 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 741 60 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 741 90 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {BETA MULTIPLIER} 0 270 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 58 360 0 0 {name=M3 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 78 390 0 1 {name=l17 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 38 360 0 0 {name=l18 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 78 330 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 78 360 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {PMOS mirror, long L against supply pull} 38 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 350 360 0 0 {name=M4 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 370 390 0 1 {name=l21 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 330 360 0 0 {name=l22 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 370 330 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 370 360 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 568 360 0 0 {name=M1 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 588 330 0 1 {name=l25 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 548 360 0 0 {name=l26 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 588 390 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 588 360 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 786 360 0 0 {name=M2 W=4 L=2 nf=1 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 806 330 0 1 {name=l29 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 766 360 0 0 {name=l30 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 806 390 0 1 {name=l31 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 806 360 0 1 {name=l32 sig_type=std_logic lab=vss}
T {K = 4} 766 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1013 360 0 0 {name=R1 L=7.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1013 330 0 1 {name=l33 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 1013 390 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 993 360 0 0 {name=l35 sig_type=std_logic lab=vss}
T {Sets the current, about 7 kOhm} 993 410 0 0 0.2 0.2 {}
T {OUTPUT} 0 540 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 58 630 0 0 {name=MOUT W=4 L=2 nf=1 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 78 600 0 1 {name=l36 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 38 630 0 0 {name=l37 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 78 660 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 78 630 0 1 {name=l39 sig_type=std_logic lab=vss}
T {Sinks twice the branch current from iref} 38 680 0 0 0.2 0.2 {}
T {START-UP} 0 810 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 58 900 0 0 {name=MSU1 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 78 930 0 1 {name=l40 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 38 900 0 0 {name=l41 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 78 870 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 78 900 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {Weak pull-up, under 1 uA} 38 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 276 900 0 0 {name=MSU2 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 296 870 0 1 {name=l44 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 256 900 0 0 {name=l45 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 296 930 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 296 900 0 1 {name=l47 sig_type=std_logic lab=vss}
T {Releases the kick once nb is up} 256 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 900 0 0 {name=MSU3 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 870 0 1 {name=l48 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 500 900 0 0 {name=l49 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 540 930 0 1 {name=l50 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 540 900 0 1 {name=l51 sig_type=std_logic lab=vss}
T {Kick from pb into nb} 500 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 738 900 0 0 {name=MSU4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 758 870 0 1 {name=l52 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 718 900 0 0 {name=l53 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 758 930 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 758 900 0 1 {name=l55 sig_type=std_logic lab=vss}
