.subckt bias EN VBN VBP VDD VSS

* ENABLE
XMip ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum inverter
XMin ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum inverter
XMdn VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; discharges the dco gate load within a few ns
XMdp VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls VBP to VDD when disabled

* BETA MULTIPLIER
* The negative temperature coefficient of the xhigh_po resistor raises the current when hot,
* which offsets the slower ring at the slow corner.
XMn1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 ; two units of the dco starving source, which mirrors this diode
XMn2 VBP VBN NR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 ; K = 4
XR1a NR VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=1.8 ; two 5.9 kOhm legs in parallel set about 45 uA
XR1b NR VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=1.8 ; second leg, since m= does not scale this resistor model
XMp1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 ; long enough for a 1:1 mirror at low output conductance
XMp2 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 ; matches Mp1

* START-UP
* NS is high while VBN is near VSS, and Ms then pulls current through both branches.
XMse NT ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; cuts the start-up path when disabled
XMsp NS VBN NT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long and weak, so Msn wins once VBN is up
XMsn NS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-down at the operating VBN
XMsd NS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds NS low when disabled
XMs VBP NS VBN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; start-up injector

* WIRE LOAD
Cw_ENB ENB VSS 0.5f
Cw_NR NR VSS 1f
Cw_NS NS VSS 0.5f
Cw_NT NT VSS 0.3f
.ends bias
