* dco: bias and core at the end bands of every carry class, the band at 1.2 GHz and the sub-LSB cells

* SUPPLIES
Vdda vdda 0 {vdd}
Vpd pd_src 0 0
Rpd pd_src pd 1k
Ven en_src 0 {vdd}
Ren en_src en 1k

* DEVICES UNDER TEST
Xbias vdda 0 pd iref beta_bias
Xdco vdda 0 pd iref en coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 sub2 sub1 sub0 clk dco_core
Cw_iref iref 0 10f

* CLOCK LOAD
* Capacitors stand in for the fanout: the clock-pin charge over the swing of the divider
* (3.2 fF) and edge counter (7.4 fF) netlists at 1.2 GHz, and estimates for the retimer and
* output buffer. The real divider and counter moved the frequency by 0.05% at six times the CPU.
Cw_clk clk 0 10f
Cdivider clk 0 3.2f
Cedge_counter clk 0 7.4f
Cretimer clk 0 3f
Coutput_buffer clk 0 6f

* CODES
* A 0-to-1 setting per line, scaled to vdd behind 1 kOhm. The fine cells are driven in
* three groups, so the fine code is 0, 15, 16 or 31.
Vset_coarse0 set_coarse0 0 pwl(0 0)
Ecoarse0 coarse0_src 0 set_coarse0 0 {vdd}
Rcoarse0 coarse0_src coarse0 1k
Vset_coarse1 set_coarse1 0 pwl(0 0)
Ecoarse1 coarse1_src 0 set_coarse1 0 {vdd}
Rcoarse1 coarse1_src coarse1 1k
Vset_coarse2 set_coarse2 0 pwl(0 0)
Ecoarse2 coarse2_src 0 set_coarse2 0 {vdd}
Rcoarse2 coarse2_src coarse2 1k
Vset_coarse3 set_coarse3 0 pwl(0 0)
Ecoarse3 coarse3_src 0 set_coarse3 0 {vdd}
Rcoarse3 coarse3_src coarse3 1k
Vset_coarse4 set_coarse4 0 pwl(0 0)
Ecoarse4 coarse4_src 0 set_coarse4 0 {vdd}
Rcoarse4 coarse4_src coarse4 1k
Vset_coarse5 set_coarse5 0 pwl(0 0)
Ecoarse5 coarse5_src 0 set_coarse5 0 {vdd}
Rcoarse5 coarse5_src coarse5 1k

* fine_th[0] to [14]
Vset_fine_low set_fine_low 0 pwl(0 0)
Efine_low fine_low_src 0 set_fine_low 0 {vdd}
Rfine0 fine_low_src fine0 1k
Rfine1 fine_low_src fine1 1k
Rfine2 fine_low_src fine2 1k
Rfine3 fine_low_src fine3 1k
Rfine4 fine_low_src fine4 1k
Rfine5 fine_low_src fine5 1k
Rfine6 fine_low_src fine6 1k
Rfine7 fine_low_src fine7 1k
Rfine8 fine_low_src fine8 1k
Rfine9 fine_low_src fine9 1k
Rfine10 fine_low_src fine10 1k
Rfine11 fine_low_src fine11 1k
Rfine12 fine_low_src fine12 1k
Rfine13 fine_low_src fine13 1k
Rfine14 fine_low_src fine14 1k
Vset_fine15 set_fine15 0 pwl(0 0)
Efine15 fine15_src 0 set_fine15 0 {vdd}
Rfine15 fine15_src fine15 1k
* fine_th[16] to [30]
Vset_fine_high set_fine_high 0 pwl(0 0)
Efine_high fine_high_src 0 set_fine_high 0 {vdd}
Rfine16 fine_high_src fine16 1k
Rfine17 fine_high_src fine17 1k
Rfine18 fine_high_src fine18 1k
Rfine19 fine_high_src fine19 1k
Rfine20 fine_high_src fine20 1k
Rfine21 fine_high_src fine21 1k
Rfine22 fine_high_src fine22 1k
Rfine23 fine_high_src fine23 1k
Rfine24 fine_high_src fine24 1k
Rfine25 fine_high_src fine25 1k
Rfine26 fine_high_src fine26 1k
Rfine27 fine_high_src fine27 1k
Rfine28 fine_high_src fine28 1k
Rfine29 fine_high_src fine29 1k
Rfine30 fine_high_src fine30 1k

Vset_sub0 set_sub0 0 pwl(0 0)
Esub0 sub0_src 0 set_sub0 0 {vdd}
Rsub0 sub0_src sub0 1k
Vset_sub1 set_sub1 0 pwl(0 0)
Esub1 sub1_src 0 set_sub1 0 {vdd}
Rsub1 sub1_src sub1 1k
Vset_sub2 set_sub2 0 pwl(0 0)
Esub2 sub2_src 0 set_sub2 0 {vdd}
Rsub2 sub2_src sub2 1k

