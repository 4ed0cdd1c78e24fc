DTC rising-edge delay over the INL span and the full code

* CODE is 511 from the start and at the reference edge at 40 ns, then counts up from code 0 at
* 60 ns, one code a reference period. CODE changes 8 ns after each reference edge, after the
* rising edge has left the chain and before FREF falls, as the loop's CKR does.

* SUPPLIES
Vdut vdd_dtc 0 {vdd}
Vdrv vdd_drv 0 {vdd}

* REFERENCE
Vref ref_src 0 PULSE({vdd} 0 19.95n 100p 100p 9.9n 20n)
Xref ref_src 0 0 vdd_drv vdd_drv fref sky130_fd_sc_hd__clkinv_2
Cw_fref fref 0 2f

* CODE
* The hold source sits below every counter source and forces all bits high until 48 ns
Vhold hold 0 PULSE({-vdd} 0 47.95n 100p 100p 1 2)
VC0 code0_src hold PULSE({vdd} 0 67.95n 100p 100p 19.9n 40n)
VC1 code1_src hold PULSE({vdd} 0 87.95n 100p 100p 39.9n 80n)
VC2 code2_src hold PULSE({vdd} 0 127.95n 100p 100p 79.9n 160n)
VC3 code3_src hold PULSE({vdd} 0 207.95n 100p 100p 159.9n 320n)
VC4 code4_src hold PULSE({vdd} 0 367.95n 100p 100p 319.9n 640n)
VC5 code5_src hold PULSE({vdd} 0 687.95n 100p 100p 639.9n 1280n)
VC6 code6_src hold PULSE({vdd} 0 1327.95n 100p 100p 1279.9n 2560n)
VC7 code7_src hold PULSE({vdd} 0 2607.95n 100p 100p 2559.9n 5120n)
VC8 code8_src hold PULSE({vdd} 0 5167.95n 100p 100p 5119.9n 10240n)
XI0 code0_src 0 0 vdd_drv vdd_drv code0 sky130_fd_sc_hd__inv_1
XI1 code1_src 0 0 vdd_drv vdd_drv code1 sky130_fd_sc_hd__inv_1
XI2 code2_src 0 0 vdd_drv vdd_drv code2 sky130_fd_sc_hd__inv_1
XI3 code3_src 0 0 vdd_drv vdd_drv code3 sky130_fd_sc_hd__inv_1
XI4 code4_src 0 0 vdd_drv vdd_drv code4 sky130_fd_sc_hd__inv_1
XI5 code5_src 0 0 vdd_drv vdd_drv code5 sky130_fd_sc_hd__inv_1
XI6 code6_src 0 0 vdd_drv vdd_drv code6 sky130_fd_sc_hd__inv_1
XI7 code7_src 0 0 vdd_drv vdd_drv code7 sky130_fd_sc_hd__inv_1
XI8 code8_src 0 0 vdd_drv vdd_drv code8 sky130_fd_sc_hd__inv_1
Cw_code0 code0 0 3f
Cw_code1 code1 0 3f
Cw_code2 code2 0 3f
Cw_code3 code3 0 3f
Cw_code4 code4 0 3f
Cw_code5 code5 0 3f
Cw_code6 code6 0 3f
Cw_code7 code7 0 3f
Cw_code8 code8 0 3f

* DTC
Xdut fref code8 code7 code6 code5 code4 code3 code2 code1 code0 fref_dly vdd_dtc 0 dtc

* SNAPSHOT INPUT LOAD
Xload1 fref_dly 0 0 vdd_drv vdd_drv load1 sky130_fd_sc_hd__inv_2
Xload2 fref_dly 0 0 vdd_drv vdd_drv load2 sky130_fd_sc_hd__inv_2
Cw_fref_dly fref_dly 0 2f

* The charge tolerance is 50 times below the default, at which the code-to-code delay scatters by
* tens of picoseconds. Loosening either tolerance moves the INL by more than half a picosecond.
.option reltol=6e-4 chgtol=2e-16

.control
set num_threads=1
option klu
save v(ref_src) v(fref_dly) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(vdd_dtc) i(vdut)

* SWEEP LENGTH
* The full code and code zero come first, and the sweep then runs eight codes past the code that
* spans one 800 MHz period at the mean step, because the steps of the span are not equal.
tran 1n 70n
let half = v(vdd_dtc)[0] / 2
meas tran full_delay trig v(ref_src) val=$&half fall=2 targ v(fref_dly) val=$&half rise=2
meas tran zero_delay trig v(ref_src) val=$&half fall=3 targ v(fref_dly) val=$&half rise=3
let codes = ceil(511 * 1.25n / (full_delay - zero_delay)) + 8
if codes > 511
  let codes = 511
end
let tstop = 70n + 20n * codes
echo "sweeping $&codes codes from code zero"

* SWEEP
tran 1n $&tstop
set wr_singlescale
set wr_vecnames
wrdata dtc_wave.txt v(ref_src) v(fref_dly) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(vdd_dtc) i(vdut)
rusage all
.endc
.end
