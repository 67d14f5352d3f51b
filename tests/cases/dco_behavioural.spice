* Behavioural beta_bias and dco_core with a tuning line set by parameters, for tests of the dco
* bench. The deck's header gives ghz_zero, ghz_unit and coarse_weight0 to 5: the clock runs at
* ghz_zero + ghz_unit * (16 * the sum of coarse_weightk over the high coarse lines + fine + sub / 8) GHz.

.subckt beta_bias vdd vss pd iref
Riref iref vss 100k
.ends

.subckt dco_core vdd vss pd iref en coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 sub2 sub1 sub0 clk
Bhalf half vss V = 0.5 * v(vdd)
Bcoarse coarse vss V = {coarse_weight0} * u(v(coarse0) - v(half)) + {coarse_weight1} * u(v(coarse1) - v(half)) + {coarse_weight2} * u(v(coarse2) - v(half)) + {coarse_weight3} * u(v(coarse3) - v(half)) + {coarse_weight4} * u(v(coarse4) - v(half)) + {coarse_weight5} * u(v(coarse5) - v(half))
Bfine fine vss V = u(v(fine0) - v(half))
+ + u(v(fine1) - v(half))
+ + u(v(fine2) - v(half))
+ + u(v(fine3) - v(half))
+ + u(v(fine4) - v(half))
+ + u(v(fine5) - v(half))
+ + u(v(fine6) - v(half))
+ + u(v(fine7) - v(half))
+ + u(v(fine8) - v(half))
+ + u(v(fine9) - v(half))
+ + u(v(fine10) - v(half))
+ + u(v(fine11) - v(half))
+ + u(v(fine12) - v(half))
+ + u(v(fine13) - v(half))
+ + u(v(fine14) - v(half))
+ + u(v(fine15) - v(half))
+ + u(v(fine16) - v(half))
+ + u(v(fine17) - v(half))
+ + u(v(fine18) - v(half))
+ + u(v(fine19) - v(half))
+ + u(v(fine20) - v(half))
+ + u(v(fine21) - v(half))
+ + u(v(fine22) - v(half))
+ + u(v(fine23) - v(half))
+ + u(v(fine24) - v(half))
+ + u(v(fine25) - v(half))
+ + u(v(fine26) - v(half))
+ + u(v(fine27) - v(half))
+ + u(v(fine28) - v(half))
+ + u(v(fine29) - v(half))
+ + u(v(fine30) - v(half))
Bsub sub vss V = 0.5 * u(v(sub2) - v(half)) + 0.25 * u(v(sub1) - v(half)) + 0.125 * u(v(sub0) - v(half))
Bghz ghz vss V = {ghz_zero} + {ghz_unit} * (16 * v(coarse) + v(fine) + v(sub))
* n1 counts cycles: 1 A into 1 nF is 1 V a ns; the bench's .ic holds it at 0 for the operating point
Bphase vss n1 I = v(ghz)
Cphase n1 vss 1n
Bclk clk vss V = v(vdd) * (0.5 + 0.5 * sin(6.283185307 * v(n1)))
* 1 mW at 1.8 V
Rsupply vdd vss 3.24k
.ends
