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
* Every fine unit is an NMOS gate on R3 whose source and drain follow the inverted bit, so the
* unit weights keep their ratios at every corner. At twice minimum length and more a gate changes
* by 2.1 fF/um between on and off and keeps 1.2 fF/um, against 0.5 and 0.8 fF/um at minimum
* length, and its change grows with its width alone at every corner. Bits 0 and 1 are narrower
* than a minimum gate, so each turns one gate on and a minimum gate off. Bits 1 to 3 weigh 8, 16
* and 32 times bit 0, so every carry below bit 4 lowers the frequency by 7 times bit 0, about 1.75
* mean steps, because the steps at the top of the bank shrink to about 0.65 of the mean at fast.
* An off gate still loads R3 with its overlap, so the bank spans only about 3.5 band steps at slow.
XMif0p CF0 FINE0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=3 ; about one minimum inverter per 0.5 fF of gate
XMif0n CF0 FINE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=3 ; as the PMOS
XMib0p CB0 CF0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=3 ; as for bit 0, for the minimum gate
XMib0n CB0 CF0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=3 ; as the PMOS
XMcf0 CF0 R3 CF0 VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.5 ad=0.13 as=0.13 pd=1.48 ps=1.48 ; bit 0, 0.03 um over the gate it turns off
XMcb0 CB0 R3 CB0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum width, off while the bit is set
XMif1p CF1 FINE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=4 ; about one minimum inverter per 0.5 fF of gate
XMif1n CF1 FINE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 ; as the PMOS
XMib1p CB1 CF1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=3 ; as for bit 0, for the minimum gate
XMib1n CB1 CF1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=3 ; as the PMOS
XMcf1 CF1 R3 CF1 VSS sky130_fd_pr__nfet_01v8 w=0.66 l=0.5 ad=0.19 as=0.19 pd=1.90 ps=1.90 ; bit 1, 8 times bit 0
XMcb1 CB1 R3 CB1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum width, off while the bit is set
XMif2p CF2 FINE2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=3 ; about one minimum inverter per 0.5 fF of gate
XMif2n CF2 FINE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=3 ; as the PMOS
XMcf2 CF2 R3 CF2 VSS sky130_fd_pr__nfet_01v8 w=0.48 l=0.5 ad=0.14 as=0.14 pd=1.54 ps=1.54 ; bit 2, 16 times bit 0
XMif3p CF3 FINE3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=6 ; about one minimum inverter per 0.5 fF of gate
XMif3n CF3 FINE3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=6 ; as the PMOS
XMcf3 CF3 R3 CF3 VSS sky130_fd_pr__nfet_01v8 w=0.96 l=0.5 ad=0.28 as=0.28 pd=2.50 ps=2.50 ; bit 3, 32 times bit 0

* THERMOMETER DECODER
* FINE7 to FINE4 turn on T1 to T15, Tn high when the four bits read n or more, so each step of
* the upper bits adds one equal unit and no unit is ever taken off on a carry.
XDt1 FINE7 FINE6 FINE5 FINE4 VSS VSS VDD VDD T1 sky130_fd_sc_hd__or4_1 ; smallest kit cells, the decoder only settles between codes
XDt2 FINE7 FINE6 FINE5 VSS VSS VDD VDD T2 sky130_fd_sc_hd__or3_1 ; as T1
XDt3 FINE5 FINE4 FINE6 FINE7 VSS VSS VDD VDD T3 sky130_fd_sc_hd__a211o_1 ; as T1
XDt4 FINE7 FINE6 VSS VSS VDD VDD T4 sky130_fd_sc_hd__or2_1 ; as T1
XDt5 FINE6 FINE5 FINE6 FINE4 FINE7 VSS VSS VDD VDD T5 sky130_fd_sc_hd__a221o_1 ; as T1
XDt6 FINE6 FINE5 FINE7 VSS VSS VDD VDD T6 sky130_fd_sc_hd__a21o_1 ; as T1
XDt7 FINE6 FINE5 FINE4 FINE7 VSS VSS VDD VDD T7 sky130_fd_sc_hd__a31o_1 ; as T1
XDt8 FINE7 VSS VSS VDD VDD T8 sky130_fd_sc_hd__buf_1 ; as T1, and keeps the unit driver off the FINE7 pin
XDt9 FINE6 FINE5 FINE4 FINE7 VSS VSS VDD VDD T9 sky130_fd_sc_hd__o31a_1 ; as T1
XDt10 FINE6 FINE5 FINE7 VSS VSS VDD VDD T10 sky130_fd_sc_hd__o21a_1 ; as T1
XDt11 FINE6 FINE5 FINE6 FINE4 FINE7 VSS VSS VDD VDD T11 sky130_fd_sc_hd__o221a_1 ; as T1
XDt12 FINE7 FINE6 VSS VSS VDD VDD T12 sky130_fd_sc_hd__and2_1 ; as T1
XDt13 FINE5 FINE4 FINE6 FINE7 VSS VSS VDD VDD T13 sky130_fd_sc_hd__o211a_1 ; as T1
XDt14 FINE7 FINE6 FINE5 VSS VSS VDD VDD T14 sky130_fd_sc_hd__and3_1 ; as T1
XDt15 FINE7 FINE6 FINE5 FINE4 VSS VSS VDD VDD T15 sky130_fd_sc_hd__and4_1 ; as T1

