* dco: bias and core, every band at fine 0 and 31 in one transient
* Written by python3 benches/dco_post.py --deck. Edit the script, not this deck.

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vpd pd_src 0 0
Rpd pd_src pd 1k
Ven en_src 0 {vdd}
Ren en_src en 1k

* DEVICES UNDER TEST
Xbias vdda 0 pd iref beta_bias
Xdco vdda 0 iref en coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 sub2 sub1 sub0 clk dco_core
Cw_iref iref 0 10f

* CLOCK LOAD
* Capacitors stand in for the fanout. Each is the clock-pin charge over the swing of
* that cell's netlist at 1.2 GHz (divider 3.2 fF, edge counter 7.4 fF); the retimer and
* the output buffer are estimates. With the real divider and counter in place the
* frequency moved by 0.05% and the run took six times as long.
Cw_clk clk 0 10f
Cdivider clk 0 3.2f
Cedge_counter clk 0 7.4f
Cretimer clk 0 3f
Coutput_buffer clk 0 6f

* CODES
* Each line is a PWL with 80 ps edges behind 1000 Ohm.
Vcoarse0 coarse0_src 0 pwl(
+ 0 0 58.0000n 0 58.0800n {vdd} 94.0000n {vdd}
+ 94.0800n 0 128.2353n 0 128.3153n {vdd} 160.9020n {vdd}
+ 160.9820n 0 192.1651n 0 192.2451n {vdd} 222.1651n {vdd}
+ 222.2451n 0 251.0223n 0 251.1023n {vdd} 278.8404n {vdd}
+ 278.9204n 0 305.7100n 0 305.7900n {vdd} 331.7100n {vdd}
+ 331.7900n 0 356.9100n 0 356.9900n {vdd} 381.3715n {vdd}
+ 381.4515n 0 405.1493n 0 405.2293n {vdd} 428.2922n {vdd}
+ 428.3722n 0 450.8439n 0 450.9239n {vdd} 472.8439n {vdd}
+ 472.9239n 0 494.3278n 0 494.4078n {vdd} 515.3278n {vdd}
+ 515.4078n 0 535.8732n 0 535.9532n {vdd} 555.9909n {vdd}
+ 556.0709n 0 575.7052n 0 575.7852n {vdd} 595.0385n {vdd}
+ 595.1185n 0 614.0115n 0 614.0915n {vdd} 632.6430n {vdd}
+ 632.7230n 0 650.9507n 0 651.0307n {vdd} 668.9507n {vdd}
+ 669.0307n 0 686.6581n 0 686.7381n {vdd} 704.0866n {vdd}
+ 704.1666n 0 721.2494n 0 721.3294n {vdd} 738.1585n {vdd}
+ 738.2385n 0 754.8252n 0 754.9052n {vdd} 771.2600n {vdd}
+ 771.3400n 0 787.4727n 0 787.5527n {vdd} 803.4727n {vdd}
+ 803.5527n 0 819.2686n 0 819.3486n {vdd} 834.8686n {vdd}
+ 834.9486n 0 850.2804n 0 850.3604n {vdd} 865.5112n {vdd}
+ 865.5912n 0 880.5678n 0 880.6478n {vdd} 895.4567n {vdd}
+ 895.5367n 0 910.1839n 0 910.2639n {vdd} 924.7554n {vdd}
+ 924.8354n 0 939.1764n 0 939.2564n {vdd} 953.4523n {vdd}
+ 953.5323n 0 967.5879n 0 967.6679n {vdd} 981.5879n {vdd}
+ 981.6679n 0 995.4567n 0 995.5367n {vdd} 1009.1987n {vdd}
+ 1009.2787n 0 1022.8177n 0 1022.8977n {vdd} 1036.3177n {vdd}
+ 1036.3977n 0 1049.7023n 0 1049.7823n {vdd} 1062.9751n {vdd}
+ 1063.0551n 0 1076.1392n 0 1076.2192n {vdd} 1089.1981n {vdd}
+ 1089.2781n 0 1102.1546n 0 1102.2346n {vdd} 1115.0117n {vdd}
+ 1115.0917n 0 1127.7723n 0 1127.8523n {vdd} 1140.4390n {vdd}
+ 1140.5190n 0 1153.0143n 0 1153.0943n {vdd} 1165.5008n {vdd}
+ 1165.5808n 0 1177.9008n 0 1177.9808n {vdd} 1190.2166n {vdd}
+ 1190.2966n 0 1202.4503n 0 1202.5303n {vdd}
+ )
Rcoarse0 coarse0_src coarse0 1000
Vcoarse1 coarse1_src 0 pwl(
+ 0 0 94.0000n 0 94.0800n {vdd} 160.9020n {vdd}
+ 160.9820n 0 222.1651n 0 222.2451n {vdd} 278.8404n {vdd}
+ 278.9204n 0 331.7100n 0 331.7900n {vdd} 381.3715n {vdd}
+ 381.4515n 0 428.2922n 0 428.3722n {vdd} 472.8439n {vdd}
+ 472.9239n 0 515.3278n 0 515.4078n {vdd} 555.9909n {vdd}
+ 556.0709n 0 595.0385n 0 595.1185n {vdd} 632.6430n {vdd}
+ 632.7230n 0 668.9507n 0 669.0307n {vdd} 704.0866n {vdd}
+ 704.1666n 0 738.1585n 0 738.2385n {vdd} 771.2600n {vdd}
+ 771.3400n 0 803.4727n 0 803.5527n {vdd} 834.8686n {vdd}
+ 834.9486n 0 865.5112n 0 865.5912n {vdd} 895.4567n {vdd}
+ 895.5367n 0 924.7554n 0 924.8354n {vdd} 953.4523n {vdd}
+ 953.5323n 0 981.5879n 0 981.6679n {vdd} 1009.1987n {vdd}
+ 1009.2787n 0 1036.3177n 0 1036.3977n {vdd} 1062.9751n {vdd}
+ 1063.0551n 0 1089.1981n 0 1089.2781n {vdd} 1115.0117n {vdd}
+ 1115.0917n 0 1140.4390n 0 1140.5190n {vdd} 1165.5008n {vdd}
+ 1165.5808n 0 1190.2166n 0 1190.2966n {vdd}
+ )
Rcoarse1 coarse1_src coarse1 1000
Vcoarse2 coarse2_src 0 pwl(
+ 0 0 160.9020n 0 160.9820n {vdd} 278.8404n {vdd}
+ 278.9204n 0 381.3715n 0 381.4515n {vdd} 472.8439n {vdd}
+ 472.9239n 0 555.9909n 0 556.0709n {vdd} 632.6430n {vdd}
+ 632.7230n 0 704.0866n 0 704.1666n {vdd} 771.2600n {vdd}
+ 771.3400n 0 834.8686n 0 834.9486n {vdd} 895.4567n {vdd}
+ 895.5367n 0 953.4523n 0 953.5323n {vdd} 1009.1987n {vdd}
+ 1009.2787n 0 1062.9751n 0 1063.0551n {vdd} 1115.0117n {vdd}
+ 1115.0917n 0 1165.5008n 0 1165.5808n {vdd}
+ )
Rcoarse2 coarse2_src coarse2 1000
Vcoarse3 coarse3_src 0 pwl(
+ 0 0 278.8404n 0 278.9204n {vdd} 472.8439n {vdd}
+ 472.9239n 0 632.6430n 0 632.7230n {vdd} 771.2600n {vdd}
+ 771.3400n 0 895.4567n 0 895.5367n {vdd} 1009.1987n {vdd}
+ 1009.2787n 0 1115.0117n 0 1115.0917n {vdd}
+ )
Rcoarse3 coarse3_src coarse3 1000
Vcoarse4 coarse4_src 0 pwl(
+ 0 0 472.8439n 0 472.9239n {vdd} 771.2600n {vdd}
+ 771.3400n 0 1009.1987n 0 1009.2787n {vdd}
+ )
Rcoarse4 coarse4_src coarse4 1000
Vcoarse5 coarse5_src 0 pwl(
+ 0 0 771.2600n 0 771.3400n {vdd}
+ )
Rcoarse5 coarse5_src coarse5 1000
Vfine fine_src 0 pwl(
+ 0 0 39.0000n 0 39.0800n {vdd} 58.0000n {vdd}
+ 58.0800n 0 76.0000n 0 76.0800n {vdd} 94.0000n {vdd}
+ 94.0800n 0 111.1176n 0 111.1976n {vdd} 128.2353n {vdd}
+ 128.3153n 0 144.5686n 0 144.6486n {vdd} 160.9020n {vdd}
+ 160.9820n 0 176.5335n 0 176.6135n {vdd} 192.1651n {vdd}
+ 192.2451n 0 207.1651n 0 207.2451n {vdd} 222.1651n {vdd}
+ 222.2451n 0 236.5937n 0 236.6737n {vdd} 251.0223n {vdd}
+ 251.1023n 0 264.9314n 0 265.0114n {vdd} 278.8404n {vdd}
+ 278.9204n 0 292.2752n 0 292.3552n {vdd} 305.7100n {vdd}
+ 305.7900n 0 318.7100n 0 318.7900n {vdd} 331.7100n {vdd}
+ 331.7900n 0 344.3100n 0 344.3900n {vdd} 356.9100n {vdd}
+ 356.9900n 0 369.1408n 0 369.2208n {vdd} 381.3715n {vdd}
+ 381.4515n 0 393.2604n 0 393.3404n {vdd} 405.1493n {vdd}
+ 405.2293n 0 416.7208n 0 416.8008n {vdd} 428.2922n {vdd}
+ 428.3722n 0 439.5680n 0 439.6480n {vdd} 450.8439n {vdd}
+ 450.9239n 0 461.8439n 0 461.9239n {vdd} 472.8439n {vdd}
+ 472.9239n 0 483.5858n 0 483.6658n {vdd} 494.3278n {vdd}
+ 494.4078n 0 504.8278n 0 504.9078n {vdd} 515.3278n {vdd}
+ 515.4078n 0 525.6005n 0 525.6805n {vdd} 535.8732n {vdd}
+ 535.9532n 0 545.9321n 0 546.0121n {vdd} 555.9909n {vdd}
+ 556.0709n 0 565.8480n 0 565.9280n {vdd} 575.7052n {vdd}
+ 575.7852n 0 585.3718n 0 585.4518n {vdd} 595.0385n {vdd}
+ 595.1185n 0 604.5250n 0 604.6050n {vdd} 614.0115n {vdd}
+ 614.0915n 0 623.3273n 0 623.4073n {vdd} 632.6430n {vdd}
+ 632.7230n 0 641.7969n 0 641.8769n {vdd} 650.9507n {vdd}
+ 651.0307n 0 659.9507n 0 660.0307n {vdd} 668.9507n {vdd}
+ 669.0307n 0 677.8044n 0 677.8844n {vdd} 686.6581n {vdd}
+ 686.7381n 0 695.3723n 0 695.4523n {vdd} 704.0866n {vdd}
+ 704.1666n 0 712.6680n 0 712.7480n {vdd} 721.2494n {vdd}
+ 721.3294n 0 729.7040n 0 729.7840n {vdd} 738.1585n {vdd}
+ 738.2385n 0 746.4918n 0 746.5718n {vdd} 754.8252n {vdd}
+ 754.9052n 0 763.0426n 0 763.1226n {vdd} 771.2600n {vdd}
+ 771.3400n 0 779.3663n 0 779.4463n {vdd} 787.4727n {vdd}
+ 787.5527n 0 795.4727n 0 795.5527n {vdd} 803.4727n {vdd}
+ 803.5527n 0 811.3707n 0 811.4507n {vdd} 819.2686n {vdd}
+ 819.3486n 0 827.0686n 0 827.1486n {vdd} 834.8686n {vdd}
+ 834.9486n 0 842.5745n 0 842.6545n {vdd} 850.2804n {vdd}
+ 850.3604n 0 857.8958n 0 857.9758n {vdd} 865.5112n {vdd}
+ 865.5912n 0 873.0395n 0 873.1195n {vdd} 880.5678n {vdd}
+ 880.6478n 0 888.0122n 0 888.0922n {vdd} 895.4567n {vdd}
+ 895.5367n 0 902.8203n 0 902.9003n {vdd} 910.1839n {vdd}
+ 910.2639n 0 917.4697n 0 917.5497n {vdd} 924.7554n {vdd}
+ 924.8354n 0 931.9659n 0 932.0459n {vdd} 939.1764n {vdd}
+ 939.2564n 0 946.3144n 0 946.3944n {vdd} 953.4523n {vdd}
+ 953.5323n 0 960.5201n 0 960.6001n {vdd} 967.5879n {vdd}
+ 967.6679n 0 974.5879n 0 974.6679n {vdd} 981.5879n {vdd}
+ 981.6679n 0 988.5223n 0 988.6023n {vdd} 995.4567n {vdd}
+ 995.5367n 0 1002.3277n 0 1002.4077n {vdd} 1009.1987n {vdd}
+ 1009.2787n 0 1016.0082n 0 1016.0882n {vdd} 1022.8177n {vdd}
+ 1022.8977n 0 1029.5677n 0 1029.6477n {vdd} 1036.3177n {vdd}
+ 1036.3977n 0 1043.0100n 0 1043.0900n {vdd} 1049.7023n {vdd}
+ 1049.7823n 0 1056.3387n 0 1056.4187n {vdd} 1062.9751n {vdd}
+ 1063.0551n 0 1069.5571n 0 1069.6371n {vdd} 1076.1392n {vdd}
+ 1076.2192n 0 1082.6687n 0 1082.7487n {vdd} 1089.1981n {vdd}
+ 1089.2781n 0 1095.6763n 0 1095.7563n {vdd} 1102.1546n {vdd}
+ 1102.2346n 0 1108.5832n 0 1108.6632n {vdd} 1115.0117n {vdd}
+ 1115.0917n 0 1121.3920n 0 1121.4720n {vdd} 1127.7723n {vdd}
+ 1127.8523n 0 1134.1056n 0 1134.1856n {vdd} 1140.4390n {vdd}
+ 1140.5190n 0 1146.7266n 0 1146.8066n {vdd} 1153.0143n {vdd}
+ 1153.0943n 0 1159.2575n 0 1159.3375n {vdd} 1165.5008n {vdd}
+ 1165.5808n 0 1171.7008n 0 1171.7808n {vdd} 1177.9008n {vdd}
+ 1177.9808n 0 1184.0587n 0 1184.1387n {vdd} 1190.2166n {vdd}
+ 1190.2966n 0 1196.3335n 0 1196.4135n {vdd} 1202.4503n {vdd}
+ 1202.5303n 0 1208.5273n 0 1208.6073n {vdd}
+ )
Rfine0 fine_src fine0 1000
Rfine1 fine_src fine1 1000
Rfine2 fine_src fine2 1000
Rfine3 fine_src fine3 1000
Rfine4 fine_src fine4 1000
Rfine5 fine_src fine5 1000
Rfine6 fine_src fine6 1000
Rfine7 fine_src fine7 1000
Rfine8 fine_src fine8 1000
Rfine9 fine_src fine9 1000
Rfine10 fine_src fine10 1000
Rfine11 fine_src fine11 1000
Rfine12 fine_src fine12 1000
Rfine13 fine_src fine13 1000
Rfine14 fine_src fine14 1000
Rfine15 fine_src fine15 1000
Rfine16 fine_src fine16 1000
Rfine17 fine_src fine17 1000
Rfine18 fine_src fine18 1000
Rfine19 fine_src fine19 1000
Rfine20 fine_src fine20 1000
Rfine21 fine_src fine21 1000
Rfine22 fine_src fine22 1000
Rfine23 fine_src fine23 1000
Rfine24 fine_src fine24 1000
Rfine25 fine_src fine25 1000
Rfine26 fine_src fine26 1000
Rfine27 fine_src fine27 1000
Rfine28 fine_src fine28 1000
Rfine29 fine_src fine29 1000
Rfine30 fine_src fine30 1000
Vsub sub_src 0 0
Rsub0 sub_src sub0 1000
Rsub1 sub_src sub1 1000
Rsub2 sub_src sub2 1000

* Start the ring from a known state rather than its metastable point.
.ic v(xdco.n1)=0

.control
set num_threads=1
tran 7.5p 1214.604n 0 7.5p
wrdata dco_wave.txt v(clk) i(Vdda) v(coarse5) v(fine0)
.endc
