v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=in}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=out}
T {Input stage in standard-Vt devices, switching point near mid-supply so slow edges keep their duty} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 58 90 0 0 {name=MINN W=0.6 L=0.15 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 78 60 0 1 {name=l1 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 38 90 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 78 120 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 78 90 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 276 90 0 0 {name=MINP W=1.8 L=0.15 nf=1 mult=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 296 120 0 1 {name=l5 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 256 90 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 296 60 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 296 90 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {MINN, MINP: 3:1 puts the trip point at 0.90 V at tt, within 70 mV of mid-supply at every corner; about 4 fF on the DCO clock} 20 140 0 0 0.2 0.2 {}
T {Taper} 0 270 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 94 360 0 0 {name=MTAPER1N W=1.2 L=0.15 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 114 330 0 1 {name=l9 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 74 360 0 0 {name=l10 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 114 390 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 114 360 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 348 360 0 0 {name=MTAPER1P W=2.4 L=0.15 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 368 390 0 1 {name=l13 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 328 360 0 0 {name=l14 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 368 330 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 368 360 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {MTAPER1N, MTAPER1P: about three times the input stage, lvt NMOS} 60 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 602 360 0 0 {name=MTAPER2N W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 622 330 0 1 {name=l17 sig_type=std_logic lab=stage3}
C {devices/lab_pin.sym} 582 360 0 0 {name=l18 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 622 390 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 622 360 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 856 360 0 0 {name=MTAPER2P W=6 L=0.15 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 876 390 0 1 {name=l21 sig_type=std_logic lab=stage3}
C {devices/lab_pin.sym} 836 360 0 0 {name=l22 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 876 330 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 876 360 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {MTAPER2N, MTAPER2P: about three times the stage before, drives the output fingers} 560 410 0 0 0.2 0.2 {}
C {devices/capa.sym} 1056 360 0 0 {name=Cw_stage3 m=1 value=2f}
C {devices/lab_pin.sym} 1056 330 0 1 {name=l25 sig_type=std_logic lab=stage3}
C {devices/lab_pin.sym} 1056 390 0 1 {name=l26 sig_type=std_logic lab=vss}
T {Cw_stage3: wire to the three output fingers} 1016 410 0 0 0.2 0.2 {}
T {Output in three fingers, sized for 100 ps edges into 200 fF at ss} 0 540 0 0 0.3 0.3 {}
T {The wide PMOS evens out rise and fall.} 0 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 94 660 0 0 {name=MOUTN W=3.2 L=0.15 nf=1 mult=3 ad=0.928 as=0.928 pd=6.98 ps=6.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 114 630 0 1 {name=l27 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 74 660 0 0 {name=l28 sig_type=std_logic lab=stage3}
C {devices/lab_pin.sym} 114 690 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 114 660 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 348 660 0 0 {name=MOUTP W=9.6 L=0.15 nf=1 mult=3 ad=2.784 as=2.784 pd=19.78 ps=19.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 368 690 0 1 {name=l31 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 328 660 0 0 {name=l32 sig_type=std_logic lab=stage3}
C {devices/lab_pin.sym} 368 630 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 368 660 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {MOUTN, MOUTP: three fingers of 3.2 and 9.6 um give edges under 100 ps at ss into 200 fF; 3:1 puts rise and fall within 2 ps at tt} 60 710 0 0 0.2 0.2 {}
C {devices/capa.sym} 548 660 0 0 {name=Cw_out m=1 value=4f}
C {devices/lab_pin.sym} 548 630 0 1 {name=l35 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 548 690 0 1 {name=l36 sig_type=std_logic lab=vss}
T {Cw_out: wire from the fingers to the cell edge} 508 710 0 0 0.2 0.2 {}
