Output buffer edges, duty and power at 1.2 GHz
.include $ROOT/build/cells/output_buffer.spice

.param vdd=1.8
.param period=833.33p sharp=30p slow=200p

* SUPPLIES
Vsharp vdd_sharp 0 {vdd}
Vslow vdd_slow 0 {vdd}

* INPUTS
* Both inputs are exactly 50% at mid-supply, behind the DCO buffer's output
* resistance, so any duty error at out is the buffer's own.
Vin_sharp source_sharp 0 pulse(0 {vdd} 0 {sharp} {sharp} {period/2-sharp} {period})
Rin_sharp source_sharp in_sharp 1k
Vin_slow source_slow 0 pulse(0 {vdd} 0 {slow} {slow} {period/2-slow} {period})
Rin_slow source_slow in_slow 1k

Xsharp vdd_sharp 0 in_sharp out_sharp output_buffer
Xslow vdd_slow 0 in_slow out_slow output_buffer

* PAD LOAD
Cload_sharp out_sharp 0 200f
Cload_slow out_slow 0 200f

.tran 1p 12n

.csparam period={period}
.csparam supply={vdd}

.control
set num_threads=1
run
let low = 0.2*supply
let high = 0.8*supply
let half = 0.5*supply

* Cycles 8 and on, once the start-up has settled
foreach case sharp slow
  meas tran rise_$case trig v(out_$case) val=$&low rise=8 targ v(out_$case) val=$&high rise=8
  meas tran fall_$case trig v(out_$case) val=$&high fall=8 targ v(out_$case) val=$&low fall=8
  meas tran high_$case trig v(out_$case) val=$&half rise=8 targ v(out_$case) val=$&half fall=8
  meas tran input_high_$case trig v(in_$case) val=$&half rise=8 targ v(in_$case) val=$&half fall=8
end

let rise = 1e12*max(rise_sharp, rise_slow)
let fall = 1e12*max(fall_sharp, fall_slow)
let duty_sharp = 100*high_sharp/period
let duty_slow = 100*high_slow/period
let duty = duty_sharp
if abs(duty_slow - 50) > abs(duty_sharp - 50)
  let duty = duty_slow
end
let input_duty = 100*input_high_slow/period
echo rise_ps = $&rise
echo fall_ps = $&fall
echo duty_pct = $&duty
echo duty_sharp_pct = $&duty_sharp
echo duty_slow_pct = $&duty_slow
echo input_duty_pct = $&input_duty

* Power from the sharp case, over four whole periods
let start_time = 8*period
let stop_time = 12*period
meas tran supply_current avg i(Vsharp) from=$&start_time to=$&stop_time
let power = -supply_current*supply*1e3
echo buffer_power_mw = $&power
.endc
.end
