* LOGIC GATES
.subckt vpa_inv A Y VDD VSS wn=0.65 wp=1.3
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58} ; per instance
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} ; per instance
.ends vpa_inv

.subckt vpa_inv_lvt A Y VDD VSS wn=0.65 wp=1.3
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58} ; per instance
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} ; per instance
.ends vpa_inv_lvt

.subckt vpa_nand2 A B Y VDD VSS
XMN1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.13 pd=2.26 ps=1.14 ; two in series
XMN2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.13 as=0.24 pd=1.14 ps=2.26 ; two in series
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; matches the stack
XMP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; matches the stack
.ends vpa_nand2

.subckt vpa_nand3 A B C Y VDD VSS
XMN1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3 ; three in series
XMN2 n1 B n2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.15 pd=1.3 ps=1.3 ; three in series
XMN3 n2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=1.3 ps=2.58 ; three in series
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; single pull-up
XMP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; single pull-up
XMP3 Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; single pull-up
.ends vpa_nand3

.subckt vpa_nand4 A B C D Y VDD VSS
XMN1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.19 pd=3.1 ps=1.56 ; four in series
XMN2 n1 B n2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.19 as=0.19 pd=1.56 ps=1.56 ; four in series
XMN3 n2 C n3 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.19 as=0.19 pd=1.56 ps=1.56 ; four in series
XMN4 n3 D VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.19 as=0.37 pd=1.56 ps=3.1 ; four in series
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; single pull-up
XMP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; single pull-up
XMP3 Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; single pull-up
XMP4 Y D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; single pull-up
.ends vpa_nand4

* Y = A xor C, from both rails of each input
.subckt vpa_xor A AN C CN Y VDD VSS
XMN1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.1 pd=1.88 ps=0.95 ; two in series, light inputs
XMN2 n1 C VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1 as=0.19 pd=0.95 ps=1.88 ; two in series, light inputs
XMN3 Y AN n2 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.1 pd=1.88 ps=0.95 ; two in series, light inputs
XMN4 n2 CN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1 as=0.19 pd=0.95 ps=1.88 ; two in series, light inputs
XMP1 Y AN p1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.19 pd=3.1 ps=1.56 ; two in series, mobility
XMP2 p1 C VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.19 as=0.37 pd=1.56 ps=3.1 ; two in series, mobility
XMP3 Y A p2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.19 pd=3.1 ps=1.56 ; two in series, mobility
XMP4 p2 CN VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.19 as=0.37 pd=1.56 ps=3.1 ; two in series, mobility
.ends vpa_xor

* TSPC FLIP-FLOP
* RST high holds Y low, which sets QN high and Q low whatever CK does.
.subckt vpa_tspc CK RST D Q QI QN VDD VSS
XMP1 a D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; stacked with the clock device
XMP2 X CK a VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.13 pd=2.26 ps=1.14 ; stacked with the data device
XMN1 X D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, X only drives XMN2
Cw_x X VSS 0.5f

XMPR b RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.13 pd=2.26 ps=1.14 ; reset cut of the precharge
XMP3 Y CK b VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.13 as=0.24 pd=1.14 ps=2.26 ; modest precharge limits the falling-edge race on QN
XMN2 Y X c VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.49 as=0.25 pd=4.0 ps=2.0 ; on the count path
XMN3 c CK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.25 as=0.49 pd=2.0 ps=4.0 ; on the count path
XMNR Y RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; static hold, no race
Cw_y Y VSS 0.5f

XMP4 QN Y VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; on the count path
XMN4 QN CK e VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.37 as=0.19 pd=3.1 ps=1.56 ; on the count path
XMN5 e Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.19 as=0.37 pd=1.56 ps=3.1 ; on the count path

XMN6 Q QN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sample register input and wire only
XMP6 Q QN VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sample register input and wire only
XMN7 QI QN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; internal copy off the output path
XMP7 QI QN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; internal copy off the output path
.ends vpa_tspc

* COUNTER
.subckt vpa CKV RST_N Q4 Q3 Q2 Q1 Q0 DIV32 VDD VSS

* clock and reset buffers
Xckin CKV CKB VDD VSS vpa_inv_lvt wn=1.3 wp=2.6 ; fanout of three into the clock driver
Xckbuf CKB CK VDD VSS vpa_inv_lvt wn=4.0 wp=8.0 ; sharp edges into five flip-flops
Xrst RST_N RST VDD VSS vpa_inv wn=0.42 wp=0.84 ; reset is static
Cw_ckb CKB VSS 1f
Cw_ck CK VSS 8f
Cw_rst RST VSS 6f

* carries
Xcarry2 QI1 QI0 NC2 VDD VSS vpa_nand2
Xcarry3 QI2 QI1 QI0 NC3 VDD VSS vpa_nand3
Xcarry4 QI3 QI2 QI1 QI0 NC4 VDD VSS vpa_nand4
Xc2 NC2 C2 VDD VSS vpa_inv wn=0.42 wp=0.84 ; one xor input
Xc3 NC3 C3 VDD VSS vpa_inv wn=0.42 wp=0.84 ; one xor input
Xc4 NC4 C4 VDD VSS vpa_inv wn=0.42 wp=0.84 ; one xor input
Cw_nc2 NC2 VSS 1.5f
Cw_nc3 NC3 VSS 1.5f
Cw_nc4 NC4 VSS 1.5f
Cw_c2 C2 VSS 1f
Cw_c3 C3 VSS 1f
Cw_c4 C4 VSS 1f

* next state
Xd0 QI0 D0 VDD VSS vpa_inv wn=0.42 wp=0.84 ; one flip-flop input
Xd1 QI1 QN1 QI0 QN0 D1 VDD VSS vpa_xor
Xd2 QI2 QN2 C2 NC2 D2 VDD VSS vpa_xor
Xd3 QI3 QN3 C3 NC3 D3 VDD VSS vpa_xor
Xd4 QI4 QN4 C4 NC4 D4 VDD VSS vpa_xor
Cw_d0 D0 VSS 1f
Cw_d1 D1 VSS 1f
Cw_d2 D2 VSS 1f
Cw_d3 D3 VSS 1f
Cw_d4 D4 VSS 1f

* state
Xbit0 CK RST D0 Q0 QI0 QN0 VDD VSS vpa_tspc
Xbit1 CK RST D1 Q1 QI1 QN1 VDD VSS vpa_tspc
Xbit2 CK RST D2 Q2 QI2 QN2 VDD VSS vpa_tspc
Xbit3 CK RST D3 Q3 QI3 QN3 VDD VSS vpa_tspc
Xbit4 CK RST D4 Q4 QI4 QN4 VDD VSS vpa_tspc
Cw_qi0 QI0 VSS 3f
Cw_qi1 QI1 VSS 3f
Cw_qi2 QI2 VSS 2f
Cw_qi3 QI3 VSS 2f
Cw_qi4 QI4 VSS 1f
Cw_qn0 QN0 VSS 1f
Cw_qn1 QN1 VSS 1f
Cw_qn2 QN2 VSS 1f
Cw_qn3 QN3 VSS 1f
Cw_qn4 QN4 VSS 1.5f

* reference monitor tap
Xdiv QN4 DIV32 VDD VSS vpa_inv wn=0.65 wp=1.3 ; one kit gate and its wire
.ends vpa
