vpa counting at 600 MHz, 800 MHz and 1.5 GHz

* ONE COUNTER WITH ITS DRIVERS AND LOADS
* Reset is released just after a CKV falling edge, which leaves the flip-flops half a cycle to recover.
.subckt bench_vpa VDUT VDRV per=1.25e-9
.param td=1e-9 edge=40e-12
Vck ck_src 0 PULSE({vdd} 0 {td} {edge} {edge} {per/2-edge} {per})
Xck ck_src 0 0 VDRV VDRV ckv sky130_fd_sc_hd__inv_2
Vrst rst_src 0 PULSE({vdd} 0 {td+4.55*per} {edge} {edge} 1 2)
Xrst rst_src 0 0 VDRV VDRV rst_n sky130_fd_sc_hd__inv_1

Xdut ckv rst_n q4 q3 q2 q1 q0 div32 VDUT 0 vpa

* sample register inputs and wire
Xl0 q0 0 0 VDRV VDRV n0 sky130_fd_sc_hd__inv_1
Xl1 q1 0 0 VDRV VDRV n1 sky130_fd_sc_hd__inv_1
Xl2 q2 0 0 VDRV VDRV n2 sky130_fd_sc_hd__inv_1
Xl3 q3 0 0 VDRV VDRV n3 sky130_fd_sc_hd__inv_1
Xl4 q4 0 0 VDRV VDRV n4 sky130_fd_sc_hd__inv_1
Cw_q0 q0 0 5f
Cw_q1 q1 0 5f
Cw_q2 q2 0 5f
Cw_q3 q3 0 5f
Cw_q4 q4 0 5f

* reference monitor gate
Xmon div32 0 0 VDRV VDRV n5 sky130_fd_sc_hd__inv_1
Cw_div32 div32 0 10f
.ends bench_vpa

Vdrv vdrv 0 {vdd}
Vsup vdd 0 {vdd}
Vdut vdut 0 {vdd}
.param freq_mhz=800
Xrun vdut vdrv bench_vpa per={1e-6/freq_mhz}

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
option numdgt=7

* ONE COUNTER A RUN
* Reset is released after 4.55 periods, so 40 periods leave 34 whole words after it, one more
* than a whole count and its wrap.
foreach freq 600 800 1500
  alterparam freq_mhz = $freq
  reset
  let tstop = 1e-9 + 40e-6/$freq
  tran 1p $&tstop 0 10p

  * 800 MHz counter power over one whole count
  if $freq = 800
    meas tran idut avg i(vdut) from=10n to=50n
    meas tran vsupply avg v(vdd) from=10n to=50n
    let power = -idut*vsupply*1e3
    echo power_mw = $&power
  end

  wrdata vpa_{$freq}.dat v(vdd) v(xrun.ckv) v(xrun.rst_n)
  + v(xrun.q4) v(xrun.q3) v(xrun.q2) v(xrun.q1) v(xrun.q0) v(xrun.div32)
end
rusage all
.endc
.end
