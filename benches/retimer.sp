Retimer delay from ref to ckr over every clk phase
.include $ROOT/build/cells/retimer.spice

.param vdd=1.8
.param ref_period=4n edges=14

* SUPPLIES
V800 vdd800 0 {vdd}
V1200 vdd1200 0 {vdd}
Vdrive vdrive 0 {vdd}

* One instance for each DCO frequency. The reference runs 1/12 of a clk
* period slow, so its edges walk once across the clk period.
.subckt clock_case vsup vdrive ref ckr period=1n
Vclk clk_source 0 pulse(0 {vdd} 0 40p 40p {period/2-40p} {period})
Xclk_drive clk_source 0 0 vdrive vdrive clk sky130_fd_sc_hd__clkbuf_4
Vref ref_source 0 pulse(0 {vdd} 5n 100p 100p {ref_period/2-100p} {ref_period+period/12})
Xref_drive ref_source 0 0 vdrive vdrive ref sky130_fd_sc_hd__clkbuf_4
Xdut vsup 0 ref clk ckr retimer
* CLOCK TREE
Xtree1 ckr 0 0 vdrive vdrive tree1 sky130_fd_sc_hd__clkbuf_16
Xtree2 ckr 0 0 vdrive vdrive tree2 sky130_fd_sc_hd__clkbuf_16
Cw_ckr ckr 0 5f
.ends

X800 vdd800 vdrive ref800 ckr800 clock_case period=1.25n
X1200 vdd1200 vdrive ref1200 ckr1200 clock_case period=0.8333333n

.tran 20p {5n+edges*(ref_period+0.2n)}

.csparam edges={edges}
.csparam supply={vdd}
.csparam ref_period={ref_period}

.control
set num_threads=1
run
let half = supply/2

* Worst delays over the walk of phases, in clk periods. Edges before 4 ns
* are skipped, because the flops power up in any state.
foreach case 800 1200
  let period = 1e-6/$case
  let shortest = 1e9
  let longest = -1e9
  let edge = 2
  while edge <= edges - 1
    let edge_delay = -1
    meas tran edge_delay trig v(ref$case) val=$&half td=4n rise=$&edge targ v(ckr$case) val=$&half td=4n rise=$&edge
    if edge_delay < 0
      echo retimer: no ckr edge for ref edge $&edge at $case MHz
      quit 1
    end
    let cycles = edge_delay/period
    if cycles < shortest
      let shortest = cycles
    end
    if cycles > longest
      let longest = cycles
    end
    let edge = edge + 1
  end
  echo ckr_delay_min_$case = $&shortest
  echo ckr_delay_max_$case = $&longest
end

* Power at 1.2 GHz
let start_time = 5e-9 + ref_period
let stop_time = 5e-9 + (edges - 2)*ref_period
meas tran supply_current avg i(V1200) from=$&start_time to=$&stop_time
let power = -supply_current*supply*1e3
echo retimer_power_mw = $&power
.endc
.end