* THERMOMETER UNITS
* Each unit is a gate like bits 2 and 3 and weighs bits 0 to 3 together plus 7 times bit 0.
* MIM units here moved from 0.79 to 1.23 times bits 0 to 3 together between the fast and slow
* corners, and carries stepped back by up to 4.7 mean steps at fast.
XMit1p CT1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=13 ; about one minimum inverter per 0.5 fF of gate
XMit1n CT1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=13 ; as the PMOS
XMct1 CT1 R3 CT1 VSS sky130_fd_pr__nfet_01v8 w=1.92 l=0.5 ad=0.56 as=0.56 pd=4.42 ps=4.42 ; 64 times bit 0
XMit2p CT2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=13 ; about one minimum inverter per 0.5 fF of gate
XMit2n CT2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=13 ; as the PMOS
XMct2 CT2 R3 CT2 VSS sky130_fd_pr__nfet_01v8 w=1.92 l=0.5 ad=0.56 as=0.56 pd=4.42 ps=4.42 ; 64 times bit 0
XMit3p CT3 T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=13 ; about one minimum inverter per 0.5 fF of gate
XMit3n CT3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=13 ; as the PMOS
XMct3 CT3 R3 CT3 VSS sky130_fd_pr__nfet_01v8 w=1.92 l=0.5 ad=0.56 as=0.56 pd=4.42 ps=4.42 ; 64 times bit 0
XMit4p CT4 T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=13 ; about one minimum inverter per 0.5 fF of gate
XMit4n CT4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=13 ; as the PMOS
XMct4 CT4 R3 CT4 VSS sky130_fd_pr__nfet_01v8 w=1.92 l=0.5 ad=0.56 as=0.56 pd=4.42 ps=4.42 ; 64 times bit 0
XMit5p CT5 T5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=13 ; about one minimum inverter per 0.5 fF of gate
XMit5n CT5 T5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=13 ; as the PMOS
XMct5 CT5 R3 CT5 VSS sky130_fd_pr__nfet_01v8 w=1.92 l=0.5 ad=0.56 as=0.56 pd=4.42 ps=4.42 ; 64 times bit 0
XMit6p CT6 T6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=13 ; about one minimum inverter per 0.5 fF of gate
XMit6n CT6 T6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=13 ; as the PMOS
XMct6 CT6 R3 CT6 VSS sky130_fd_pr__nfet_01v8 w=1.92 l=0.5 ad=0.56 as=0.56 pd=4.42 ps=4.42 ; 64 times bit 0
XMit7p CT7 T7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=13 ; about one minimum inverter per 0.5 fF of gate
XMit7n CT7 T7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=13 ; as the PMOS
XMct7 CT7 R3 CT7 VSS sky130_fd_pr__nfet_01v8 w=1.92 l=0.5 ad=0.56 as=0.56 pd=4.42 ps=4.42 ; 64 times bit 0
XMit8p CT8 T8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=13 ; about one minimum inverter per 0.5 fF of gate
XMit8n CT8 T8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=13 ; as the PMOS
XMct8 CT8 R3 CT8 VSS sky130_fd_pr__nfet_01v8 w=1.92 l=0.5 ad=0.56 as=0.56 pd=4.42 ps=4.42 ; 64 times bit 0
XMit9p CT9 T9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=13 ; about one minimum inverter per 0.5 fF of gate
XMit9n CT9 T9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=13 ; as the PMOS
XMct9 CT9 R3 CT9 VSS sky130_fd_pr__nfet_01v8 w=1.92 l=0.5 ad=0.56 as=0.56 pd=4.42 ps=4.42 ; 64 times bit 0
XMit10p CT10 T10 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=13 ; about one minimum inverter per 0.5 fF of gate
XMit10n CT10 T10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=13 ; as the PMOS
XMct10 CT10 R3 CT10 VSS sky130_fd_pr__nfet_01v8 w=1.92 l=0.5 ad=0.56 as=0.56 pd=4.42 ps=4.42 ; 64 times bit 0
XMit11p CT11 T11 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=13 ; about one minimum inverter per 0.5 fF of gate
XMit11n CT11 T11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=13 ; as the PMOS
XMct11 CT11 R3 CT11 VSS sky130_fd_pr__nfet_01v8 w=1.92 l=0.5 ad=0.56 as=0.56 pd=4.42 ps=4.42 ; 64 times bit 0
XMit12p CT12 T12 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=13 ; about one minimum inverter per 0.5 fF of gate
XMit12n CT12 T12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=13 ; as the PMOS
XMct12 CT12 R3 CT12 VSS sky130_fd_pr__nfet_01v8 w=1.92 l=0.5 ad=0.56 as=0.56 pd=4.42 ps=4.42 ; 64 times bit 0
XMit13p CT13 T13 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=13 ; about one minimum inverter per 0.5 fF of gate
XMit13n CT13 T13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=13 ; as the PMOS
XMct13 CT13 R3 CT13 VSS sky130_fd_pr__nfet_01v8 w=1.92 l=0.5 ad=0.56 as=0.56 pd=4.42 ps=4.42 ; 64 times bit 0
XMit14p CT14 T14 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=13 ; about one minimum inverter per 0.5 fF of gate
XMit14n CT14 T14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=13 ; as the PMOS
XMct14 CT14 R3 CT14 VSS sky130_fd_pr__nfet_01v8 w=1.92 l=0.5 ad=0.56 as=0.56 pd=4.42 ps=4.42 ; 64 times bit 0
XMit15p CT15 T15 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=13 ; about one minimum inverter per 0.5 fF of gate
XMit15n CT15 T15 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=13 ; as the PMOS
XMct15 CT15 R3 CT15 VSS sky130_fd_pr__nfet_01v8 w=1.92 l=0.5 ad=0.56 as=0.56 pd=4.42 ps=4.42 ; 64 times bit 0

