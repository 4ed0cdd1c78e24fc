outbuf gating at 800 MHz with OUT_EN swept across the CKV period

.param per={1/800e6} edge=40e-12 steady=25e-9 step=20e-12 hold={2*per+step}

* CKV from the oscillator output inverter
Vdrv vdrv 0 {vdd}
Vck ck_src 0 PULSE({vdd} 0 1e-9 {edge} {edge} {per/2-edge} {per})
Xck ck_src 0 0 vdrv vdrv ckv sky130_fd_sc_hd__inv_2

* OUT_EN from a logic gate
* Enabled for the first 25 ns, then toggled every two periods plus 20 ps, so 64 toggles walk
* the enable edge across a whole CKV period.
Ven en_src 0 PULSE(0 {vdd} {steady} {edge} {edge} {hold-edge} {2*hold})
Xen en_src 0 0 vdrv vdrv out_en sky130_fd_sc_hd__inv_1

Vsup vdd 0 {vdd}
Vdut vdut 0 {vdd}
Xdut ckv out_en ckout vdut 0 outbuf
Cload ckout 0 150f

.control
set num_threads=1
option klu
tran 1p 190n 0 5p

let half = v(vdd)[0] / 2
meas tran delay trig v(ckv) val=$&half rise=10 targ v(ckout) val=$&half rise=10
meas tran period trig v(ckv) val=$&half rise=10 targ v(ckv) val=$&half rise=11
meas tran idut avg i(vdut) from=5n to=25n
let delay_ps = delay * 1e12
let power_mw = -idut * 2 * half * 1e3

* narrowest CKOUT pulse in the post script
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata outbuf.dat v(vdd) v(ckv) v(ckout)

echo delay_ps = $&delay_ps
echo power_mw = $&power_mw
rusage all
.endc
.end
