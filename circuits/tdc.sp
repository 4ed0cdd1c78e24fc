* GATES
.subckt tdc_inv A Y VDD VSS wn=0.42 wp=0.84
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58} ; per instance
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} ; per instance
.ends tdc_inv

.subckt tdc_stage A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; low threshold for the stage delay
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.22 as=1.22 pd=8.98 ps=8.98 ; 2.5 times the NMOS, even rise and fall
.ends tdc_stage

.subckt tdc_nand2 A B Y VDD VSS
XMN1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.1 pd=1.88 ps=0.95 ; two in series
XMN2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1 as=0.19 pd=0.95 ps=1.88 ; two in series
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, sets once a cycle
XMP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, sets once a cycle
Cw_n1 n1 VSS 0.2f
.ends tdc_nand2

* SENSE-AMPLIFIER FLIP-FLOP
* Q follows INP > INN at the rising edge of CK and holds while CK is low.
.subckt tdc_saff INP INN CK Q VDD VSS
XMT tail CK VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fast decision at the CKVS edge
XMI1 a INP tail VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; small load on the delay line
XMI2 b INN tail VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; small load on the delay line
XMX1 xn xp a VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 ; regeneration
XMX2 xp xn b VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 ; regeneration
XMY1 xn xp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; regeneration, minimum
XMY2 xp xn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; regeneration, minimum
XMR1 xn CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; precharge, minimum
XMR2 xp CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; precharge, minimum
XMR3 a CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; precharge, minimum
XMR4 b CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; precharge, minimum
Cw_tail tail VSS 0.3f
Cw_a a VSS 0.3f
Cw_b b VSS 0.3f
Cw_xn xn VSS 0.5f
Cw_xp xp VSS 0.5f

* SR latch holds the decision through the precharge phase
Xset xn held_b held VDD VSS tdc_nand2
Xreset xp held held_b VDD VSS tdc_nand2
Xout held_b Q VDD VSS tdc_inv wn=0.42 wp=0.84 ; one kit gate and wire
Cw_held held VSS 0.3f
Cw_held_b held_b VSS 0.3f
.ends tdc_saff

* TDC
.subckt tdc TDC_START CKVS T7 T6 T5 T4 T3 T2 T1 T0 VDD VSS

* start buffer
* The start path repeats the insertion delay of CKVS in the snapshot, so a CKV edge at the gate setup reads code 0.
Xin1 TDC_START st1 VDD VSS tdc_inv wn=0.42 wp=0.84 ; light load on the start wire
Xin2 st1 st2 VDD VSS tdc_inv wn=0.42 wp=0.84 ; replica delay
Xin3 st2 st3 VDD VSS tdc_inv wn=0.42 wp=0.84 ; replica delay
Xin4 st3 st4 VDD VSS tdc_inv wn=0.42 wp=0.84 ; replica delay
Xin5 st4 st5 VDD VSS tdc_inv wn=0.42 wp=0.84 ; replica delay
Xin6 st5 st6 VDD VSS tdc_inv wn=0.42 wp=0.84 ; replica delay
Xin7 st6 st7 VDD VSS tdc_inv wn=0.42 wp=0.84 ; replica delay
Xin8 st7 st8 VDD VSS tdc_inv wn=0.65 wp=1.3 ; drives both line heads
Cw_st1 st1 VSS 0.5f
Cw_st2 st2 VSS 0.5f
Cw_st3 st3 VSS 0.5f
Cw_st4 st4 VSS 0.5f
Cw_st5 st5 VSS 0.5f
Cw_st6 st6 VSS 0.5f
Cw_st7 st7 VSS 0.5f
Cw_st8 st8 VSS 0.5f

