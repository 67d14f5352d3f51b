* Taimen analog macro
.subckt taimen_analog vdda vssa vddd vssd ref clk_out bias_pd dco_en coarse[5] coarse[4]
+ coarse[3] coarse[2] coarse[1] coarse[0] fine_th[30] fine_th[29] fine_th[28] fine_th[27]
+ fine_th[26] fine_th[25] fine_th[24] fine_th[23] fine_th[22] fine_th[21] fine_th[20]
+ fine_th[19] fine_th[18] fine_th[17] fine_th[16] fine_th[15] fine_th[14] fine_th[13]
+ fine_th[12] fine_th[11] fine_th[10] fine_th[9] fine_th[8] fine_th[7] fine_th[6] fine_th[5]
+ fine_th[4] fine_th[3] fine_th[2] fine_th[1] fine_th[0] fine_sub[2] fine_sub[1] fine_sub[0]
+ p[2] p[1] p[0] restart cnt_en cnt_clr
+ q[15] q[14] q[13] q[12] q[11] q[10] q[9] q[8] q[7] q[6] q[5] q[4] q[3] q[2] q[1] q[0] ckr
+ count[9] count[8] count[7] count[6] count[5] count[4] count[3] count[2] count[1] count[0]
+ wdclk

* BIAS AND OSCILLATOR
xbias vdda vssa bias_pd iref beta_bias
xdco vdda vssa bias_pd iref dco_en coarse[5] coarse[4] coarse[3] coarse[2] coarse[1] coarse[0]
+ fine_th[30] fine_th[29] fine_th[28] fine_th[27] fine_th[26] fine_th[25] fine_th[24]
+ fine_th[23] fine_th[22] fine_th[21] fine_th[20] fine_th[19] fine_th[18] fine_th[17]
+ fine_th[16] fine_th[15] fine_th[14] fine_th[13] fine_th[12] fine_th[11] fine_th[10]
+ fine_th[9] fine_th[8] fine_th[7] fine_th[6] fine_th[5] fine_th[4] fine_th[3] fine_th[2]
+ fine_th[1] fine_th[0] fine_sub[2] fine_sub[1] fine_sub[0] clk dco_core

* FEEDBACK AND COUNTER
xdivider vddd vssd clk p[2] p[1] p[0] restart fb divider
xwatchdog vddd vssd fb wdclk watchdog_divider
xcounter vddd vssd clk cnt_en cnt_clr count[9] count[8] count[7] count[6] count[5] count[4]
+ count[3] count[2] count[1] count[0] edge_counter

* PHASE DETECTION AND RETIMING
xtdc vddd vssd ref fb q[15] q[14] q[13] q[12] q[11] q[10] q[9] q[8] q[7] q[6] q[5] q[4] q[3]
+ q[2] q[1] q[0] tdc
xretimer vddd vssd ref clk ckr retimer

* OUTPUT
xoutput vddd vssd clk clk_out output_buffer

* WIRE LOADS
* clk runs about 120 um to four cells, ref and fb about 60 um each
Cw_clk clk vssd 15f
Cw_ref ref vssd 8f
Cw_fb fb vssd 8f
Cw_iref iref vssa 4f
.ends taimen_analog
