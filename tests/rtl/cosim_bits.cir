taimen_cosim bit map through d_cosim

* SOURCES
* q[13:0] high gives e = +6, so a reversed q field would read as saturated.
Vckr a_ckr 0 pulse(0 1.8 4.9n 100p 100p 4.9n 10n)
Vrst a_rst_n 0 pwl(0 0 25n 0 25.1n 1.8)
Vhigh a_high 0 1.8
Vlow a_low 0 0

* BRIDGES AND LOGIC
* Nodes run from the most significant bit, in[28] to in[0] and out[44] to out[0].
Ain [
+ a_low a_low a_low a_low a_low a_low a_low a_low
+ a_low a_low a_low a_low a_high a_high a_high a_high
+ a_high a_high a_high a_high a_high a_high a_high a_high
+ a_high a_high a_low a_rst_n a_ckr
+ ] [
+ d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2
+ d_count1 d_count0 d_q15 d_q14 d_q13 d_q12 d_q11 d_q10
+ d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2
+ d_q1 d_q0 d_hold d_rst_n d_ckr
+ ] to_digital
Alogic [
+ d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2
+ d_count1 d_count0 d_q15 d_q14 d_q13 d_q12 d_q11 d_q10
+ d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2
+ d_q1 d_q0 d_hold d_rst_n d_ckr
+ ] [
+ d_bias_pd d_dco_en d_cnt_clr d_cnt_en d_restart d_p2 d_p1 d_p0
+ d_coarse5 d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0 d_fine_th30 d_fine_th29
+ d_fine_th28 d_fine_th27 d_fine_th26 d_fine_th25 d_fine_th24 d_fine_th23 d_fine_th22 d_fine_th21
+ d_fine_th20 d_fine_th19 d_fine_th18 d_fine_th17 d_fine_th16 d_fine_th15 d_fine_th14 d_fine_th13
+ d_fine_th12 d_fine_th11 d_fine_th10 d_fine_th9 d_fine_th8 d_fine_th7 d_fine_th6 d_fine_th5
+ d_fine_th4 d_fine_th3 d_fine_th2 d_fine_th1 d_fine_th0
+ ] taimen
Aout [
+ d_bias_pd d_dco_en d_cnt_clr d_cnt_en d_restart d_p2 d_p1 d_p0
+ d_coarse5 d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0 d_fine_th30 d_fine_th29
+ d_fine_th28 d_fine_th27 d_fine_th26 d_fine_th25 d_fine_th24 d_fine_th23 d_fine_th22 d_fine_th21
+ d_fine_th20 d_fine_th19 d_fine_th18 d_fine_th17 d_fine_th16 d_fine_th15 d_fine_th14 d_fine_th13
+ d_fine_th12 d_fine_th11 d_fine_th10 d_fine_th9 d_fine_th8 d_fine_th7 d_fine_th6 d_fine_th5
+ d_fine_th4 d_fine_th3 d_fine_th2 d_fine_th1 d_fine_th0
+ ] [
+ bias_pd dco_en cnt_clr cnt_en restart p2 p1 p0
+ coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 fine_th30 fine_th29
+ fine_th28 fine_th27 fine_th26 fine_th25 fine_th24 fine_th23 fine_th22 fine_th21
+ fine_th20 fine_th19 fine_th18 fine_th17 fine_th16 fine_th15 fine_th14 fine_th13
+ fine_th12 fine_th11 fine_th10 fine_th9 fine_th8 fine_th7 fine_th6 fine_th5
+ fine_th4 fine_th3 fine_th2 fine_th1 fine_th0
+ ] to_analog

* Both thresholds sit at mid-supply. Between them adc_bridge gives X, and
* Verilog takes 0 to X as a rising edge, which would clock ckr twice a cycle.
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p
* ngspice reads a value after '=' as an expression unless it starts with a
* digit or a dot, so the trace path is written from ./
* d_cosim delays its outputs by 1 ns unless told otherwise.
.model taimen d_cosim simulation="ivlng" delay=10p
+ sim_args=["build/logic/taimen_cosim.vvp" "+ratio=11" "+coarse=52" "+fine16=304"
+ "+khat256=1280" "+trace=./trace.txt"]

