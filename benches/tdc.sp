TDC transfer sweep, fb stepped against ref
.include $ROOT/build/cells/tdc.spice

.param vdd=1.8
.param period=1.8n step=8p start=20p count=83

* SUPPLIES
Vdd vdd 0 {vdd}
Vdrive vdrive 0 {vdd}

* REFERENCE
Vref ref_source 0 pulse(0 {vdd} 1n 60p 60p {period/2-60p} {period})
Xref_drive ref_source 0 0 vdrive vdrive ref sky130_fd_sc_hd__clkbuf_4

* FEEDBACK
* The first pulse lands late enough to set all 16 bits, so the first step of
* the train clears them all and the bench sees q fall as well as rise. The
* walk ends at 676 ps, past the last transition at ss and 125 C (about 620 ps),
* and the 1.8 ns period keeps the falling reference edge out of the lines
* until then.
Vfb_train fb_train 0 pulse(0 {vdd} {1n+period+start} 60p 60p 400p {period+step})
Vfb_first fb_source fb_train pwl(0 0 {1n+0.84n} 0 {1n+0.90n} {vdd} {1n+1.30n} {vdd} {1n+1.36n} 0)
Xfb_drive fb_source 0 0 vdrive vdrive fb sky130_fd_sc_hd__clkbuf_4

Xdut vdd 0 ref fb q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 tdc

* LOGIC INPUTS
Xload0 q0 0 0 vdrive vdrive load0 sky130_fd_sc_hd__inv_1
Xload1 q1 0 0 vdrive vdrive load1 sky130_fd_sc_hd__inv_1
Xload2 q2 0 0 vdrive vdrive load2 sky130_fd_sc_hd__inv_1
Xload3 q3 0 0 vdrive vdrive load3 sky130_fd_sc_hd__inv_1
Xload4 q4 0 0 vdrive vdrive load4 sky130_fd_sc_hd__inv_1
Xload5 q5 0 0 vdrive vdrive load5 sky130_fd_sc_hd__inv_1
Xload6 q6 0 0 vdrive vdrive load6 sky130_fd_sc_hd__inv_1
Xload7 q7 0 0 vdrive vdrive load7 sky130_fd_sc_hd__inv_1
Xload8 q8 0 0 vdrive vdrive load8 sky130_fd_sc_hd__inv_1
Xload9 q9 0 0 vdrive vdrive load9 sky130_fd_sc_hd__inv_1
Xload10 q10 0 0 vdrive vdrive load10 sky130_fd_sc_hd__inv_1
Xload11 q11 0 0 vdrive vdrive load11 sky130_fd_sc_hd__inv_1
Xload12 q12 0 0 vdrive vdrive load12 sky130_fd_sc_hd__inv_1
Xload13 q13 0 0 vdrive vdrive load13 sky130_fd_sc_hd__inv_1
Xload14 q14 0 0 vdrive vdrive load14 sky130_fd_sc_hd__inv_1
Xload15 q15 0 0 vdrive vdrive load15 sky130_fd_sc_hd__inv_1

* The 10 ps step limit keeps the timing right. With the default tolerances
* the slow corner's transitions land 30 to 45 ps late.
.tran 10p {1n+(count+1)*period}

.csparam period={period}
.csparam count={count}
.csparam supply={vdd}

.control
set num_threads=1
run

* Energy of one reference cycle, scaled to a 100 MHz reference
let start_time = 1e-9 + period
let stop_time = 1e-9 + (count - 1)*period
meas tran supply_current avg i(Vdd) from=$&start_time to=$&stop_time
let power = -supply_current*supply*period/10n*1e3
echo tdc_power_mw = $&power
option numdgt=9
wrdata tdc_sweep.txt v(ref) v(fb) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