* line heads
* The pass gate stands in for the inverter on the true side, and the cross-coupled pairs below
* pull any remaining skew out, so each true and complement tap pair crosses at half the supply.
Xhead st8 head VDD VSS tdc_inv wn=0.42 wp=0.84 ; true side
XMpn st8 VDD head_b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; complement side, always on
XMpp st8 VSS head_b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; complement side, always on
Xl0 head l0 VDD VSS tdc_stage
Xlb0 head_b lb0 VDD VSS tdc_stage
Cw_head head VSS 0.5f
Cw_head_b head_b VSS 0.5f

* true and complement lines, each with a dummy last stage
Xl1 l0 l1 VDD VSS tdc_stage
Xl2 l1 l2 VDD VSS tdc_stage
Xl3 l2 l3 VDD VSS tdc_stage
Xl4 l3 l4 VDD VSS tdc_stage
Xl5 l4 l5 VDD VSS tdc_stage
Xl6 l5 l6 VDD VSS tdc_stage
Xl7 l6 l7 VDD VSS tdc_stage
Xl8 l7 l8 VDD VSS tdc_stage
Xlb1 lb0 lb1 VDD VSS tdc_stage
Xlb2 lb1 lb2 VDD VSS tdc_stage
Xlb3 lb2 lb3 VDD VSS tdc_stage
Xlb4 lb3 lb4 VDD VSS tdc_stage
Xlb5 lb4 lb5 VDD VSS tdc_stage
Xlb6 lb5 lb6 VDD VSS tdc_stage
Xlb7 lb6 lb7 VDD VSS tdc_stage
Xlb8 lb7 lb8 VDD VSS tdc_stage
Cw_l0 l0 VSS 1f
Cw_l1 l1 VSS 1f
Cw_l2 l2 VSS 1f
Cw_l3 l3 VSS 1f
Cw_l4 l4 VSS 1f
Cw_l5 l5 VSS 1f
Cw_l6 l6 VSS 1f
Cw_l7 l7 VSS 1f
Cw_l8 l8 VSS 0.5f
Cw_lb0 lb0 VSS 1f
Cw_lb1 lb1 VSS 1f
Cw_lb2 lb2 VSS 1f
Cw_lb3 lb3 VSS 1f
Cw_lb4 lb4 VSS 1f
Cw_lb5 lb5 VSS 1f
Cw_lb6 lb6 VSS 1f
Cw_lb7 lb7 VSS 1f
Cw_lb8 lb8 VSS 0.5f

* skew correction
Xk0 l0 lb0 VDD VSS tdc_inv wn=0.42 wp=0.42 ; weak against the stage
Xkb0 lb0 l0 VDD VSS tdc_inv wn=0.42 wp=0.42 ; weak against the stage
Xk1 l1 lb1 VDD VSS tdc_inv wn=0.42 wp=0.42 ; weak against the stage
Xkb1 lb1 l1 VDD VSS tdc_inv wn=0.42 wp=0.42 ; weak against the stage
Xk2 l2 lb2 VDD VSS tdc_inv wn=0.42 wp=0.42 ; weak against the stage
Xkb2 lb2 l2 VDD VSS tdc_inv wn=0.42 wp=0.42 ; weak against the stage
Xk3 l3 lb3 VDD VSS tdc_inv wn=0.42 wp=0.42 ; weak against the stage
Xkb3 lb3 l3 VDD VSS tdc_inv wn=0.42 wp=0.42 ; weak against the stage
Xk4 l4 lb4 VDD VSS tdc_inv wn=0.42 wp=0.42 ; weak against the stage
Xkb4 lb4 l4 VDD VSS tdc_inv wn=0.42 wp=0.42 ; weak against the stage
Xk5 l5 lb5 VDD VSS tdc_inv wn=0.42 wp=0.42 ; weak against the stage
Xkb5 lb5 l5 VDD VSS tdc_inv wn=0.42 wp=0.42 ; weak against the stage
Xk6 l6 lb6 VDD VSS tdc_inv wn=0.42 wp=0.42 ; weak against the stage
Xkb6 lb6 l6 VDD VSS tdc_inv wn=0.42 wp=0.42 ; weak against the stage
Xk7 l7 lb7 VDD VSS tdc_inv wn=0.42 wp=0.42 ; weak against the stage
Xkb7 lb7 l7 VDD VSS tdc_inv wn=0.42 wp=0.42 ; weak against the stage

