dco band plan: every band at fine codes 0 and 255, at each TRIM code the band search can set

.options method=trap

* SUPPLIES
* The dco has its own supply source so that its power can be read alone.
Vdd VDD 0 {vdd}
Vdco VDDD 0 {vdd}

* BIAS
* TRIM is a DC level behind a kit inverter like the codes below, at the reset code 1 until the
* control block steps it.
Vt0 NT0 0 0
Vt1 NT1 0 {vdd}
Vt2 NT2 0 {vdd}
XIt0 NT0 0 0 VDD VDD TRIM0 sky130_fd_sc_hd__inv_1
XIt1 NT1 0 0 VDD VDD TRIM1 sky130_fd_sc_hd__inv_1
XIt2 NT2 0 0 VDD VDD TRIM2 sky130_fd_sc_hd__inv_1
Xbias VDD TRIM2 TRIM1 TRIM0 VBN VBP VDD 0 bias
Cw_VBN VBN 0 5f

* CODES
* Each code bit is a DC level behind a kit inverter, which gives the pins a real source impedance.
* The control block sets the levels with alter, so no run needs a reset and a new expansion of the kit.
* The pulse sources in series with the fine levels stay at zero until the fine scan, where they
* count the fine code up through all 256 codes.
Vb0 NB0 0 {vdd}
Vb1 NB1 0 {vdd}
Vb2 NB2 0 {vdd}
Vb3 NB3 0 {vdd}
Vb4 NB4 0 {vdd}
XIb0 NB0 0 0 VDD VDD BAND0 sky130_fd_sc_hd__inv_2
XIb1 NB1 0 0 VDD VDD BAND1 sky130_fd_sc_hd__inv_2
XIb2 NB2 0 0 VDD VDD BAND2 sky130_fd_sc_hd__inv_2
XIb3 NB3 0 0 VDD VDD BAND3 sky130_fd_sc_hd__inv_2
XIb4 NB4 0 0 VDD VDD BAND4 sky130_fd_sc_hd__inv_2
Vf0 NF0 NS0 {vdd}
Vf1 NF1 NS1 {vdd}
Vf2 NF2 NS2 {vdd}
Vf3 NF3 NS3 {vdd}
Vf4 NF4 NS4 {vdd}
Vf5 NF5 NS5 {vdd}
Vf6 NF6 NS6 {vdd}
Vf7 NF7 NS7 {vdd}
Vs0 NS0 0 pulse(0 0 1 1p 1p 1 2)
Vs1 NS1 0 pulse(0 0 1 1p 1p 1 2)
Vs2 NS2 0 pulse(0 0 1 1p 1p 1 2)
Vs3 NS3 0 pulse(0 0 1 1p 1p 1 2)
Vs4 NS4 0 pulse(0 0 1 1p 1p 1 2)
Vs5 NS5 0 pulse(0 0 1 1p 1p 1 2)
Vs6 NS6 0 pulse(0 0 1 1p 1p 1 2)
Vs7 NS7 0 pulse(0 0 1 1p 1p 1 2)
XIf0 NF0 0 0 VDD VDD FINE0 sky130_fd_sc_hd__inv_1
XIf1 NF1 0 0 VDD VDD FINE1 sky130_fd_sc_hd__inv_1
XIf2 NF2 0 0 VDD VDD FINE2 sky130_fd_sc_hd__inv_1
XIf3 NF3 0 0 VDD VDD FINE3 sky130_fd_sc_hd__inv_1
XIf4 NF4 0 0 VDD VDD FINE4 sky130_fd_sc_hd__inv_1
XIf5 NF5 0 0 VDD VDD FINE5 sky130_fd_sc_hd__inv_1
XIf6 NF6 0 0 VDD VDD FINE6 sky130_fd_sc_hd__inv_1
XIf7 NF7 0 0 VDD VDD FINE7 sky130_fd_sc_hd__inv_1

* ENABLE
* EN rises 0.5 ns into every run, so the ring starts from its disabled state each time.
Ven NEN 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
XIen NEN 0 0 VDD VDD EN sky130_fd_sc_hd__inv_2

* DCO AND ITS LOAD
Xdco VBN BAND4 BAND3 BAND2 BAND1 BAND0 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 EN CKV VDDD 0 dco
XL1 CKV 0 0 VDD VDD NL1 sky130_fd_sc_hd__inv_4
XL2 CKV 0 0 VDD VDD NL2 sky130_fd_sc_hd__inv_4
XL3 CKV 0 0 VDD VDD NL3 sky130_fd_sc_hd__inv_4
XL4 CKV 0 0 VDD VDD NL4 sky130_fd_sc_hd__inv_4
Cw_CKV CKV 0 5f

.control
set num_threads=1
option klu
shell rm -f dco_sweep.txt

