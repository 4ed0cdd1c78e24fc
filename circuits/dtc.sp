* LOGIC GATES
.subckt dtc_inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, decode only
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; twice the NMOS for balanced edges
.ends dtc_inv

* Gate driver for one unit, repeated m = weight times beside its bank. Scaling the driver with the
* bank keeps every gate line equally stiff against the coupling from N, which otherwise makes a large
* bank worth less per unit than a small one.
.subckt dtc_inv_slow A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long channel ramps the unit gate in about 0.3 ns
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long channel, ramp near that of the NMOS
.ends dtc_inv_slow

.subckt dtc_buf A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives up to 32 unit drivers in under 1 ns
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the NMOS
.ends dtc_buf

* T and TN for a bank of the given number of units, from its low-active select
.subckt dtc_drive SEL_N T TN VDD VSS units=1
XB1 SEL_N SEL VDD VSS dtc_buf
XB2 SEL SEL_B VDD VSS dtc_buf
XST SEL_B T VDD VSS dtc_inv_slow m={units}
XSN SEL TN VDD VSS dtc_inv_slow m={units}
Cw_sel SEL VSS 1f
Cw_sel_b SEL_B VSS 1f
.ends dtc_drive

.subckt dtc_nor2 A B Y VDD VSS
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, static path
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, static path
XPA M A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; series stack, static path
XPB Y B M VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; series stack, static path
Cw_m M VSS 0.1f
.ends dtc_nor2

.subckt dtc_nand2 A B Y VDD VSS
XNA M A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; series stack, static path
XNB Y B M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; series stack, static path
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, static path
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, static path
Cw_m M VSS 0.1f
.ends dtc_nand2

* Y = not (A and B or C)
.subckt dtc_aoi21 A B C Y VDD VSS
XNA M A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; series stack, static path
XNB Y B M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; series stack, static path
XNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, static path
XPA P A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum useful, static path
XPB P B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum useful, static path
XPC Y C P VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; series with the pair, static path
Cw_m M VSS 0.1f
Cw_p P VSS 0.1f
.ends dtc_aoi21

* DELAY CELLS
* A unit is one 1 um by 1 um MIM capacitor to ground, joined to the delay node N by a transmission
* gate. Every bank is built from identical units (m = weight), so junction and wire loads scale
* exactly with the capacitance. An unselected plate is cut off and holds its charge, so the delay
* never depends on when the unit was switched off.
.subckt dtc_coarse IN T TN OUT VDD VSS
XND N IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sets the LSB with the unit capacitor, 4 ps at fast
XPD N IN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; untimed edge, must still pass the full load within half a period
XNR OUT N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; restores the slow ramp on N
XPR OUT N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; timed edge, drives the next cell

XC P VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=32 ; 32 units, one coarse step
XNS N T P VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32 ; one per unit, passes the rising edge
XPS N TN P VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 ; one per unit, carries the timed falling edge and is widened to keep the unit RC near 8 ps at slow

Cw_n N VSS 2f
Cw_p P VSS 1.6f
.ends dtc_coarse

.subckt dtc_fine IN T4 T3 T2 T1 T0 TN4 TN3 TN2 TN1 TN0 OUT VDD VSS
XND N IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as the coarse cell, keeps the 32:1 ratio
XPD N IN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; same as the coarse cell
XNR OUT N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as the coarse cell
XPR OUT N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as the coarse cell

XC4 P4 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 ; 16 units
XNS4 N T4 P4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16 ; one per unit
XPS4 N TN4 P4 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 ; one per unit
XC3 P3 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 ; 8 units
XNS3 N T3 P3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 ; one per unit
XPS3 N TN3 P3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 ; one per unit
XC2 P2 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 ; 4 units
XNS2 N T2 P2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 ; one per unit
XPS2 N TN2 P2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 ; one per unit
XC1 P1 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 ; 2 units
XNS1 N T1 P1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 ; one per unit
XPS1 N TN1 P1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 ; one per unit
XC0 P0 VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; one unit, the LSB
XNS0 N T0 P0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; unit gate
XPS0 N TN0 P0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit gate

Cw_n N VSS 2f
Cw_p4 P4 VSS 0.8f
Cw_p3 P3 VSS 0.4f
Cw_p2 P2 VSS 0.2f
Cw_p1 P1 VSS 0.1f
Cw_p0 P0 VSS 0.05f
.ends dtc_fine

* DTC
.subckt dtc FREF CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 FREF_DLY VDD VSS

* Input buffer
XNI1 FIN_N FREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 ; light load on the reference driver
XPI1 FIN_N FREF VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; twice the NMOS
XNI2 FIN FIN_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the first cell like a restoring inverter
XPI2 FIN FIN_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the first cell like a restoring inverter

