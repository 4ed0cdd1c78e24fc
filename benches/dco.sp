dco band plan: every band at fine codes 0 and 255

.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0
.param fbit0=0 fbit1=0 fbit2=0 fbit3=0 fbit4=0 fbit5=0 fbit6=0 fbit7=0
.options method=trap

* SUPPLIES
* The dco has its own supply source so that its power can be read alone.
Vdd VDD 0 {vdd}
Vdco VDDD 0 {vdd}

* BIAS
Xbias VDD VBN VBP VDD 0 bias
Cw_VBN VBN 0 5f

* CODES
* Each code bit is a DC level behind a kit inverter, which gives the pins a real source impedance.
Vb0 NB0 0 {vdd*(1-bit0)}
Vb1 NB1 0 {vdd*(1-bit1)}
Vb2 NB2 0 {vdd*(1-bit2)}
Vb3 NB3 0 {vdd*(1-bit3)}
Vb4 NB4 0 {vdd*(1-bit4)}
XIb0 NB0 0 0 VDD VDD BAND0 sky130_fd_sc_hd__inv_2
XIb1 NB1 0 0 VDD VDD BAND1 sky130_fd_sc_hd__inv_2
XIb2 NB2 0 0 VDD VDD BAND2 sky130_fd_sc_hd__inv_2
XIb3 NB3 0 0 VDD VDD BAND3 sky130_fd_sc_hd__inv_2
XIb4 NB4 0 0 VDD VDD BAND4 sky130_fd_sc_hd__inv_2
Vf0 NF0 0 {vdd*(1-fbit0)}
Vf1 NF1 0 {vdd*(1-fbit1)}
Vf2 NF2 0 {vdd*(1-fbit2)}
Vf3 NF3 0 {vdd*(1-fbit3)}
Vf4 NF4 0 {vdd*(1-fbit4)}
Vf5 NF5 0 {vdd*(1-fbit5)}
Vf6 NF6 0 {vdd*(1-fbit6)}
Vf7 NF7 0 {vdd*(1-fbit7)}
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
shell rm -f dco_sweep.txt

* Loop state lives in the const plot. Each run's result is carried out of its own plot in a
* shell variable, and the plot is destroyed before the next run. The last plot is kept because
* batch mode reports an empty netlist when no plot is left.
let period = 0.75e-9
let best_band = 0
let best_error = 1e12
let high_freq = 0
let period_fine0 = vector(32)
let period_fine255 = vector(32)

* BAND SWEEP
* The last period sets the step of the next run, period/55, because the next band starts a
* little above the last fine-255 frequency. Every run is long enough for the slowest band at
* the slow corner (about 340 MHz), so a band plan that is out of order still measures.
let band = 0
while band < 32
  let bit = band - 2*floor(band/2)
  alterparam bit0 = $&bit
  let bit = floor(band/2) - 2*floor(band/4)
  alterparam bit1 = $&bit
  let bit = floor(band/4) - 2*floor(band/8)
  alterparam bit2 = $&bit
  let bit = floor(band/8) - 2*floor(band/16)
  alterparam bit3 = $&bit
  let bit = floor(band/16)
  alterparam bit4 = $&bit
  let fine = 0
  while fine < 256
    let bit = fine/255
    alterparam fbit0 = $&bit
    alterparam fbit1 = $&bit
    alterparam fbit2 = $&bit
    alterparam fbit3 = $&bit
    alterparam fbit4 = $&bit
    alterparam fbit5 = $&bit
    alterparam fbit6 = $&bit
    alterparam fbit7 = $&bit
    destroy all
    reset
    let tmax = period/55
    let tstop = 1e-9 + 24/330e6
    tran $&tmax $&tstop 0 $&tmax
    let vth = v(vdd)[0]/2
    let tcycles = -1
    * Ten cycles are skipped because the bias nodes recover slowly from the start and the
    * first cycles read about 0.4% fast.
    meas tran tcycles trig v(ckv) val=$&vth rise=11 targ v(ckv) val=$&vth rise=21
    let freq = 10/tcycles
    echo freq $&band $&fine $&freq >> dco_sweep.txt
    set run_freq = $&freq
    setplot const
    let freq = $run_freq
    let period = 1/freq
    if fine = 0
      let high_freq = freq
      let period_fine0[band] = period
    else
      let period_fine255[band] = period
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
  alterparam bit0 = $&bit
  let bit = floor(band/2) - 2*floor(band/4)
  alterparam bit1 = $&bit
  let bit = floor(band/4) - 2*floor(band/8)
  alterparam bit2 = $&bit
  let bit = floor(band/8) - 2*floor(band/16)
  alterparam bit3 = $&bit
  let bit = floor(band/16)
  alterparam bit4 = $&bit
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
    alterparam fbit0 = 0
    alterparam fbit1 = 0
    alterparam fbit2 = 0
    alterparam fbit3 = 0
    let bit = floor(fine/16) - 2*floor(fine/32)
    alterparam fbit4 = $&bit
    let bit = floor(fine/32) - 2*floor(fine/64)
    alterparam fbit5 = $&bit
    let bit = floor(fine/64) - 2*floor(fine/128)
    alterparam fbit6 = $&bit
    let bit = floor(fine/128)
    alterparam fbit7 = $&bit
    destroy all
    reset
    let tmax = period_fine0[band]/55
    let tstop = 1e-9 + 24*period_fine255[band]
    tran $&tmax $&tstop 0 $&tmax
    let vth = v(vdd)[0]/2
    let tcycles = -1
    meas tran tcycles trig v(ckv) val=$&vth rise=11 targ v(ckv) val=$&vth rise=21
    meas tran t_first when v(ckv)=$&vth rise=11
    meas tran t_last when v(ckv)=$&vth rise=21
    meas tran idco avg i(vdco) from=$&t_first to=$&t_last
    let freq = 10/tcycles
    let power = -idco*v(vdd)[0]
    echo freq $&band $&fine $&freq >> dco_sweep.txt
    if fine = 128
      echo power $&band $&fine $&power >> dco_sweep.txt
    end
    setplot const
    let step = step + 1
  end
  let band = band + 1
end
.endc

.end
