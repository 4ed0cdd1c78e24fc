.subckt dco VBN BAND4 BAND3 BAND2 BAND1 BAND0 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 EN CKV VDD VSS

* PMOS STARVING BIAS
XMbn VBPD VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 ; twice the reference diode, about 90 uA
XMbp VBPD VBPD VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 ; 3x width balances the hole mobility

* STARVING SOURCES
XMsn1 S1N VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=38 ; same unit as the bias diode, so the mirror tracks it
XMsp1 S1P VBPD VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=38 ; matches the NMOS side
XMsn2 S2N VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=38 ; as stage 1
XMsp2 S2P VBPD VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=38 ; as stage 1
XMsn3 S3N VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=38 ; as stage 1
XMsp3 S3P VBPD VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=38 ; as stage 1

* RING
* Stage 1 is a NAND with EN. EN low holds R1 high, R2 low and R3 high, so CKV rests low
* and the first edge after EN rises is always a falling R1.
XMp1 R1 R3 S1P VDD sky130_fd_pr__pfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; twice minimum length for flicker, wide enough that the starving sources set the current
XMn1 R1 R3 E1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; half the PMOS width
XMen E1 EN S1N VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; twice Mn1 at minimum length to keep stage 1 close to the others
XMpu R1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, only holds R1 while disabled
XMp2 R2 R1 S2P VDD sky130_fd_pr__pfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as Mp1
XMn2 R2 R1 S2N VSS sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as Mn1
XMp3 R3 R2 S3P VDD sky130_fd_pr__pfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as Mp1
XMn3 R3 R2 S3N VSS sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as Mn1

* OUTPUT
XMo1p O1 R2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; small, to load R2 lightly
XMo1n O1 R2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; small, to load R2 lightly
XMo2p CKV O1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sized for 25 fF of gates on CKV plus wire
XMo2n CKV O1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half the PMOS width

* COARSE BANK
* One MIM unit (1.3 um square, about 4 fF) per LSB on each ring node, each behind its own
* minimum switch. Off, a unit leaves only the switch junction in series with it.
XCb1_0 R1 B1_0 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=1 ; one unit
XCb2_0 R2 B2_0 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=1 ; one unit
XCb3_0 R3 B3_0 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=1 ; one unit
XMsw1_0 B1_0 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; one switch per unit
XMsw2_0 B2_0 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; one switch per unit
XMsw3_0 B3_0 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; one switch per unit
XCb1_1 R1 B1_1 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=2 ; two units
XCb2_1 R2 B2_1 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=2 ; two units
XCb3_1 R3 B3_1 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=2 ; two units
XMsw1_1 B1_1 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 ; one switch per unit
XMsw2_1 B2_1 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 ; one switch per unit
XMsw3_1 B3_1 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 ; one switch per unit
XCb1_2 R1 B1_2 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 ; four units
XCb2_2 R2 B2_2 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 ; four units
XCb3_2 R3 B3_2 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=4 ; four units
XMsw1_2 B1_2 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 ; one switch per unit
XMsw2_2 B2_2 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 ; one switch per unit
XMsw3_2 B3_2 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 ; one switch per unit
XCb1_3 R1 B1_3 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=8 ; eight units
XCb2_3 R2 B2_3 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=8 ; eight units
XCb3_3 R3 B3_3 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=8 ; eight units
XMsw1_3 B1_3 BAND3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 ; one switch per unit
XMsw2_3 B2_3 BAND3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 ; one switch per unit
XMsw3_3 B3_3 BAND3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 ; one switch per unit
XCb1_4 R1 B1_4 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=16 ; sixteen units
XCb2_4 R2 B2_4 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=16 ; sixteen units
XCb3_4 R3 B3_4 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 m=16 ; sixteen units
XMsw1_4 B1_4 BAND4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16 ; one switch per unit
XMsw2_4 B2_4 BAND4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16 ; one switch per unit
XMsw3_4 B3_4 BAND4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16 ; one switch per unit

* FINE BANK ON R3
* Bits 0 to 3 are NMOS gates whose source and drain follow the inverted bit. A minimum
* gate moves R3 by about 0.1 fF, far below the smallest MIM, so the low bits cannot use MIM.
XMif0p CF0 FINE0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum inverter
XMif0n CF0 FINE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum inverter
XMcf0 CF0 R3 CF0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; one LSB
XMif1p CF1 FINE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum inverter
XMif1n CF1 FINE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum inverter
XMcf1 CF1 R3 CF1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 ; two LSB
XMif2p CF2 FINE2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum inverter
XMif2n CF2 FINE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum inverter
XMcf2 CF2 R3 CF2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 ; four LSB
XMif3p CF3 FINE3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum inverter
XMif3n CF3 FINE3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum inverter
XMcf3 CF3 R3 CF3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 ; eight LSB

* Bits 4 to 7 are switched MIM units of 1.15 um square, each worth sixteen LSB.
XCf4 R3 F4 sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 m=1 ; sixteen LSB
XMfsw4 F4 FINE4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; one switch per unit
XCf5 R3 F5 sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 m=2 ; 32 LSB
XMfsw5 F5 FINE5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 ; one switch per unit
XCf6 R3 F6 sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 m=4 ; 64 LSB
XMfsw6 F6 FINE6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 ; one switch per unit
XCf7 R3 F7 sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15 m=8 ; 128 LSB
XMfsw7 F7 FINE7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 ; one switch per unit

* WIRE LOAD
Cw_VBPD VBPD VSS 2f
Cw_S1N S1N VSS 1f
Cw_S2N S2N VSS 1f
Cw_S3N S3N VSS 1f
Cw_S1P S1P VSS 1f
Cw_S2P S2P VSS 1f
Cw_S3P S3P VSS 1f
Cw_E1 E1 VSS 0.5f
Cw_R1 R1 VSS 3f
Cw_R2 R2 VSS 3f
Cw_R3 R3 VSS 3f
Cw_O1 O1 VSS 1f
Cw_B1_0 B1_0 VSS 0.2f
Cw_B2_0 B2_0 VSS 0.2f
Cw_B3_0 B3_0 VSS 0.2f
Cw_B1_1 B1_1 VSS 0.4f
Cw_B2_1 B2_1 VSS 0.4f
Cw_B3_1 B3_1 VSS 0.4f
Cw_B1_2 B1_2 VSS 0.8f
Cw_B2_2 B2_2 VSS 0.8f
Cw_B3_2 B3_2 VSS 0.8f
Cw_B1_3 B1_3 VSS 1.6f
Cw_B2_3 B2_3 VSS 1.6f
Cw_B3_3 B3_3 VSS 1.6f
Cw_B1_4 B1_4 VSS 3.2f
Cw_B2_4 B2_4 VSS 3.2f
Cw_B3_4 B3_4 VSS 3.2f
Cw_CF0 CF0 VSS 1f
Cw_CF1 CF1 VSS 1f
Cw_CF2 CF2 VSS 1f
Cw_CF3 CF3 VSS 1f
Cw_F4 F4 VSS 0.2f
Cw_F5 F5 VSS 0.4f
Cw_F6 F6 VSS 0.8f
Cw_F7 F7 VSS 1.6f
.ends dco
