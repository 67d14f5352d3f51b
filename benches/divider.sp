* divider: ratios 8 to 15 with a restart in each at 1.2 GHz, then every ratio at 3 GHz

.param per = {1 / 1.2g}
.param segment = {80 * per}
.param edge = 40p
.param hold = {per / 2 - edge}

* SUPPLIES
Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}

* STIMULUS
* p counts up one ratio per segment, and restart rises at mid-segment, half a clock period off the clock edges.
Vclk clk_src 0 pulse(0 {vdd} 0 {edge} {edge} {hold} {per})
Xclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
Vp0 p0_src 0 pulse(0 {vdd} {segment} {edge} {edge} {segment - edge} {2 * segment})
Vp1 p1_src 0 pulse(0 {vdd} {2 * segment} {edge} {edge} {2 * segment - edge} {4 * segment})
Vp2 p2_src 0 pulse(0 {vdd} {4 * segment} {edge} {edge} {4 * segment - edge} {8 * segment})
Vrs rs_src 0 pulse(0 {restart_level} {segment / 2 + per / 2} {edge} {edge} 10n {segment})
Xp0 p0_src 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_2
Xp1 p1_src 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2
Xp2 p2_src 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2
Xrs rs_src 0 0 vdd vdd restart sky130_fd_sc_hd__buf_2
Cw_clk clk 0 5f
Cw_restart restart 0 3f

* DEVICE UNDER TEST
Xdut vdut 0 clk p2 p1 p0 restart fb divider

* LOAD
* the watchdog divider and the clock pins of the TDC flops
Xwatchdog vdd 0 fb wdclk watchdog_divider
Cw_fb fb 0 8f

.param restart_level = {vdd}

.control
set num_threads=1

* RATIOS AND RESTARTS AT 1.2 GHZ
tran 16.6p 535n
let supply = 1
meas tran supply avg i(Vdut) from=5n to=535n > /dev/null
if supply > 0
  echo "divider: the supply measure did not run"
  quit 1
end
let power_mw = -1e3 * supply * mean(v(vdd))
echo "power_mw = $&power_mw"
wrdata divider_main.txt v(vdd) v(clk) v(fb) v(p2) v(p1) v(p0) v(restart)

* EVERY RATIO AT 3 GHZ
alterparam per = 0.333333333n
alterparam segment = 16n
alterparam hold = 0.126666667n
alterparam restart_level = 0
reset
tran 6.6p 128n
wrdata divider_fast.txt v(vdd) v(clk) v(fb) v(p2) v(p1) v(p0) v(restart)
.endc
.end
