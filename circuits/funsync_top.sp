.subckt funsync_top FREF RST_N BIAS_EN TRIM2 TRIM1 TRIM0 DCO_EN
+ DTC8 DTC7 DTC6 DTC5 DTC4 DTC3 DTC2 DTC1 DTC0
+ BAND4 BAND3 BAND2 BAND1 BAND0
+ FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0
+ OUT_EN CKR TDC7 TDC6 TDC5 TDC4 TDC3 TDC2 TDC1 TDC0
+ VPA4 VPA3 VPA2 VPA1 VPA0 DIV32 CKOUT VDDA VSS

* BIAS AND OSCILLATOR
Xbias BIAS_EN TRIM2 TRIM1 TRIM0 VBN VBP VDDA VSS bias
Xdco VBN BAND4 BAND3 BAND2 BAND1 BAND0 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0
+ DCO_EN CKV VDDA VSS dco

* VARIABLE-PHASE COUNTER
Xvpa CKV RST_N Q4 Q3 Q2 Q1 Q0 DIV32 VDDA VSS vpa

* REFERENCE PATH
Xdtc FREF DTC8 DTC7 DTC6 DTC5 DTC4 DTC3 DTC2 DTC1 DTC0 FREF_DLY VDDA VSS dtc
Xsnapshot FREF_DLY CKV Q4 Q3 Q2 Q1 Q0 CKVS CKR VPA4 VPA3 VPA2 VPA1 VPA0 TDC_START VDDA VSS snapshot
Xtdc TDC_START CKVS TDC7 TDC6 TDC5 TDC4 TDC3 TDC2 TDC1 TDC0 VDDA VSS tdc

* OUTPUT
Xoutbuf CKV OUT_EN CKOUT VDDA VSS outbuf

* WIRE LOADS
* CKV runs from the ring to three blocks, about 150 um of metal 2
Cw_ckv CKV VSS 12f
Cw_q4 Q4 VSS 2f
Cw_q3 Q3 VSS 2f
Cw_q2 Q2 VSS 2f
Cw_q1 Q1 VSS 2f
Cw_q0 Q0 VSS 2f
Cw_vbn VBN VSS 5f
Cw_vbp VBP VSS 2f
Cw_fref_dly FREF_DLY VSS 4f
Cw_ckvs CKVS VSS 4f
Cw_tdc_start TDC_START VSS 3f
.ends funsync_top