* PLATE KEEPERS
* Every coarse plate has a keeper that sinks about 0.5 uA, a mirror of the VBPD current. An off plate
* then settles within a few cycles with its low swing near VSS, where a floating plate crept up
* for 300 to 400 ns after it was cut off and made the frequency depend on earlier codes.
XMkp VK VBPD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; about 5 uA into the diode
XMkd VK VK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=10 ; ten keepers wide, so VK holds against the gate load of about 100 keepers
XMk1_0 B1_0 VK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; one keeper per unit
XMk2_0 B2_0 VK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; one keeper per unit
XMk3_0 B3_0 VK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; one keeper per unit
XMk1_1 B1_1 VK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 ; one keeper per unit
XMk2_1 B2_1 VK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 ; one keeper per unit
XMk3_1 B3_1 VK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 ; one keeper per unit
XMk1_2 B1_2 VK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 ; one keeper per unit
XMk2_2 B2_2 VK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 ; one keeper per unit
XMk3_2 B3_2 VK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 ; one keeper per unit
XMk1_3 B1_3 VK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 ; one keeper per unit
XMk2_3 B2_3 VK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 ; one keeper per unit
XMk3_3 B3_3 VK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 ; one keeper per unit
XMk1_4 B1_4 VK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16 ; one keeper per unit
XMk2_4 B2_4 VK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16 ; one keeper per unit
XMk3_4 B3_4 VK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16 ; one keeper per unit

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
Cw_VK VK VSS 2f
Cw_CB0 CB0 VSS 1f
Cw_CB1 CB1 VSS 1f
Cw_CT1 CT1 VSS 2f
Cw_CT2 CT2 VSS 2f
Cw_CT3 CT3 VSS 2f
Cw_CT4 CT4 VSS 2f
Cw_CT5 CT5 VSS 2f
Cw_CT6 CT6 VSS 2f
Cw_CT7 CT7 VSS 2f
Cw_CT8 CT8 VSS 2f
Cw_CT9 CT9 VSS 2f
Cw_CT10 CT10 VSS 2f
Cw_CT11 CT11 VSS 2f
Cw_CT12 CT12 VSS 2f
Cw_CT13 CT13 VSS 2f
Cw_CT14 CT14 VSS 2f
Cw_CT15 CT15 VSS 2f
Cw_T1 T1 VSS 0.5f
Cw_T2 T2 VSS 0.5f
Cw_T3 T3 VSS 0.5f
Cw_T4 T4 VSS 0.5f
Cw_T5 T5 VSS 0.5f
Cw_T6 T6 VSS 0.5f
Cw_T7 T7 VSS 0.5f
Cw_T8 T8 VSS 0.5f
Cw_T9 T9 VSS 0.5f
Cw_T10 T10 VSS 0.5f
Cw_T11 T11 VSS 0.5f
Cw_T12 T12 VSS 0.5f
Cw_T13 T13 VSS 0.5f
Cw_T14 T14 VSS 0.5f
Cw_T15 T15 VSS 0.5f
.ends dco
