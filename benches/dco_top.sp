* dco_top: bias and core at band 63, fine 31, sub 0, with cring added on each ring node

.param cring=0

* SUPPLIES
Vdda vdda 0 {vdd}
Rpd pd 0 1k
Ren en vdda 1k

* DEVICES UNDER TEST
Xbias vdda 0 pd iref beta_bias
Xdco vdda 0 pd iref en c5 c4 c3 c2 c1 c0 f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18 f17 f16
+ f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 s2 s1 s0 clk dco_core
Cw_iref iref 0 10f

* CODES
* Every coarse and fine line high and the sub-LSB lines low, each behind 1 kOhm as in the dco bench
Rc5 c5 vdda 1k
Rc4 c4 vdda 1k
Rc3 c3 vdda 1k
Rc2 c2 vdda 1k
Rc1 c1 vdda 1k
Rc0 c0 vdda 1k
Rf30 f30 vdda 1k
Rf29 f29 vdda 1k
Rf28 f28 vdda 1k
Rf27 f27 vdda 1k
Rf26 f26 vdda 1k
Rf25 f25 vdda 1k
Rf24 f24 vdda 1k
Rf23 f23 vdda 1k
Rf22 f22 vdda 1k
Rf21 f21 vdda 1k
Rf20 f20 vdda 1k
Rf19 f19 vdda 1k
Rf18 f18 vdda 1k
Rf17 f17 vdda 1k
Rf16 f16 vdda 1k
Rf15 f15 vdda 1k
Rf14 f14 vdda 1k
Rf13 f13 vdda 1k
Rf12 f12 vdda 1k
Rf11 f11 vdda 1k
Rf10 f10 vdda 1k
Rf9 f9 vdda 1k
Rf8 f8 vdda 1k
Rf7 f7 vdda 1k
Rf6 f6 vdda 1k
Rf5 f5 vdda 1k
Rf4 f4 vdda 1k
Rf3 f3 vdda 1k
Rf2 f2 vdda 1k
Rf1 f1 vdda 1k
Rf0 f0 vdda 1k
Rs2 s2 0 1k
Rs1 s1 0 1k
Rs0 s0 0 1k

* CLOCK LOAD
* The dco bench's capacitors for the fanout
Cw_clk clk 0 10f
Cdivider clk 0 3.2f
Cedge_counter clk 0 7.4f
Cretimer clk 0 3f
Coutput_buffer clk 0 6f

* RING LOAD
* Wire capacitance that drawing adds to each ring node; 0 for a drawn core
Cring1 xdco.n1 0 {cring}
Cring2 xdco.n2 0 {cring}
Cring3 xdco.n3 0 {cring}

.save v(clk) v(vdda)
* Start the ring from a known state rather than its metastable point.
.ic v(xdco.n1)=0
* 1 TOhm from every node keeps Newton steps on the gate-line filter's inner nodes in range at
* ss and -40 C; it moves the filtered line by about 10 uV.
.options klu rshunt=1e12

.control
* PERIOD
* A first run to 30 ns gives the period from 8 periods after 14 ns.
tran 6.5p 30n 0 6.5p
let vhalf = 0.5 * v(vdda)[length(v(vdda)) - 1]
meas tran ta when v(clk)=$&vhalf rise=1 td=14n
meas tran tb when v(clk)=$&vhalf rise=9 td=14n
let period = (tb - ta) / 8

* COUNT
* The counted run repeats the start at a step of period / (n + 0.382), n at least 50, so
* the edges walk across the time grid instead of locking to it.
let steps = floor(period / 6.5p)
if steps < 50
  let steps = 50
end
let tstep = period / (steps + 0.382)
let tstop = 20n + 42 * period
set half = "$&vhalf"
set step = "$&tstep"
set stop = "$&tstop"
tran $step $stop 0 $step
meas tran t0 when v(clk)=$half rise=1 td=20n
meas tran t40 when v(clk)=$half rise=41 td=20n
let f_high_ghz = 40 / (t40 - t0) / 1g
echo f_high_ghz = $&f_high_ghz
.endc

.end
