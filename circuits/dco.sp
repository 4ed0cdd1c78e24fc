.subckt dco VBN BAND4 BAND3 BAND2 BAND1 BAND0 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 EN CKV VDD VSS

* TAIL CURRENT
* The ring runs from VDDR, fed by one PMOS source, so its frequency follows the tail current
* and not the supply. The tail has no cascode because VDDR sits near 1.15 V and a second
* device would leave the source in triode at 1.71 V.
XMbn VBPD VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 ; twice the bias diode, about 80 uA, long like it so its current stays flat against the drain
XMbp VBPD VBPD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 ; wide enough that the tail stays saturated at 1.71 V
XMt VDDR VBPF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=33 ; about 320 uA, which keeps the top band under 1.5 GHz at ff, 125 C and 1.71 V

* TAIL FILTER
* The tail copies the bias noise eight times over, and the ring turns tail current straight into
* frequency. Rtf and Ctf put a 40 kHz corner between them. Rtf is large so that its own noise,
* 4kT/R through the gain of the tail, stays below the tail's own.
XRtf VBPD VBPF VSS sky130_fd_pr__res_xhigh_po_0p69 l=138 ; about 400 kOhm
XCtf VBPF VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6 ; about 11 pF to VDD, so supply steps leave the tail's gate drive alone. MIM, as a MOS capacitor leaked 65 nA through Rtf
XMbyp VBPD ENBS VBPF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 5 kOhm, small so that its release moves VBPF by less than 0.1 mV

* BYPASS RELEASE
* Mbyp shorts Rtf while the dco is disabled and for 170 to 450 ns after EN rises (fast to slow),
* so the filter starts settled and the enable transient on VBPD is not held for 4 us. Released
* at EN, VBPF was left 8 mV low, 5% of frequency.
XMdp ENBS EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; recharges at once when EN falls
XMdn1 ENBS EN ND1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak stack of three, sets the delay with Cd. A single 20 um device has no valid ss model
XMdn2 ND1 EN ND2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as Mdn1
XMdn3 ND2 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as Mdn1
XCd ENBS VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1 ; about 0.8 pF

* VDDR CLAMP
* While disabled, the tail current runs through Mcl1, which holds VDDR near its running level.
* Without it VDDR rests at VDD and its 0.65 V drop at enable kicks VBPF through the tail.
XMcl1 VDDR VDDR NCL VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 1.15 to 1.36 V at the tail current
XMcl2 NCL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; switch, small drop

* RING
* Stage 1 is a NAND with EN. EN low holds R1 high, R2 low and R3 high, so CKV rests low
* and the first edge after EN rises is always a falling R1.
* The ring PMOS sit in their own well on VDDR, so the supply does not move their threshold.
* They are at minimum length because a 0.3 um PMOS needs about 1.5 V of VDDR.
XMp1 R1 R3 VDDR VDDR sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; strong enough to keep VDDR low for the tail
XMn1 R1 R3 E1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twice minimum length for flicker, half the PMOS width
XMen E1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; twice Mn1 at minimum length to keep stage 1 close to the others
XMpu R1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, only holds R1 while disabled
XMp2 R2 R1 VDDR VDDR sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as Mp1
XMn2 R2 R1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as Mn1
XMp3 R3 R2 VDDR VDDR sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; as Mp1
XMn3 R3 R2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as Mn1

* OUTPUT
* The ring swings only to VDDR. Its phase is carried across to VDD by a coupling capacitor into
* an inverter held at its own threshold by Rf, which keeps CKV near 50% duty at every corner.
* Rf times Cc is about 5 ns, long against the slowest period and short against the start.
XMo1p O1 R2 VDDR VDDR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; small, to load R2 lightly
XMo1n O1 R2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; small, to load R2 lightly
XMo2p O2 O1 VDDR VDDR sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives Cc at 1.5 GHz
XMo2n O2 O1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half the PMOS width
XCc O2 X sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1 ; about 35 fF, four times the load on X
XRf X Y VSS sky130_fd_pr__res_xhigh_po_0p69 l=40 ; about 120 kOhm
XMo3p Y X VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; threshold near VDD/2
XMo3n Y X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half the PMOS width

* CKV is a NOR with ENB, so it rests low while the self-biased inverter sits at its threshold.
XMeip ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum inverter
XMein ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum inverter
XMo4p1 O4 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice a lone output PMOS, as it sits in a stack of two
XMo4p2 CKV Y O4 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as Mo4p1
XMo4n1 CKV Y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half a lone output PMOS
XMo4n2 CKV ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds CKV low while disabled

* COARSE BANK
* One MIM unit (1.5 um square, about 5 fF) per LSB on each ring node, each behind its own
* minimum switch. Off, a unit leaves only the switch junction in series with it.
XCb1_0 R1 B1_0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=1 ; one unit
XCb2_0 R2 B2_0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=1 ; one unit
XCb3_0 R3 B3_0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=1 ; one unit
XMsw1_0 B1_0 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; one switch per unit
XMsw2_0 B2_0 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; one switch per unit
XMsw3_0 B3_0 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; one switch per unit
XCb1_1 R1 B1_1 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=2 ; two units
XCb2_1 R2 B2_1 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=2 ; two units
XCb3_1 R3 B3_1 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=2 ; two units
XMsw1_1 B1_1 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 ; one switch per unit
XMsw2_1 B2_1 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 ; one switch per unit
XMsw3_1 B3_1 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2 ; one switch per unit
XCb1_2 R1 B1_2 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=4 ; four units
XCb2_2 R2 B2_2 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=4 ; four units
XCb3_2 R3 B3_2 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=4 ; four units
XMsw1_2 B1_2 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 ; one switch per unit
XMsw2_2 B2_2 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 ; one switch per unit
XMsw3_2 B3_2 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 ; one switch per unit
XCb1_3 R1 B1_3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=8 ; eight units
XCb2_3 R2 B2_3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=8 ; eight units
XCb3_3 R3 B3_3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=8 ; eight units
XMsw1_3 B1_3 BAND3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 ; one switch per unit
XMsw2_3 B2_3 BAND3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 ; one switch per unit
XMsw3_3 B3_3 BAND3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8 ; one switch per unit
XCb1_4 R1 B1_4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=16 ; sixteen units
XCb2_4 R2 B2_4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=16 ; sixteen units
XCb3_4 R3 B3_4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=16 ; sixteen units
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
Cw_VBPF VBPF VSS 2f
Cw_ENBS ENBS VSS 0.5f
Cw_ND1 ND1 VSS 0.2f
Cw_ND2 ND2 VSS 0.2f
Cw_NCL NCL VSS 0.5f
Cw_VDDR VDDR VSS 3f
Cw_E1 E1 VSS 0.5f
Cw_R1 R1 VSS 3f
Cw_R2 R2 VSS 3f
Cw_R3 R3 VSS 3f
Cw_O1 O1 VSS 1f
Cw_O2 O2 VSS 1f
Cw_X X VSS 1f
Cw_Y Y VSS 1f
Cw_ENB ENB VSS 0.5f
Cw_O4 O4 VSS 0.5f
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