* Loop state lives in the const plot. Each run's result is carried out of its own plot in a
* shell variable, and the plot is destroyed before the next run. The last plot is kept because
* batch mode reports an empty netlist when no plot is left.
let supply = @vdd[dc]

* RUN LENGTH AND STEP
* Eleven cycles are skipped because the ring recovers slowly from the start and the first
* cycles read about 0.4% fast. Trap at 40 steps a cycle reads about 0.1% low against a fine
* step (0.06% at 55). Six cycles from rise 12 at 40 steps read within 0.1% of ten cycles
* from rise 11 at 55 steps, at every band and corner.
let skip = 11
let cycles = 6
let steps = 40
let first = skip + 1
let last = skip + cycles + 1
let long_window = 1e-9 + (last + 0.5)/200e6
let period = 0.75e-9
let window_period = 1.25e-9
let band_ratio = 1.1
let fine_ratio = 1.3
let period_fine0 = vector(32)
let period_fine255 = vector(32)

* TRIM SEARCH
* The band search steps TRIM up while band 0 at mid FINE stays below the channel and down while
* band 31 stays above it. These runs step it the same way for channels at 800 and 600 MHz, so
* the codes from trim_low to trim_high hold every code that a search can leave. The fine runs
* below take the code that a search for 785 MHz would leave.
let trim_reset = 1
let top128 = vector(8)
let bottom128 = vector(8)
let trim = trim_reset
let trim_low = trim_reset
let trim_high = trim_reset
let side = 0
while side < 2
  let searching = 1
  while searching > 0
    let bit = trim - 2*floor(trim/2)
    let level = supply*(1 - bit)
    alter vt0 dc = $&level
    let bit = floor(trim/2) - 2*floor(trim/4)
    let level = supply*(1 - bit)
    alter vt1 dc = $&level
    let bit = floor(trim/4)
    let level = supply*(1 - bit)
    alter vt2 dc = $&level
    let level = supply*side
    alter vb0 dc = $&level
    alter vb1 dc = $&level
    alter vb2 dc = $&level
    alter vb3 dc = $&level
    alter vb4 dc = $&level
    alter vf0 dc = $&supply
    alter vf1 dc = $&supply
    alter vf2 dc = $&supply
    alter vf3 dc = $&supply
    alter vf4 dc = $&supply
    alter vf5 dc = $&supply
    alter vf6 dc = $&supply
    alter vf7 dc = 0
    destroy all
    tran 15p $&long_window 0 15p
    let vth = supply/2
    let tend = -1
    meas tran tend trig v(ckv) val=$&vth rise=$&first targ v(ckv) val=$&vth rise=$&last
    let freq = cycles/tend
    set run_freq = $&freq
    setplot const
    let freq = $run_freq
    let band = 31*(1 - side)
    echo end $&trim $&band 128 $&freq >> dco_sweep.txt
    let searching = 0
    if side = 0
      let bottom128[trim] = freq
      if freq > 600e6
        if trim > 0
          let trim = trim - 1
          let trim_low = trim
          let searching = 1
        end
      end
    else
      let top128[trim] = freq
      if freq < 800e6
        if trim < 7
          let trim = trim + 1
          let trim_high = trim
          let searching = 1
        end
      end
    end
  end
  let trim = trim_reset
  let side = side + 1
end
let fine_trim = trim_reset
if top128[trim_reset] < 785e6
  let fine_trim = trim_high
  let trim = trim_high - 1
  while trim > trim_reset
    if top128[trim] >= 785e6
      let fine_trim = trim
    end
    let trim = trim - 1
  end
end
if bottom128[trim_reset] > 785e6
  let fine_trim = trim_low
  let trim = trim_low + 1
  while trim < trim_reset
    if bottom128[trim] <= 785e6
      let fine_trim = trim
    end
    let trim = trim + 1
  end
end

* EVERY TRIM CODE
* The code of the fine runs goes last, so the band periods and best band left are its own.
let trim_next = trim_low
if trim_next = fine_trim
  let trim_next = trim_next + 1