.control
set num_threads=1
tran 0.05n 400n
meas tran reset_bias_pd find v(bias_pd) at=15n
meas tran reset_dco_en find v(dco_en) at=15n
meas tran reset_cnt_clr find v(cnt_clr) at=15n
meas tran reset_cnt_en find v(cnt_en) at=15n
meas tran reset_restart find v(restart) at=15n
meas tran reset_p2 find v(p2) at=15n
meas tran reset_p1 find v(p1) at=15n
meas tran reset_p0 find v(p0) at=15n
meas tran reset_coarse5 find v(coarse5) at=15n
meas tran reset_coarse4 find v(coarse4) at=15n
meas tran reset_coarse3 find v(coarse3) at=15n
meas tran reset_coarse2 find v(coarse2) at=15n
meas tran reset_coarse1 find v(coarse1) at=15n
meas tran reset_coarse0 find v(coarse0) at=15n
meas tran reset_fine_th30 find v(fine_th30) at=15n
meas tran reset_fine_th29 find v(fine_th29) at=15n
meas tran reset_fine_th28 find v(fine_th28) at=15n
meas tran reset_fine_th27 find v(fine_th27) at=15n
meas tran reset_fine_th26 find v(fine_th26) at=15n
meas tran reset_fine_th25 find v(fine_th25) at=15n
meas tran reset_fine_th24 find v(fine_th24) at=15n
meas tran reset_fine_th23 find v(fine_th23) at=15n
meas tran reset_fine_th22 find v(fine_th22) at=15n
meas tran reset_fine_th21 find v(fine_th21) at=15n
meas tran reset_fine_th20 find v(fine_th20) at=15n
meas tran reset_fine_th19 find v(fine_th19) at=15n
meas tran reset_fine_th18 find v(fine_th18) at=15n
meas tran reset_fine_th17 find v(fine_th17) at=15n
meas tran reset_fine_th16 find v(fine_th16) at=15n
meas tran reset_fine_th15 find v(fine_th15) at=15n
meas tran reset_fine_th14 find v(fine_th14) at=15n
meas tran reset_fine_th13 find v(fine_th13) at=15n
meas tran reset_fine_th12 find v(fine_th12) at=15n
meas tran reset_fine_th11 find v(fine_th11) at=15n
meas tran reset_fine_th10 find v(fine_th10) at=15n
meas tran reset_fine_th9 find v(fine_th9) at=15n
meas tran reset_fine_th8 find v(fine_th8) at=15n
meas tran reset_fine_th7 find v(fine_th7) at=15n
meas tran reset_fine_th6 find v(fine_th6) at=15n
meas tran reset_fine_th5 find v(fine_th5) at=15n
meas tran reset_fine_th4 find v(fine_th4) at=15n
meas tran reset_fine_th3 find v(fine_th3) at=15n
meas tran reset_fine_th2 find v(fine_th2) at=15n
meas tran reset_fine_th1 find v(fine_th1) at=15n
meas tran reset_fine_th0 find v(fine_th0) at=15n
meas tran settle_bias_pd find v(bias_pd) at=150n
meas tran settle_dco_en find v(dco_en) at=150n
meas tran settle_cnt_clr find v(cnt_clr) at=150n
meas tran settle_cnt_en find v(cnt_en) at=150n
meas tran settle_restart find v(restart) at=150n
meas tran settle_p2 find v(p2) at=150n
meas tran settle_p1 find v(p1) at=150n
meas tran settle_p0 find v(p0) at=150n
meas tran settle_coarse5 find v(coarse5) at=150n
meas tran settle_coarse4 find v(coarse4) at=150n
meas tran settle_coarse3 find v(coarse3) at=150n
meas tran settle_coarse2 find v(coarse2) at=150n
meas tran settle_coarse1 find v(coarse1) at=150n
meas tran settle_coarse0 find v(coarse0) at=150n
meas tran settle_fine_th30 find v(fine_th30) at=150n
meas tran settle_fine_th29 find v(fine_th29) at=150n
meas tran settle_fine_th28 find v(fine_th28) at=150n
meas tran settle_fine_th27 find v(fine_th27) at=150n
meas tran settle_fine_th26 find v(fine_th26) at=150n
meas tran settle_fine_th25 find v(fine_th25) at=150n
meas tran settle_fine_th24 find v(fine_th24) at=150n
meas tran settle_fine_th23 find v(fine_th23) at=150n
meas tran settle_fine_th22 find v(fine_th22) at=150n
meas tran settle_fine_th21 find v(fine_th21) at=150n
meas tran settle_fine_th20 find v(fine_th20) at=150n
meas tran settle_fine_th19 find v(fine_th19) at=150n
meas tran settle_fine_th18 find v(fine_th18) at=150n
meas tran settle_fine_th17 find v(fine_th17) at=150n
meas tran settle_fine_th16 find v(fine_th16) at=150n
meas tran settle_fine_th15 find v(fine_th15) at=150n
meas tran settle_fine_th14 find v(fine_th14) at=150n
meas tran settle_fine_th13 find v(fine_th13) at=150n
meas tran settle_fine_th12 find v(fine_th12) at=150n
meas tran settle_fine_th11 find v(fine_th11) at=150n
meas tran settle_fine_th10 find v(fine_th10) at=150n
meas tran settle_fine_th9 find v(fine_th9) at=150n
meas tran settle_fine_th8 find v(fine_th8) at=150n
meas tran settle_fine_th7 find v(fine_th7) at=150n
meas tran settle_fine_th6 find v(fine_th6) at=150n
meas tran settle_fine_th5 find v(fine_th5) at=150n
meas tran settle_fine_th4 find v(fine_th4) at=150n
meas tran settle_fine_th3 find v(fine_th3) at=150n
meas tran settle_fine_th2 find v(fine_th2) at=150n
meas tran settle_fine_th1 find v(fine_th1) at=150n
meas tran settle_fine_th0 find v(fine_th0) at=150n
meas tran track_bias_pd find v(bias_pd) at=391n
meas tran track_dco_en find v(dco_en) at=391n
meas tran track_cnt_clr find v(cnt_clr) at=391n
meas tran track_cnt_en find v(cnt_en) at=391n
meas tran track_restart find v(restart) at=391n
meas tran track_p2 find v(p2) at=391n
meas tran track_p1 find v(p1) at=391n
meas tran track_p0 find v(p0) at=391n
meas tran track_coarse5 find v(coarse5) at=391n
meas tran track_coarse4 find v(coarse4) at=391n
meas tran track_coarse3 find v(coarse3) at=391n
meas tran track_coarse2 find v(coarse2) at=391n
meas tran track_coarse1 find v(coarse1) at=391n
meas tran track_coarse0 find v(coarse0) at=391n
meas tran track_fine_th30 find v(fine_th30) at=391n
meas tran track_fine_th29 find v(fine_th29) at=391n
meas tran track_fine_th28 find v(fine_th28) at=391n
meas tran track_fine_th27 find v(fine_th27) at=391n
meas tran track_fine_th26 find v(fine_th26) at=391n
meas tran track_fine_th25 find v(fine_th25) at=391n
meas tran track_fine_th24 find v(fine_th24) at=391n
meas tran track_fine_th23 find v(fine_th23) at=391n
meas tran track_fine_th22 find v(fine_th22) at=391n
meas tran track_fine_th21 find v(fine_th21) at=391n
meas tran track_fine_th20 find v(fine_th20) at=391n
meas tran track_fine_th19 find v(fine_th19) at=391n
meas tran track_fine_th18 find v(fine_th18) at=391n
meas tran track_fine_th17 find v(fine_th17) at=391n
meas tran track_fine_th16 find v(fine_th16) at=391n
meas tran track_fine_th15 find v(fine_th15) at=391n
meas tran track_fine_th14 find v(fine_th14) at=391n
meas tran track_fine_th13 find v(fine_th13) at=391n
meas tran track_fine_th12 find v(fine_th12) at=391n
meas tran track_fine_th11 find v(fine_th11) at=391n
meas tran track_fine_th10 find v(fine_th10) at=391n
meas tran track_fine_th9 find v(fine_th9) at=391n
meas tran track_fine_th8 find v(fine_th8) at=391n
meas tran track_fine_th7 find v(fine_th7) at=391n
meas tran track_fine_th6 find v(fine_th6) at=391n
meas tran track_fine_th5 find v(fine_th5) at=391n
meas tran track_fine_th4 find v(fine_th4) at=391n
meas tran track_fine_th3 find v(fine_th3) at=391n
meas tran track_fine_th2 find v(fine_th2) at=391n
meas tran track_fine_th1 find v(fine_th1) at=391n
meas tran track_fine_th0 find v(fine_th0) at=391n
meas tran restart_rise when v(restart)=0.9 rise=1
meas tran restart_fall when v(restart)=0.9 fall=1
meas tran restart_area integ v(restart) from=0 to=400n
quit
.endc

.end
