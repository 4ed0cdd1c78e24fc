* GATES
.subckt snapshot_inv A Y VDD VSS wn=0.42 wp=0.84 channel=0.15
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={channel} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58} ; per instance
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={channel} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} ; per instance
.ends snapshot_inv

.subckt snapshot_nand2 A B Y VDD VSS wn=0.84 wp=0.84
XMN1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.15} pd={2*wn+0.58} ps={wn+0.3} ; two in series
XMN2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.29} pd={wn+0.3} ps={2*wn+0.58} ; two in series
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} ; per instance
XMP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} ; per instance
Cw_n1 n1 VSS 0.2f
.ends snapshot_nand2

.subckt snapshot_nor2 A B Y VDD VSS
XMN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, once a cycle
XMN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, once a cycle
XMP1 p1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.19 pd=3.1 ps=1.56 ; two in series, mobility
XMP2 Y B p1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.19 as=0.37 pd=1.56 ps=3.1 ; two in series, mobility
Cw_p1 p1 VSS 0.2f
.ends snapshot_nor2

* LATCH AND FLIP-FLOP
* Transparent while EN is high. QB is the inverted data and closes the loop, so the latch regenerates once EN falls.
.subckt snapshot_latch D EN ENB QB VDD VSS
XMN1 D EN x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; pass gate, minimum
XMP1 D ENB x VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; pass gate, minimum
Xfwd x QB VDD VSS snapshot_inv wn=0.42 wp=0.84
Xback QB fb VDD VSS snapshot_inv wn=0.42 wp=0.42
XMN2 fb ENB x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; feedback gate, minimum
XMP2 fb EN x VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; feedback gate, minimum
Cw_x x VSS 0.4f
Cw_fb fb VSS 0.3f
.ends snapshot_latch

* Rising-edge flip-flop on CK, with CKB its complement
.subckt snapshot_dff D CK CKB Q VDD VSS
Xmaster D CKB CK m VDD VSS snapshot_latch
Xslave m CK CKB Q VDD VSS snapshot_latch
Cw_m m VSS 0.5f
.ends snapshot_dff

* SNAPSHOT
.subckt snapshot FREF_DLY CKV Q4 Q3 Q2 Q1 Q0 CKVS CKR VPA4 VPA3 VPA2 VPA1 VPA0 TDC_START VDD VSS

* CKV buffers
Xckin CKV ckv_b VDD VSS snapshot_inv wn=1.0 wp=2.0 ; six latch clocks and one buffer
Xckbuf ckv_b ckv_p VDD VSS snapshot_inv wn=1.0 wp=2.0 ; six latch clocks and the CKVS delay
Xckd1 ckv_p ckv_d1 VDD VSS snapshot_inv wn=0.42 wp=0.84 ; regeneration time for the gate latch
Xckd2 ckv_d1 ckv_d VDD VSS snapshot_inv wn=0.65 wp=1.3 ; regeneration time for the gate latch
Cw_ckv_b ckv_b VSS 3f
Cw_ckv_p ckv_p VSS 3f
Cw_ckv_d1 ckv_d1 VSS 0.5f
Cw_ckv_d ckv_d VSS 1f

* FREF_DLY buffers
Xfin FREF_DLY fref_b VDD VSS snapshot_inv wn=0.65 wp=1.3 ; light load on the DTC output
Xfbuf fref_b fref_p VDD VSS snapshot_inv wn=0.42 wp=0.84 ; CKR gate only
Cw_fref_b fref_b VSS 2f
Cw_fref_p fref_p VSS 1f

* compensation delay
Xcd1 FREF_DLY cd1 VDD VSS snapshot_inv wn=0.65 wp=1.3 ; own input stage, apart from the gate path
Xcd2 cd1 cd2 VDD VSS snapshot_inv wn=0.65 wp=1.3 ; delay equal to the gate setup
Xcd3 cd2 cd3 VDD VSS snapshot_inv wn=0.65 wp=1.3 ; delay equal to the gate setup
Xcdo cd3 TDC_START VDD VSS snapshot_inv wn=1.26 wp=2.52 ; TDC start buffer and wire
Cw_cd1 cd1 VSS 0.5f
Cw_cd2 cd2 VSS 0.5f
Cw_cd3 cd3 VSS 0.5f

