.subckt bias EN TRIM2 TRIM1 TRIM0 VBN VBP VDD VSS

* ENABLE
XMip ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum inverter
XMin ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum inverter
XMdn VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; discharges the dco gate load within a few ns
XMdc VBC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; the core diode starts from zero
XMdp VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls VBP to VDD when disabled

* BETA MULTIPLIER
* The negative temperature coefficient of the xhigh_po resistor raises the current when hot,
* which offsets the slower ring at the slow corner.
XMn1 VBC VBC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 ; same unit as the output diode
XMn2 VBP VBC NR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 ; K = 4
XR1a NR VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=1.8 ; two 5.9 kOhm legs in parallel set about 45 uA
XR1b NR VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=1.8 ; second leg, since m= does not scale this resistor model
XMp1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 ; long enough for a 1:1 mirror at low output conductance
XMp2 VBC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 ; matches Mp1

* STARVING CURRENT TRIM
* The output diode takes (TRIM + 1) half units of the core current, so TRIM 1 gives the core
* current and the dco the band plan it was sized for. Above TRIM 1 the steps are large because
* the lightly starved ring gains only about a third as much frequency as current at the
* cold slow crossing. Every leg has the same switch, so the legs see the same drain voltage.
XIt0p T0B TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum inverter
XIt0n T0B TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum inverter
XIt1p T1B TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum inverter
XIt1n T1B TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum inverter
XIt2p T2B TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum inverter
XIt2n T2B TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum inverter
XMl VLB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; half of Mp2, always on
XMl0 VL0 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; half unit
XMl1 VL1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 ; two half units
XMl2 VL2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 ; four half units
XMwb VBN VSS VLB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; always-on copy of the leg switch
XMw0 VBN T0B VL0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 0.1 V across it at the top code when hot
XMw1 VBN T1B VL1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 ; one switch per half unit
XMw2 VBN T2B VL2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 ; one switch per half unit
XMn0 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 ; two units of the dco starving source, which mirrors this diode

* START-UP
* NS is high while VBC is near VSS, and Ms then pulls current through both branches.
XMse NT ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; cuts the start-up path when disabled
XMsp NS VBC NT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long and weak, so Msn wins once VBC is up
XMsn NS VBC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong pull-down at the operating VBC
XMsd NS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds NS low when disabled
XMs VBP NS VBC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; start-up injector

* WIRE LOAD
Cw_ENB ENB VSS 0.5f
Cw_NR NR VSS 1f
Cw_NS NS VSS 0.5f
Cw_NT NT VSS 0.3f
Cw_VBC VBC VSS 1f
Cw_T0B T0B VSS 0.3f
Cw_T1B T1B VSS 0.3f
Cw_T2B T2B VSS 0.3f
.ends bias