* tap buffers
* Each comparator input hangs off its own inverter, because an evaluating comparator loads its
* input far more than an idle one and would slow the line just after CKVS.
Xs0 l0 s0 VDD VSS tdc_inv wn=0.42 wp=0.84 ; one comparator input
Xsb0 lb0 sb0 VDD VSS tdc_inv wn=0.42 wp=0.84 ; one comparator input
Xs1 l1 s1 VDD VSS tdc_inv wn=0.42 wp=0.84 ; one comparator input
Xsb1 lb1 sb1 VDD VSS tdc_inv wn=0.42 wp=0.84 ; one comparator input
Xs2 l2 s2 VDD VSS tdc_inv wn=0.42 wp=0.84 ; one comparator input
Xsb2 lb2 sb2 VDD VSS tdc_inv wn=0.42 wp=0.84 ; one comparator input
Xs3 l3 s3 VDD VSS tdc_inv wn=0.42 wp=0.84 ; one comparator input
Xsb3 lb3 sb3 VDD VSS tdc_inv wn=0.42 wp=0.84 ; one comparator input
Xs4 l4 s4 VDD VSS tdc_inv wn=0.42 wp=0.84 ; one comparator input
Xsb4 lb4 sb4 VDD VSS tdc_inv wn=0.42 wp=0.84 ; one comparator input
Xs5 l5 s5 VDD VSS tdc_inv wn=0.42 wp=0.84 ; one comparator input
Xsb5 lb5 sb5 VDD VSS tdc_inv wn=0.42 wp=0.84 ; one comparator input
Xs6 l6 s6 VDD VSS tdc_inv wn=0.42 wp=0.84 ; one comparator input
Xsb6 lb6 sb6 VDD VSS tdc_inv wn=0.42 wp=0.84 ; one comparator input
Xs7 l7 s7 VDD VSS tdc_inv wn=0.42 wp=0.84 ; one comparator input
Xsb7 lb7 sb7 VDD VSS tdc_inv wn=0.42 wp=0.84 ; one comparator input
Cw_s0 s0 VSS 0.5f
Cw_sb0 sb0 VSS 0.5f
Cw_s1 s1 VSS 0.5f
Cw_sb1 sb1 VSS 0.5f
Cw_s2 s2 VSS 0.5f
Cw_sb2 sb2 VSS 0.5f
Cw_s3 s3 VSS 0.5f
Cw_sb3 sb3 VSS 0.5f
Cw_s4 s4 VSS 0.5f
Cw_sb4 sb4 VSS 0.5f
Cw_s5 s5 VSS 0.5f
Cw_sb5 sb5 VSS 0.5f
Cw_s6 s6 VSS 0.5f
Cw_sb6 sb6 VSS 0.5f
Cw_s7 s7 VSS 0.5f
Cw_sb7 sb7 VSS 0.5f

* comparators
* Bit k compares the buffered true and complement taps k. The buffers invert, and odd true taps fall.
Xb0 sb0 s0 CKVS T0 VDD VSS tdc_saff
Xb1 s1 sb1 CKVS T1 VDD VSS tdc_saff
Xb2 sb2 s2 CKVS T2 VDD VSS tdc_saff
Xb3 s3 sb3 CKVS T3 VDD VSS tdc_saff
Xb4 sb4 s4 CKVS T4 VDD VSS tdc_saff
Xb5 s5 sb5 CKVS T5 VDD VSS tdc_saff
Xb6 sb6 s6 CKVS T6 VDD VSS tdc_saff
Xb7 s7 sb7 CKVS T7 VDD VSS tdc_saff
.ends tdc
