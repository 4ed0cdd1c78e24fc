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
Vdut600 vdut600 0 {vdd}
Vdut800 vdut800 0 {vdd}
Vdut1500 vdut1500 0 {vdd}
Xf600 vdut600 vdrv bench_vpa per={1/600e6}
Xf800 vdut800 vdrv bench_vpa per={1/800e6}
Xf1500 vdut1500 vdrv bench_vpa per={1/1500e6}

.control
set num_threads=1
tran 1p 72n 0 10p

* 800 MHz counter power over one whole count
meas tran idut800 avg i(vdut800) from=20n to=60n
meas tran vsupply avg v(vdd) from=20n to=60n
let power = -idut800*vsupply*1e3
echo power_mw = $&power

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata vpa.dat v(vdd)
+ v(xf600.ckv) v(xf600.rst_n) v(xf600.q4) v(xf600.q3) v(xf600.q2) v(xf600.q1) v(xf600.q0) v(xf600.div32)
+ v(xf800.ckv) v(xf800.rst_n) v(xf800.q4) v(xf800.q3) v(xf800.q2) v(xf800.q1) v(xf800.q0) v(xf800.div32)
+ v(xf1500.ckv) v(xf1500.rst_n) v(xf1500.q4) v(xf1500.q3) v(xf1500.q2) v(xf1500.q1) v(xf1500.q0) v(xf1500.div32)
.endc
.end
