.subckt bias EN VBN VBP VDD VSS

* ENABLE
XMip ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum inverter
XMin ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum inverter
XMdn VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; discharges the dco gate load within a few ns
XMdp VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls VBP to VDD when disabled

* BETA MULTIPLIER
* The dco frequency follows this current, so the resistor is n-diffusion. Its positive
* temperature coefficient cancels part of the rise that falling mobility gives a beta multiplier.
XMn1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 ; two units of the dco tail mirror, long for supply rejection
XMn2 VBP VBN NR VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 ; K = 4
XR1a NR VSS VSS sky130_fd_pr__res_generic_nd w=1 l=49 ; two 5.9 kOhm legs in parallel set about 40 uA
XR1b NR VSS VSS sky130_fd_pr__res_generic_nd w=1 l=49 ; second leg of the same size
XMp1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=2 ; 4 um, so VBN moves about 3 mV over the supply range
XMp2 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=2 ; matches Mp1

* START-UP
* NS is high while VBN is low, and Ms then feeds VBN from the supply. Ms draws from NT and not
* from VBP, because the long core leaves VBP below VBN and a feed from VBP stalled at VBN 0.6 V
* (ff, -40 C, 1.8 V).
XMse NT ENB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cuts the start-up path when disabled, wide enough to feed Ms
XMsp NS VBN NT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long and weak, so Msn wins once VBN is up
XMsn NS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; turns on only near the operating VBN
XMsd NS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds NS low when disabled
XMs NT NS VBN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; start-up injector
XMsb VBP NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls VBP down at start, since its 3 pF of mirror gates would otherwise wait for Mn2

* WIRE LOAD
Cw_ENB ENB VSS 0.5f
Cw_NR NR VSS 1f
Cw_NS NS VSS 0.5f
Cw_NT NT VSS 0.3f
.ends bias
