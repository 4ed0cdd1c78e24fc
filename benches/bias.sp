bias start-up from EN with the supply up

.options method=trap

Vdd VDD 0 {vdd}

* ENABLE
* EN rises at 100 ns through a kit inverter, with the supply settled since time zero.
Ven NEN 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
XIen NEN 0 0 VDD VDD EN sky130_fd_sc_hd__inv_2

* TRIM at its reset code 1
Xbias EN 0 0 VDD VBN VBP VDD 0 bias
Cw_VBN VBN 0 5f
Cw_VBP VBP 0 2f

* DCO GATE LOAD ON VBN
* The dco hangs 118 reference units on VBN. Stage 1 of its starving sources (38 units) is
* kept apart with its drain at mid-rail, and its current is the one that is timed.
Vstarve NST 0 {vdd/2}
XMstarve NST VBN 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=38
XMrest VDD VBN 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=80

.control
set num_threads=1
option klu
tran 1n 5u 0 1n
let istarve = -i(vstarve)
meas tran ifinal avg istarve from=4u to=5u
* Comparisons do not work element by element here, so outside is built from abs().
let excess = abs(istarve - ifinal) - 0.02*ifinal
let outside = (excess + abs(excess))/(2*abs(excess) + 1e-18)
let t_out = vecmax(time*outside)
let start_us = (t_out - 100.1e-9)*1e6
* A reference that never starts reads as 5 us, not as an instant start.
if ifinal < 1e-6
  let start_us = 5
end
let iref_ua = ifinal/38*2*1e6
print start_us iref_ua
rusage all
.endc

.end