* one-edge gate
* The latch is open while CKV is low. FREF_DLY must reach it about 150 ps ahead of a CKV rising
* edge for that edge to pass, and the done flag shuts it after the first edge until FREF_DLY falls.
Xarm fref_b done arm VDD VSS snapshot_nor2
Xgate arm ckv_b ckv_p gate_b VDD VSS snapshot_latch
Xgpos gate_b gate VDD VSS snapshot_inv wn=0.42 wp=0.84 ; one NAND input
Cw_arm arm VSS 0.5f
Cw_gate_b gate_b VSS 1f
Cw_gate gate VSS 0.5f

* CKVS driver
* CKV reaches this gate two stages after the latch has closed, so a decision taken late in the
* setup window has settled before the edge goes through and CKVS keeps the timing of CKV.
Xpass gate ckv_d ckvs_b VDD VSS snapshot_nand2 wn=1.26 wp=1.26 ; drives the CKVS inverter
Xckvs ckvs_b CKVS VDD VSS snapshot_inv wn=2.5 wp=5.0 ; eight sense-amplifier clocks and wire
Cw_ckvs_b ckvs_b VSS 1f

* decision and done flag
Xhold gate_b ckv_p ckv_b decided VDD VSS snapshot_latch
Xset decided done done_b VDD VSS snapshot_nor2
Xclear done_b fref_b done VDD VSS snapshot_nor2
Cw_decided decided VSS 0.5f
Cw_done_b done_b VSS 0.5f
Cw_done done VSS 1f

* CKR retimer
* CKR is the gate's own decision through two CKV flip-flops. A separate sample of FREF_DLY could
* take an edge that the gate refused and raise CKR together with CKVS.
Xretime1 done ckv_p ckv_b ckr1 VDD VSS snapshot_dff
Xretime2 ckr1 ckv_p ckv_b ckr2 VDD VSS snapshot_dff
Xckrg ckr2 fref_p ckr_b VDD VSS snapshot_nand2 wn=0.65 wp=0.42 ; one inverter load
Xckro ckr_b CKR VDD VSS snapshot_inv wn=0.65 wp=1.3 ; one kit gate and wire
Cw_ckr1 ckr1 VSS 0.5f
Cw_ckr2 ckr2 VSS 0.5f
Cw_ckr_b ckr_b VSS 0.5f

* VPA sample latches, closed by the CKVS falling edge
Xvck1 ckvs_b vck_b VDD VSS snapshot_inv wn=0.42 wp=0.84 ; five latch enables
Xvck2 vck_b vck VDD VSS snapshot_inv wn=0.42 wp=0.84 ; five latch enables
Cw_vck_b vck_b VSS 2f
Cw_vck vck VSS 2f
Xs4 Q4 vck_b vck s4_b VDD VSS snapshot_latch
Xs3 Q3 vck_b vck s3_b VDD VSS snapshot_latch
Xs2 Q2 vck_b vck s2_b VDD VSS snapshot_latch
Xs1 Q1 vck_b vck s1_b VDD VSS snapshot_latch
Xs0 Q0 vck_b vck s0_b VDD VSS snapshot_latch
Xo4 s4_b VPA4 VDD VSS snapshot_inv wn=0.42 wp=0.84 ; one kit gate and wire
Xo3 s3_b VPA3 VDD VSS snapshot_inv wn=0.42 wp=0.84 ; one kit gate and wire
Xo2 s2_b VPA2 VDD VSS snapshot_inv wn=0.42 wp=0.84 ; one kit gate and wire
Xo1 s1_b VPA1 VDD VSS snapshot_inv wn=0.42 wp=0.84 ; one kit gate and wire
Xo0 s0_b VPA0 VDD VSS snapshot_inv wn=0.42 wp=0.84 ; one kit gate and wire
Cw_s4_b s4_b VSS 0.3f
Cw_s3_b s3_b VSS 0.3f
Cw_s2_b s2_b VSS 0.3f
Cw_s1_b s1_b VSS 0.3f
Cw_s0_b s0_b VSS 0.3f
.ends snapshot