* Delay chain
XF FIN FT4 FT3 FT2 FT1 FT0 FTN4 FTN3 FTN2 FTN1 FTN0 S0 VDD VSS dtc_fine
XCELL1 S0 T1 TN1 S1 VDD VSS dtc_coarse
XCELL2 S1 T2 TN2 S2 VDD VSS dtc_coarse
XCELL3 S2 T3 TN3 S3 VDD VSS dtc_coarse
XCELL4 S3 T4 TN4 S4 VDD VSS dtc_coarse
XCELL5 S4 T5 TN5 S5 VDD VSS dtc_coarse
XCELL6 S5 T6 TN6 S6 VDD VSS dtc_coarse
XCELL7 S6 T7 TN7 S7 VDD VSS dtc_coarse
XCELL8 S7 T8 TN8 S8 VDD VSS dtc_coarse
XCELL9 S8 T9 TN9 S9 VDD VSS dtc_coarse
XCELL10 S9 T10 TN10 S10 VDD VSS dtc_coarse
XCELL11 S10 T11 TN11 S11 VDD VSS dtc_coarse
XCELL12 S11 T12 TN12 S12 VDD VSS dtc_coarse
XCELL13 S12 T13 TN13 S13 VDD VSS dtc_coarse
XCELL14 S13 T14 TN14 S14 VDD VSS dtc_coarse
XCELL15 S14 T15 TN15 S15 VDD VSS dtc_coarse

* Output buffer
XNO1 OUT_N S15 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same load on S15 as on the other cell outputs
XPO1 OUT_N S15 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; same load on S15 as on the other cell outputs
XNO2 FREF_DLY OUT_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 10 fF of snapshot input plus wire
XPO2 FREF_DLY OUT_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 fF of snapshot input plus wire

* Fine code
XBF4 CODE4 CODE4_N VDD VSS dtc_inv
XBF3 CODE3 CODE3_N VDD VSS dtc_inv
XBF2 CODE2 CODE2_N VDD VSS dtc_inv
XBF1 CODE1 CODE1_N VDD VSS dtc_inv
XBF0 CODE0 CODE0_N VDD VSS dtc_inv
XDF4 CODE4_N FT4 FTN4 VDD VSS dtc_drive units=16
XDF3 CODE3_N FT3 FTN3 VDD VSS dtc_drive units=8
XDF2 CODE2_N FT2 FTN2 VDD VSS dtc_drive units=4
XDF1 CODE1_N FT1 FTN1 VDD VSS dtc_drive units=2
XDF0 CODE0_N FT0 FTN0 VDD VSS dtc_drive units=1

* Coarse decode, upper pair U and lower pair L
XU1N CODE8 CODE7 U1_N VDD VSS dtc_nor2
XU1 U1_N U1 VDD VSS dtc_inv
XU2N CODE8 U2_N VDD VSS dtc_inv
XU2 U2_N U2 VDD VSS dtc_inv
XU3N CODE8 CODE7 U3_N VDD VSS dtc_nand2
XU3 U3_N U3 VDD VSS dtc_inv
XL1N CODE6 CODE5 L1_N VDD VSS dtc_nor2
XL1 L1_N L1 VDD VSS dtc_inv
XL2N CODE6 L2_N VDD VSS dtc_inv
XL2 L2_N L2 VDD VSS dtc_inv
XL3N CODE6 CODE5 L3_N VDD VSS dtc_nand2
XL3 L3_N L3 VDD VSS dtc_inv

* Thermometer, low active
XD1 U1 L1 T1_N VDD VSS dtc_nor2
XD2 U1 L2 T2_N VDD VSS dtc_nor2
XD3 U1 L3 T3_N VDD VSS dtc_nor2
XD5 U1 L1 U2 T5_N VDD VSS dtc_aoi21
XD6 U1 L2 U2 T6_N VDD VSS dtc_aoi21
XD7 U1 L3 U2 T7_N VDD VSS dtc_aoi21
XD9 U2 L1 U3 T9_N VDD VSS dtc_aoi21
XD10 U2 L2 U3 T10_N VDD VSS dtc_aoi21
XD11 U2 L3 U3 T11_N VDD VSS dtc_aoi21
XD13 U3 L1 T13_N VDD VSS dtc_nand2
XD14 U3 L2 T14_N VDD VSS dtc_nand2
XD15 U3 L3 T15_N VDD VSS dtc_nand2

* Gate drivers
XDRV1 T1_N T1 TN1 VDD VSS dtc_drive units=32
XDRV2 T2_N T2 TN2 VDD VSS dtc_drive units=32
XDRV3 T3_N T3 TN3 VDD VSS dtc_drive units=32
XDRV4 U1_N T4 TN4 VDD VSS dtc_drive units=32
XDRV5 T5_N T5 TN5 VDD VSS dtc_drive units=32
XDRV6 T6_N T6 TN6 VDD VSS dtc_drive units=32
XDRV7 T7_N T7 TN7 VDD VSS dtc_drive units=32
XDRV8 U2_N T8 TN8 VDD VSS dtc_drive units=32
XDRV9 T9_N T9 TN9 VDD VSS dtc_drive units=32
XDRV10 T10_N T10 TN10 VDD VSS dtc_drive units=32
XDRV11 T11_N T11 TN11 VDD VSS dtc_drive units=32
XDRV12 U3_N T12 TN12 VDD VSS dtc_drive units=32
XDRV13 T13_N T13 TN13 VDD VSS dtc_drive units=32
XDRV14 T14_N T14 TN14 VDD VSS dtc_drive units=32
XDRV15 T15_N T15 TN15 VDD VSS dtc_drive units=32