* WINDOW MARKER
* High while the clock is counted. The post script reads each window's code from the lines.
Vmark mark 0 pwl(0 0)

.save v(clk) i(Vdda) v(mark) v(coarse5) v(coarse4) v(coarse3) v(coarse2) v(coarse1) v(coarse0)
+ v(fine0) v(fine15) v(fine16) v(sub2) v(sub1) v(sub0) v(vdda)

* Start the ring from a known state rather than its metastable point.
.ic v(xdco.n1)=0
* 1 TOhm from every node keeps Newton steps on the gate-line filter's inner nodes in range at
* ss and -40 C; it moves the filtered line by about 10 uV.
.options klu rshunt=1e12
* ngspice sizes its vectors by the stop time over the first value, and steps at the last
.param run_step=10p
.tran 1n 2u 0 {run_step}

.control
* ten digits in the run files
set numdgt=10

* RUNS
* Each run is a transient from its own operating point, on a step that gives every window
* 50 steps a period or more. Run a holds band 0, the sub-LSB cells and classes 0 and 1, run m
* classes 3 and 7 and the search for the band at 1.2 GHz, run b classes 15 to 62 and band 63
* at fine 31. A class is the bands b whose step to b+1 carries into the same coarse bit, and
* its end bands are measured at (b,0), (b,31) and (b+1,0).
compose bands_a values 0 1
compose bands_m values 3 7
compose bands_b values 15 31 47 55 59 61 62
* The short run reads the fastest code up to 3% slow, from its start and its coarse step.
let steps_a_period = 54.3
let probe_step = 16.3p

* WINDOWS
let target = 1.2G
let periods = 3
let sub_periods = 12
let settle = 3n
let jump_settle = 10n
let min_window = 4n
let start_a = 20n
let start_m = 20n
let start_b = 30n
let edge = 80p

* frequencies at fine 0 and 31 by band, and what is queued
let f_fine0 = vector(64) * 0
let f_fine31 = vector(64) * 0
let queued0 = vector(64) * 0
let queued31 = vector(64) * 0
let levels = vector(12) * 0
let old = vector(12) * 0
let queue_band = vector(160) * 0
let queue_fine = vector(160) * 0
let queue_sub = vector(160) * 0
let queue_settle = vector(160) * 0
* Vectors made after the first transient belong to its plot and vanish with the next one,
* so every working value is made here.
let bands = bands_a
let count = 0
let last_band = 0
let index = 0
let class = 0
let part = 0
let band = 0
let fine = 0
let sub = 0
let fresh = 0
let step = 0
let tper = 0
let vhalf = 0
let edge_a = 0
let edge_b = 0
let position = 0
let searching = 0
let tries = 0
let bit = 0
let line = 0
let level = 0
let before = 0
let tcount = 0
let tmark = 0
let tend = 0
let tstep = 0
let tedge = 0
let tlen = 0
let counted = 0
let nearest = 0
let distance = 0
let candidate = 0
let middle = 0
let low = 0
let high = 0
let place = 0
let jump_to = 0
let probe_band = 0
let probe_fine = 0
let floor_hz = 0
let fastest = 0
let probe_len = 0