end
let trim_done = 0
while trim_done = 0
  let trim = trim_next
  if trim > trim_high
    let trim = fine_trim
    let trim_done = 1
  end
  echo trim $&trim >> dco_sweep.txt
  let bit = trim - 2*floor(trim/2)
  let level = supply*(1 - bit)
  alter vt0 dc = $&level
  let bit = floor(trim/2) - 2*floor(trim/4)
  let level = supply*(1 - bit)
  alter vt1 dc = $&level
  let bit = floor(trim/4)
  let level = supply*(1 - bit)
  alter vt2 dc = $&level
  let period = 0.75e-9
  let window_period = 1.25e-9
  let band_ratio = 1.1
  let fine_ratio = 1.3
  let best_band = 0
  let best_error = 1e12
  let high_freq = 0

  * BAND SWEEP
  * A fine-0 run steps at the last band's fine-0 period and a fine-255 run at its own band's.
  * Each window is 1 ns and 18.5 periods, with the period predicted from the last band's ratios
  * plus 1%. The first run assumes 800 MHz. A run whose measure fails is run again with a window
  * long enough for the slowest band at TRIM 0 at the slow corner (about 250 MHz), so a band plan that is
  * out of order still measures.
  let band = 0
  while band < 32
    let bit = band - 2*floor(band/2)
    let level = supply*(1 - bit)
    alter vb0 dc = $&level
    let bit = floor(band/2) - 2*floor(band/4)
    let level = supply*(1 - bit)
    alter vb1 dc = $&level
    let bit = floor(band/4) - 2*floor(band/8)
    let level = supply*(1 - bit)
    alter vb2 dc = $&level
    let bit = floor(band/8) - 2*floor(band/16)
    let level = supply*(1 - bit)
    alter vb3 dc = $&level
    let bit = floor(band/16)
    let level = supply*(1 - bit)
    alter vb4 dc = $&level
    let fine = 0
    while fine < 256
      let level = supply*(1 - fine/255)
      alter vf0 dc = $&level
      alter vf1 dc = $&level
      alter vf2 dc = $&level
      alter vf3 dc = $&level
      alter vf4 dc = $&level
      alter vf5 dc = $&level
      alter vf6 dc = $&level
      alter vf7 dc = $&level
      if fine = 0
        if band > 0
          let period = period_fine0[band-1]
          let window_period = period*band_ratio
        end
      else
        let window_period = period*fine_ratio
      end
      let tmax = period/steps
      let tstop = 1e-9 + (last + 0.5)*window_period
      let attempt = 0
      while attempt < 2
        destroy all
        tran $&tmax $&tstop 0 $&tmax
        let vth = supply/2
        let tsweep = -1
        meas tran tsweep trig v(ckv) val=$&vth rise=$&first targ v(ckv) val=$&vth rise=$&last
        let freq = cycles/tsweep
        set run_freq = $&freq
        setplot const
        let freq = $run_freq
        let attempt = attempt + 1
        if freq > 0
          let attempt = 2
        end
        let tstop = long_window
      end
      echo freq $&band $&fine $&freq >> dco_sweep.txt

      * A run that never measured keeps the last good period, so no later step is invalid.
      let run_period = period
      if freq > 0
        let run_period = 1/freq
      end
      if fine = 0
        let high_freq = freq
        if band > 0
          let band_ratio = 1.01*run_period/period_fine0[band-1]
        end
        let period = run_period
        let period_fine0[band] = run_period
      else
        let period_fine255[band] = run_period
        let fine_ratio = 1.01*run_period/period_fine0[band]
        let middle_error = abs((high_freq + freq)/2 - 785e6)
        if middle_error < best_error
          let best_error = middle_error
          let best_band = band
        end
      end
      let fine = fine + 255
    end
    let band = band + 1
  end

  let trim_next = trim_next + 1
  if trim_next = fine_trim
    let trim_next = trim_next + 1
  end
end

* FINE CODE 128 AROUND 785 MHZ
* The band whose fine range is centred nearest 785 MHz and its two neighbours run at fine
* code 128. That band also runs at 112 and 144 for the fine gain, and its 128 run gives the power.
* Step and length come from the band's own fine-0 and fine-255 periods.
let band = best_band - 1
if band < 0
  let band = 0
end
let last_band = best_band + 1
if last_band > 31
  let last_band = 31
end
while band <= last_band
  let bit = band - 2*floor(band/2)
  let level = supply*(1 - bit)
  alter vb0 dc = $&level
  let bit = floor(band/2) - 2*floor(band/4)
  let level = supply*(1 - bit)
  alter vb1 dc = $&level
  let bit = floor(band/4) - 2*floor(band/8)
  let level = supply*(1 - bit)
  alter vb2 dc = $&level
  let bit = floor(band/8) - 2*floor(band/16)
  let level = supply*(1 - bit)
  alter vb3 dc = $&level
  let bit = floor(band/16)
  let level = supply*(1 - bit)
  alter vb4 dc = $&level
  let step = 0
  let last_step = 0
  if band = best_band
    let last_step = 2
  end
  while step <= last_step
    let fine = 128
    if step = 1
      let fine = 112
    end
    if step = 2
      let fine = 144
    end
    alter vf0 dc = $&supply
    alter vf1 dc = $&supply
    alter vf2 dc = $&supply
    alter vf3 dc = $&supply
    let bit = floor(fine/16) - 2*floor(fine/32)
    let level = supply*(1 - bit)
    alter vf4 dc = $&level
    let bit = floor(fine/32) - 2*floor(fine/64)
    let level = supply*(1 - bit)
    alter vf5 dc = $&level
    let bit = floor(fine/64) - 2*floor(fine/128)
    let level = supply*(1 - bit)
    alter vf6 dc = $&level
    let bit = floor(fine/128)
    let level = supply*(1 - bit)
    alter vf7 dc = $&level
    destroy all
    let tmax = period_fine0[band]/steps
    let tstop = 1e-9 + (last + 0.5)*period_fine255[band]
    tran $&tmax $&tstop 0 $&tmax
    let vth = supply/2
    let tcycles = -1
    meas tran tcycles trig v(ckv) val=$&vth rise=$&first targ v(ckv) val=$&vth rise=$&last
    meas tran t_first when v(ckv)=$&vth rise=$&first
    meas tran t_last when v(ckv)=$&vth rise=$&last
    meas tran idco avg i(vdco) from=$&t_first to=$&t_last
    let freq = cycles/tcycles
    let power = -idco*supply
    echo freq $&band $&fine $&freq >> dco_sweep.txt
    if fine = 128
      echo power $&band $&fine $&power >> dco_sweep.txt
    end
    setplot const
    let step = step + 1
  end
  let band = band + 1