* WIRE LOADS
Cw_fin_n FIN_N VSS 1f
Cw_fin FIN VSS 2f
Cw_s0 S0 VSS 2f
Cw_s1 S1 VSS 2f
Cw_s2 S2 VSS 2f
Cw_s3 S3 VSS 2f
Cw_s4 S4 VSS 2f
Cw_s5 S5 VSS 2f
Cw_s6 S6 VSS 2f
Cw_s7 S7 VSS 2f
Cw_s8 S8 VSS 2f
Cw_s9 S9 VSS 2f
Cw_s10 S10 VSS 2f
Cw_s11 S11 VSS 2f
Cw_s12 S12 VSS 2f
Cw_s13 S13 VSS 2f
Cw_s14 S14 VSS 2f
Cw_s15 S15 VSS 2f
Cw_out_n OUT_N VSS 1f
Cw_code4_n CODE4_N VSS 1f
Cw_code3_n CODE3_N VSS 1f
Cw_code2_n CODE2_N VSS 1f
Cw_code1_n CODE1_N VSS 1f
Cw_code0_n CODE0_N VSS 1f
Cw_ft4 FT4 VSS 1.6f
Cw_ft3 FT3 VSS 0.8f
Cw_ft2 FT2 VSS 0.4f
Cw_ft1 FT1 VSS 0.2f
Cw_ft0 FT0 VSS 0.1f
Cw_ftn4 FTN4 VSS 1.6f
Cw_ftn3 FTN3 VSS 0.8f
Cw_ftn2 FTN2 VSS 0.4f
Cw_ftn1 FTN1 VSS 0.2f
Cw_ftn0 FTN0 VSS 0.1f
Cw_u1_n U1_N VSS 2f
Cw_u1 U1 VSS 3f
Cw_u2_n U2_N VSS 2f
Cw_u2 U2 VSS 3f
Cw_u3_n U3_N VSS 2f
Cw_u3 U3 VSS 3f
Cw_l1_n L1_N VSS 1f
Cw_l1 L1 VSS 3f
Cw_l2_n L2_N VSS 1f
Cw_l2 L2 VSS 3f
Cw_l3_n L3_N VSS 1f
Cw_l3 L3 VSS 3f
Cw_t1_n T1_N VSS 1f
Cw_t2_n T2_N VSS 1f
Cw_t3_n T3_N VSS 1f
Cw_t5_n T5_N VSS 1f
Cw_t6_n T6_N VSS 1f
Cw_t7_n T7_N VSS 1f
Cw_t9_n T9_N VSS 1f
Cw_t10_n T10_N VSS 1f
Cw_t11_n T11_N VSS 1f
Cw_t13_n T13_N VSS 1f
Cw_t14_n T14_N VSS 1f
Cw_t15_n T15_N VSS 1f
Cw_t1 T1 VSS 3.2f
Cw_t2 T2 VSS 3.2f
Cw_t3 T3 VSS 3.2f
Cw_t4 T4 VSS 3.2f
Cw_t5 T5 VSS 3.2f
Cw_t6 T6 VSS 3.2f
Cw_t7 T7 VSS 3.2f
Cw_t8 T8 VSS 3.2f
Cw_t9 T9 VSS 3.2f
Cw_t10 T10 VSS 3.2f
Cw_t11 T11 VSS 3.2f
Cw_t12 T12 VSS 3.2f
Cw_t13 T13 VSS 3.2f
Cw_t14 T14 VSS 3.2f
Cw_t15 T15 VSS 3.2f
Cw_tn1 TN1 VSS 3.2f
Cw_tn2 TN2 VSS 3.2f
Cw_tn3 TN3 VSS 3.2f
Cw_tn4 TN4 VSS 3.2f
Cw_tn5 TN5 VSS 3.2f
Cw_tn6 TN6 VSS 3.2f
Cw_tn7 TN7 VSS 3.2f
Cw_tn8 TN8 VSS 3.2f
Cw_tn9 TN9 VSS 3.2f
Cw_tn10 TN10 VSS 3.2f
Cw_tn11 TN11 VSS 3.2f
Cw_tn12 TN12 VSS 3.2f
Cw_tn13 TN13 VSS 3.2f
Cw_tn14 TN14 VSS 3.2f
Cw_tn15 TN15 VSS 3.2f
.ends dtc
