* edge_counter: a 320 ns window at 800 MHz and a 64 ns window at 3 GHz

.param per = 1.25n
.param width = 320n
.param ton = {40.5 * per}
.param edge = 40p

* SUPPLIES
Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}

* STIMULUS
Vclk clk_src 0 pulse(0 {vdd} 0 {edge} {edge} {per / 2 - edge} {per})
Xclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
Ven en_src 0 pwl(0 0 {ton} 0 {ton + edge} {vdd} {ton + width} {vdd} {ton + width + edge} 0)
Xen en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Vclr clr_src 0 pwl(0 0 4n 0 {4n + edge} {vdd} 9n {vdd} {9n + edge} 0)
Xclr clr_src 0 0 vdd vdd clr sky130_fd_sc_hd__buf_2
Cw_clk clk 0 5f
Cw_en en 0 3f
Cw_clr clr 0 3f

* DEVICE UNDER TEST
Xdut vdut 0 clk en clr c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 edge_counter

* LOGIC INPUT PINS
Xl0 c0 0 0 vdd vdd l0 sky130_fd_sc_hd__buf_1
Xl1 c1 0 0 vdd vdd l1 sky130_fd_sc_hd__buf_1
Xl2 c2 0 0 vdd vdd l2 sky130_fd_sc_hd__buf_1
Xl3 c3 0 0 vdd vdd l3 sky130_fd_sc_hd__buf_1
Xl4 c4 0 0 vdd vdd l4 sky130_fd_sc_hd__buf_1
Xl5 c5 0 0 vdd vdd l5 sky130_fd_sc_hd__buf_1
Xl6 c6 0 0 vdd vdd l6 sky130_fd_sc_hd__buf_1
Xl7 c7 0 0 vdd vdd l7 sky130_fd_sc_hd__buf_1
Xl8 c8 0 0 vdd vdd l8 sky130_fd_sc_hd__buf_1
Xl9 c9 0 0 vdd vdd l9 sky130_fd_sc_hd__buf_1

.control
set num_threads=1
set failed = 0

* WINDOW AT N = 8
tran 25p 772n
let half = mean(v(vdd)) / 2
let toff = 40.5 * 1.25n + 320n
let reads = vector(22)
let index = 0
while index < 22
  let tread = toff + 0.5n * (index + 1)
  if index = 20
    let tread = toff + 30n
  end
  if index = 21
    let tread = toff + 400n
  end
  let count = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9
    let level = -100
    meas tran level find v(c$bit) at=$&tread > /dev/null
    if level < -50
      set failed = 1
    end
    if level > half
      let count = count + weight
    end
    let weight = 2 * weight
  end
  let reads[index] = count
  let index = index + 1
end
let settle_ns = 0.5
let index = 0
while index < 20
  if reads[index] <> reads[20]
    let settle_ns = 0.5 * (index + 2)
  end
  let index = index + 1
end
let error_30 = abs(reads[20] - 256)
let error_400 = abs(reads[21] - 256)
let count_err = error_30
if error_400 > error_30
  let count_err = error_400
end
let gated = 1
let tgate1 = toff + 5n
let tgate2 = toff + 400n
meas tran gated avg i(Vdut) from=$&tgate1 to=$&tgate2 > /dev/null
let gated_uw = -1e6 * gated * 2 * half
if gated > 0.5
  set failed = 1
end
set count_err = "$&count_err"
set settle_ns = "$&settle_ns"
set gated_uw = "$&gated_uw"
let count_late = reads[21]
set count_late = "$&count_late"

* WINDOW AT 3 GHZ
alterparam per = 0.333333333n
alterparam width = 64n
reset
tran 6.6p 120n
let half = mean(v(vdd)) / 2
let toff = 40.5 * 0.333333333n + 64n
let tread = toff + 30n
let count = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9
  let level = -100
  meas tran level find v(c$bit) at=$&tread > /dev/null
  if level < -50
    set failed = 1
  end
  if level > half
    let count = count + weight
  end
  let weight = 2 * weight
end
let count_fast_err = abs(count - 192)

if $failed > 0
  echo "edge_counter: a count read did not run"
  quit 1
end
echo "count_err = $count_err"
echo "count_fast_err = $&count_fast_err"
echo "settle_ns = $settle_ns"
echo "gated_uw = $gated_uw"
echo "count_late = $count_late"
.endc
.end
