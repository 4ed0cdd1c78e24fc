* ENABLE LATCH
.subckt outbuf_latch D CK CKB Q VDD VSS
XMP1 p1 D VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.19 pd=3.1 ps=1.56 ; two in series, short setup window
XMP2 QB CK p1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.19 as=0.37 pd=1.56 ps=3.1 ; two in series, short setup window
XMN2 QB CKB n1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.1 pd=1.88 ps=0.95 ; two in series, short setup window
XMN1 n1 D VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1 as=0.19 pd=0.95 ps=1.88 ; two in series, short setup window

XMP3 p2 Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.07 pd=1.42 ps=0.72 ; minimum keeper
XMP4 QB CKB p2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.07 as=0.12 pd=0.72 ps=1.42 ; minimum keeper
XMN4 QB CK n2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.07 pd=1.42 ps=0.72 ; minimum keeper
XMN3 n2 Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.07 as=0.12 pd=0.72 ps=1.42 ; minimum keeper
Cw_qb QB VSS 0.5f

XMN5 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 ; quick regeneration into the gate
XMP5 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 ; quick regeneration into the gate
.ends outbuf_latch

* DRIVER STAGE
.subckt outbuf_inv A Y VDD VSS wn=0.65 wp=1.3
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58} ; per instance
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} ; per instance
.ends outbuf_inv

* GATED BUFFER
.subckt outbuf CKV OUT_EN CKOUT VDD VSS
Xckb CKV CKB VDD VSS outbuf_inv wn=0.65 wp=1.3 ; latch clocks only, kept sharp
Cw_ckb CKB VSS 1f

* enable register
* The master samples OUT_EN on the CKV falling edge, so a metastable sample has the whole low
* phase to resolve before the gate latch closes.
Xmaster OUT_EN CKB CKV ENM VDD VSS outbuf_latch
Xlatch ENM CKV CKB EN VDD VSS outbuf_latch
Cw_enm ENM VSS 1f
Cw_en EN VSS 1f

* CKV and EN
XMN1 GB CKV n1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3 ; two in series, drives the first stage
XMN2 n1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=1.3 ps=2.58 ; two in series, drives the first stage
XMP1 GB CKV VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; single pull-up
XMP2 GB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; single pull-up
Cw_gb GB VSS 1f

* tapered chain into 150 fF
Xdrv1 GB D1 VDD VSS outbuf_inv wn=1.0 wp=2.0 ; fanout of three
Xdrv2 D1 D2 VDD VSS outbuf_inv wn=3.0 wp=6.0 ; fanout of three
Xdrv3 D2 CKOUT VDD VSS outbuf_inv wn=9.0 wp=18.0 ; fanout of about four into the load
Cw_d1 D1 VSS 1f
Cw_d2 D2 VSS 2f
.ends outbuf