end
* FINE SCAN
* The band nearest 785 MHz steps through every fine code in one run, so each code is read with the
* history that the loop gives it. Each code is read over five cycles from 2 ns after it is applied
* and held for 2.5 ns and 6.5 periods of the band's fine-255 run, about 12 ns. The scan starts
* 60 ns after enable, once the off plates have settled. At 40 steps a cycle two readings of one
* code scattered by about 0.7 of a fine step, at 20 ps by 0.1 with single misses of 0.6, and at
* 10 ps by 0.02, so the scan steps 10 ps.
let band = best_band
let bit = band - 2*floor(band/2)
let level = supply*(1 - bit)
alter vb0 dc = $&level
let bit = floor(band/2) - 2*floor(band/4)
let level = supply*(1 - bit)
alter vb1 dc = $&level
let bit = floor(band/4) - 2*floor(band/8)
let level = supply*(1 - bit)
alter vb2 dc = $&level
let bit = floor(band/8) - 2*floor(band/16)
let level = supply*(1 - bit)
alter vb3 dc = $&level
let bit = floor(band/16)
let level = supply*(1 - bit)
alter vb4 dc = $&level
alter vf0 dc = $&supply
alter vf1 dc = $&supply
alter vf2 dc = $&supply
alter vf3 dc = $&supply
alter vf4 dc = $&supply
alter vf5 dc = $&supply
alter vf6 dc = $&supply
alter vf7 dc = $&supply
let dwell = 2.5e-9 + 6.5*period_fine255[band]
let scan_start = 60e-9
let low = -supply
let pulse_bit = 0
let weight = 1
while pulse_bit < 8
  let delay = scan_start + weight*dwell
  let width = weight*dwell - 20e-12
  let cycle_time = 2*weight*dwell
  if pulse_bit = 0
    alter @vs0[pulse] = [ 0 $&low $&delay 20p 20p $&width $&cycle_time ]
  end
  if pulse_bit = 1
    alter @vs1[pulse] = [ 0 $&low $&delay 20p 20p $&width $&cycle_time ]
  end
  if pulse_bit = 2
    alter @vs2[pulse] = [ 0 $&low $&delay 20p 20p $&width $&cycle_time ]
  end
  if pulse_bit = 3
    alter @vs3[pulse] = [ 0 $&low $&delay 20p 20p $&width $&cycle_time ]
  end
  if pulse_bit = 4
    alter @vs4[pulse] = [ 0 $&low $&delay 20p 20p $&width $&cycle_time ]
  end
  if pulse_bit = 5
    alter @vs5[pulse] = [ 0 $&low $&delay 20p 20p $&width $&cycle_time ]
  end
  if pulse_bit = 6
    alter @vs6[pulse] = [ 0 $&low $&delay 20p 20p $&width $&cycle_time ]
  end
  if pulse_bit = 7
    alter @vs7[pulse] = [ 0 $&low $&delay 20p 20p $&width $&cycle_time ]
  end
  let pulse_bit = pulse_bit + 1
  let weight = 2*weight
end
destroy all
let tstop = scan_start + 256*dwell + 5e-9
tran 10p $&tstop 0 10p
let vth = supply/2
let fine = 0
while fine < 256
  let start = scan_start + fine*dwell + 2e-9
  meas tran tscan trig v(ckv) val=$&vth td=$&start rise=1 targ v(ckv) val=$&vth td=$&start rise=6
  let freq = 5/tscan
  echo scan $&band $&fine $&freq >> dco_sweep.txt
  let fine = fine + 1
end
setplot const
rusage all
.endc

.end