let pass = 0
while pass < 3

  * QUEUE
  let queue_band = queue_band * 0
  let queue_fine = queue_fine * 0
  let queue_sub = queue_sub * 0
  let queue_settle = queue_settle * 0
  let count = 0
  if pass = 0
    let bands = bands_a
    let queue_band[1] = 1
    let queue_band[2] = 1
    let queue_band[3] = 1
    let queue_band[4] = 1
    let queue_band[5] = 1
    let queue_band[6] = 1
    let queue_fine[1] = 15
    let queue_fine[2] = 15
    let queue_fine[3] = 15
    let queue_fine[4] = 15
    let queue_fine[5] = 15
    let queue_fine[6] = 16
    let queue_sub[2] = 4
    let queue_sub[3] = 2
    let queue_sub[4] = 1
    let queue_sub[5] = 7
    let queue_settle = queue_settle + settle
    * the first sub-LSB code more than doubles the current of band 0 at fine 0
    let queue_settle[1] = jump_settle
    let queued0[0] = 1
    let count = 7
  end
  if pass = 1
    let bands = bands_m
  end
  if pass = 2
    let bands = bands_b
  end
  let last_band = queue_band[0]
  let index = 0
  while index < length(bands)
    let class = bands[index]
    let part = 0
    while part < 3
      let band = class + floor(part / 2)
      let fine = 31 * (part eq 1)
      let fresh = 1
      if (fine = 0) & (queued0[band] = 1)
        let fresh = 0
      end
      if (fine = 31) & (queued31[band] = 1)
        let fresh = 0
      end
      if (band < 64) & (fresh = 1)
        let queue_band[$&count] = band
        let queue_fine[$&count] = fine
        let queue_settle[$&count] = settle
        if (count > 0) & (abs(band - last_band) > 1)
          let queue_settle[$&count] = jump_settle
        end
        if fine = 0
          let queued0[$&band] = 1
        else
          let queued31[$&band] = 1
        end
        let last_band = band
        let count = count + 1
      end
      let part = part + 1
    end
    let index = index + 1
  end
  if pass = 2
    let queue_band[$&count] = 63
    let queue_fine[$&count] = 31
    let queue_settle[$&count] = settle
    if abs(63 - last_band) > 1
      let queue_settle[$&count] = jump_settle
    end
    let queued31[63] = 1
    let count = count + 1
  end

  * PROBE CODE
  * The step of each run comes from a short transient at its fastest code: the top of its last
  * class, or for run m 15% above the target where that is faster, for the search.
  let probe_band = bands[length(bands) - 1]
  let probe_fine = 31
  * At ss and -40 C the ring's second rise came 4.2 ns (run a) and 5.2 ns (run m) into the
  * short run, so each lasts about twice as long as its fourth rise there.
  let floor_hz = 0
  let tper = 7n
  let probe_len = 20n
  if pass = 1
    let floor_hz = 1.15 * target
    let tper = 1 / f_fine0[2]
    let probe_len = 14n
  end
  if pass = 2
    let probe_band = 63
    let tper = 1 / f_fine0[8]
    let probe_len = 10n
  end

  * WINDOW LOOP
  let position = -1
  let searching = pass eq 1
  let tries = 0
  while position < count
    if position < 0
      let band = probe_band
      let fine = probe_fine
      let sub = 0
    else
      let band = queue_band[position]
      let fine = queue_fine[position]
      let sub = queue_sub[position]
    end

    * code levels: coarse[0] to [5], the three fine groups and fine_sub[0] to [2]
    let bit = 0
    while bit < 6
      let levels[$&bit] = floor(band / 2^bit) - 2 * floor(band / 2^(bit + 1))
      let bit = bit + 1
    end
    let levels[6] = fine ge 15
    let levels[7] = fine ge 16
    let levels[8] = fine ge 31
    let levels[9] = sub - 2 * floor(sub / 2)
    let levels[10] = floor(sub / 2) - 2 * floor(sub / 4)
    let levels[11] = floor(sub / 4)

    if position < 1
      * from the operating point at this code, with the deck's own transient on the run's step
      if position < 0
        alterparam run_step = $&probe_step
        let tcount = 0
        let tend = probe_len
      else
        alterparam run_step = $&step
        let tcount = start_a
        if pass = 1
          let tcount = start_m
        end
        if pass = 2
          let tcount = start_b
        end
        let tend = tcount + (periods + 2) * tper
      end
      let tmark = tcount + edge
      reset
      let line = 0
      foreach name coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine_low fine15 fine_high sub0 sub1 sub2
        let level = levels[line]
        alter @vset_{$name}[pwl] = [ 0 $&level ]
        let line = line + 1
      end
      if position < 0
        alter @vmark[pwl] = [ 0 0 ]
      else
        alter @vmark[pwl] = [ 0 0 $&tcount 0 $&tmark 1 ]
      end
      * delete all drops the deck's .save as well, and a run then keeps every node
      delete all
      save v(clk) i(Vdda) v(mark) v(coarse5) v(coarse4) v(coarse3) v(coarse2) v(coarse1) v(coarse0) v(fine0) v(fine15) v(fine16) v(sub2) v(sub1) v(sub0) v(vdda)
      stop when time > $&tend
      run
      let vhalf = 0.5 * v(vdda)[0]
    end

    if position < 0
      * two periods after the first
      let edge_a = 0
      let edge_b = 0
      meas tran edge_a when v(clk)=$&vhalf rise=2
      meas tran edge_b when v(clk)=$&vhalf rise=4
      let fastest = 2 / (edge_b - edge_a)
      if fastest < floor_hz
        let fastest = floor_hz
      end
      let step = 1 / (steps_a_period * fastest)
    end

    if position > 0
      * the run stops at the first time point past tend, so the step starts there
      let tstep = time[length(time) - 1]
      let tedge = tstep + edge
      let tcount = tstep + queue_settle[position]
      let tmark = tcount + edge
      let line = 0
      foreach name coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine_low fine15 fine_high sub0 sub1 sub2
        let level = levels[line]
        let before = old[line]
        alter @vset_{$name}[pwl] = [ 0 $&before $&tstep $&before $&tedge $&level ]
        let line = line + 1
      end
      alter @vmark[pwl] = [ 0 1 $&tstep 1 $&tedge 0 $&tcount 0 $&tmark 1 ]
      * a lower band runs slower than the period last measured
      if band < queue_band[position - 1]
        let tper = 1.5 * tper
      end
      let counted = periods
      if fine = 15
        let counted = sub_periods
      end
      if (fine = 16) & (sub = 0)
        let counted = sub_periods
      end
      let tlen = (counted + 2) * tper
      if tlen < min_window
        let tlen = min_window
      end
      let tend = tcount + tlen
      delete all
      stop when time > $&tend
      resume
    end
    let old = levels

    * a failed meas keeps its old value, so both start at zero and a bad period keeps the last
    if position >= 0
      let edge_a = 0
      let edge_b = 0
      meas tran edge_a when v(clk)=$&vhalf rise=1 td=$&tcount
      meas tran edge_b when v(clk)=$&vhalf rise=3 td=$&tcount
      if (edge_b - edge_a > 0.1n) & (edge_b - edge_a < 14n)
        let tper = (edge_b - edge_a) / 2
      end
      if (sub = 0) & (fine = 0)
        let f_fine0[$&band] = 1 / tper
      end
      if (sub = 0) & (fine = 31)
        let f_fine31[$&band] = 1 / tper
      end
    end
    let position = position + 1

    * BAND AT 1.2 GHZ
    * Once run m's classes are done, step from the measured band whose middle lies nearest
    * the target by the target's place in its fine range (a band moves about 16 codes),
    * then add the neighbour on the side of the target.
    if (position = count) & (searching = 1)
      let nearest = -1
      let distance = 1e12
      let candidate = 0
      while candidate < 64
        if (f_fine0[candidate] > 0) & (f_fine31[candidate] > 0)
          let middle = 0.5 * (f_fine0[candidate] + f_fine31[candidate])
          if abs(middle - target) < distance
            let distance = abs(middle - target)
            let nearest = candidate
          end
        end
        let candidate = candidate + 1
      end
      let low = f_fine0[nearest]
      let high = f_fine31[nearest]
      let place = 31 * (target - low) / (high - low)
      let jump_to = nearest + floor((place - 15.5) / 16 + 0.5)
      if high <= low
        let jump_to = nearest
      end
      if jump_to < 0
        let jump_to = 0
      end
      if jump_to > 63
        let jump_to = 63
      end
      if jump_to = nearest
        let searching = 0
        let jump_to = nearest + 1
        if place < 15.5
          let jump_to = nearest - 1
        end
      end
      let tries = tries + 1
      if tries > 6
        let searching = 0
      end
      if (jump_to >= 0) & (jump_to < 64)
        let last_band = queue_band[count - 1]
        if queued0[jump_to] = 0
          let queue_band[$&count] = jump_to
          let queue_fine[$&count] = 0
          let queue_sub[$&count] = 0
          let queue_settle[$&count] = settle
          if abs(jump_to - last_band) > 1
            let queue_settle[$&count] = jump_settle
          end
          let queued0[$&jump_to] = 1
          let last_band = jump_to
          let count = count + 1
        end
        if queued31[jump_to] = 0
          let queue_band[$&count] = jump_to
          let queue_fine[$&count] = 31
          let queue_sub[$&count] = 0
          let queue_settle[$&count] = settle
          if abs(jump_to - last_band) > 1
            let queue_settle[$&count] = jump_settle
          end
          let queued31[$&jump_to] = 1
          let count = count + 1
        end
      end
    end
  end

  if pass = 0
    wrdata dco_a.txt v(clk) i(Vdda) v(mark) v(coarse5) v(coarse4) v(coarse3) v(coarse2) v(coarse1) v(coarse0) v(fine0) v(fine15) v(fine16) v(sub2) v(sub1) v(sub0)
  end
  if pass = 1
    wrdata dco_m.txt v(clk) i(Vdda) v(mark) v(coarse5) v(coarse4) v(coarse3) v(coarse2) v(coarse1) v(coarse0) v(fine0) v(fine15) v(fine16) v(sub2) v(sub1) v(sub0)
  end
  if pass = 2
    wrdata dco_b.txt v(clk) i(Vdda) v(mark) v(coarse5) v(coarse4) v(coarse3) v(coarse2) v(coarse1) v(coarse0) v(fine0) v(fine15) v(fine16) v(sub2) v(sub1) v(sub0)
  end
  let pass = pass + 1
end
rusage time
.endc
.end
