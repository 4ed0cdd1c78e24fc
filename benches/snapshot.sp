snapshot and tdc with CKV swept across one period against FREF_DLY

* Each reference cycle is about six CKV periods, and the CKV phase against FREF_DLY moves from one
* cycle to the next. The gate can only take another edge where FREF_DLY meets a CKV edge at its
* threshold, and the VPA sample moves against the counter only there, so the sweep steps 10 ps
* through a fine window from about 60 to 280 ps and at most 100 ps through the rest of the period.
* FREF_DLY stays high for 3.625 CKV periods, which holds the gate through the CKVS edge and the two
* retiming cycles to CKR (at most 3.5 periods at slow). A fine step leaves it low for 2.375 periods
* less 10 ps, enough for the done flag to clear and two more CKV edges to flush the CKR retimer (up
* to 2.35 periods after FREF_DLY falls at slow), and a coarse step leaves it low for longer.
.param per=1.24875n edge=40p

* SUPPLIES
Vsnap vsnap 0 {vdd}
Vtdc vtdc 0 {vdd}
Vcount vcount 0 {vdd}
Vdrv vdrv 0 {vdd}

* CLOCK AND RESET DRIVERS
Vfref fref_src 0 PWL(0 {vdd} 1n {vdd}) ; edges placed by the control section
Xfref fref_src 0 0 vdrv vdrv fref_dly sky130_fd_sc_hd__inv_2
Vckv ckv_src 0 PULSE({vdd} 0 0.3n {edge} {edge} {per/2-edge} {per})
Xckv ckv_src 0 0 vdrv vdrv ckv sky130_fd_sc_hd__inv_2
Vrst rst_src 0 PULSE({vdd} 0 {0.3n+0.7*per} {edge} {edge} 1 2)
Xrst rst_src 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__inv_1
Cw_fref_dly fref_dly 0 5f
Cw_ckv ckv 0 8f
Cw_rst_n rst_n 0 2f

* BLOCKS
Xcount ckv rst_n q4 q3 q2 q1 q0 div32 vcount 0 vpa
Xsnap fref_dly ckv q4 q3 q2 q1 q0 ckvs ckr vpa4 vpa3 vpa2 vpa1 vpa0 tdc_start vsnap 0 snapshot
Xtdc tdc_start ckvs t7 t6 t5 t4 t3 t2 t1 t0 vtdc 0 tdc
Cw_q4 q4 0 3f
Cw_q3 q3 0 3f
Cw_q2 q2 0 3f
Cw_q1 q1 0 3f
Cw_q0 q0 0 3f
Cw_ckvs ckvs 0 6f
Cw_tdc_start tdc_start 0 3f

* LOGIC INPUTS
Xl_div32 div32 0 0 vdrv vdrv n_div32 sky130_fd_sc_hd__buf_1
Xl_ckvs ckvs 0 0 vdrv vdrv n_ckvs sky130_fd_sc_hd__buf_1
Xl_ckr ckr 0 0 vdrv vdrv n_ckr sky130_fd_sc_hd__buf_1
Xl_vpa4 vpa4 0 0 vdrv vdrv n_vpa4 sky130_fd_sc_hd__buf_1
Xl_vpa3 vpa3 0 0 vdrv vdrv n_vpa3 sky130_fd_sc_hd__buf_1
Xl_vpa2 vpa2 0 0 vdrv vdrv n_vpa2 sky130_fd_sc_hd__buf_1
Xl_vpa1 vpa1 0 0 vdrv vdrv n_vpa1 sky130_fd_sc_hd__buf_1
Xl_vpa0 vpa0 0 0 vdrv vdrv n_vpa0 sky130_fd_sc_hd__buf_1
Xl_t7 t7 0 0 vdrv vdrv n_t7 sky130_fd_sc_hd__buf_1
Xl_t6 t6 0 0 vdrv vdrv n_t6 sky130_fd_sc_hd__buf_1
Xl_t5 t5 0 0 vdrv vdrv n_t5 sky130_fd_sc_hd__buf_1
Xl_t4 t4 0 0 vdrv vdrv n_t4 sky130_fd_sc_hd__buf_1
Xl_t3 t3 0 0 vdrv vdrv n_t3 sky130_fd_sc_hd__buf_1
Xl_t2 t2 0 0 vdrv vdrv n_t2 sky130_fd_sc_hd__buf_1
Xl_t1 t1 0 0 vdrv vdrv n_t1 sky130_fd_sc_hd__buf_1
Xl_t0 t0 0 0 vdrv vdrv n_t0 sky130_fd_sc_hd__buf_1
Cw_div32 div32 0 5f
Cw_ckr ckr 0 5f
Cw_vpa4 vpa4 0 5f
Cw_vpa3 vpa3 0 5f
Cw_vpa2 vpa2 0 5f
Cw_vpa1 vpa1 0 5f
Cw_vpa0 vpa0 0 5f
Cw_t7 t7 0 5f
Cw_t6 t6 0 5f
Cw_t5 t5 0 5f
Cw_t4 t4 0 5f
Cw_t3 t3 0 5f
Cw_t2 t2 0 5f
Cw_t1 t1 0 5f
Cw_t0 t0 0 5f

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
option numdgt=10

foreach mhz 800 600
  if $mhz = 800
    alterparam per=1.24875n
    let period = 1.24875n
  else
    alterparam per=1.665416667n
    let period = 1.665416667n
  end
  reset

  * CKV phase of each reference edge, from the source edges: two settling cycles, the coarse steps
  * down through the period, then the fine window upwards. The fine window starts 35 ps from the
  * source edge, on the 10 ps grid of the first reference edge at 2 ns.
  let fine = 10p
  let count = 23
  let first = period - 1.7n
  let first = first + fine*ceil((35p - first)/fine - 1e-6)
  let span = period - (count - 1)*fine
  let steps = ceil(span/100p - 1e-6)
  let coarse = span/steps
  let cycles = steps + 1 + count + 1
  let phases = vector(cycles)
  let k = 0
  while k < steps + 1
    let phases[k] = first + period + coarse*(1 - k)
    let k = k + 1
  end
  while k < cycles
    let phases[k] = first + fine*(k - steps - 1)
    let k = k + 1
  end

  * FREF source edges, each the first after six CKV periods less 10 ps that gives its phase
  let vd = @vdrv[dc]
  let high = 3.625*period
  let points = vd*unitvec(2 + 8*cycles)
  let points[0] = 0
  let start = 2n
  let k = 0
  while k < cycles
    if k > 0
      let start = 0.3n - phases[k] + period*ceil((start + 6*period - fine - 0.3n + phases[k])/period - 1e-6)
    end
    let i = 2 + 8*k
    let points[i] = start
    let points[i + 2] = start + 40p
    let points[i + 3] = 0
    let points[i + 4] = start + high
    let points[i + 5] = 0
    let points[i + 6] = start + high + 40p
    let k = k + 1
  end
  alter @vfref[pwl] = points
  let tstop = start + 1n

  save v(vdrv) v(vsnap) i(vsnap) i(vtdc) v(fref_dly) v(ckv) v(ckvs) v(ckr) v(tdc_start) v(xsnap.vck_b)
  + v(xtdc.l0) v(xtdc.l1) v(xtdc.l2) v(xtdc.l3) v(xtdc.l4) v(xtdc.l5) v(xtdc.l6) v(xtdc.l7)
  + v(xtdc.lb0) v(xtdc.lb1) v(xtdc.lb2) v(xtdc.lb3) v(xtdc.lb4) v(xtdc.lb5) v(xtdc.lb6) v(xtdc.lb7)
  + v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(vpa0) v(vpa1) v(vpa2) v(vpa3) v(vpa4)
  + v(q0) v(q1) v(q2) v(q3) v(q4)
  tran 10p $&tstop 0 200p
  let half = v(vdrv)/2
  let tword = (v(t0) gt half) + 2*(v(t1) gt half) + 4*(v(t2) gt half) + 8*(v(t3) gt half) + 16*(v(t4) gt half) + 32*(v(t5) gt half) + 64*(v(t6) gt half) + 128*(v(t7) gt half)
  let vword = (v(vpa0) gt half) + 2*(v(vpa1) gt half) + 4*(v(vpa2) gt half) + 8*(v(vpa3) gt half) + 16*(v(vpa4) gt half)
  let qword = (v(q0) gt half) + 2*(v(q1) gt half) + 4*(v(q2) gt half) + 8*(v(q3) gt half) + 16*(v(q4) gt half)
  wrdata snapshot_{$mhz}.txt v(vsnap) i(vsnap) i(vtdc) v(fref_dly) v(ckv) v(ckvs) v(ckr) v(tdc_start) v(xsnap.vck_b)
  + v(xtdc.l0) v(xtdc.l1) v(xtdc.l2) v(xtdc.l3) v(xtdc.l4) v(xtdc.l5) v(xtdc.l6) v(xtdc.l7)
  + v(xtdc.lb0) v(xtdc.lb1) v(xtdc.lb2) v(xtdc.lb3) v(xtdc.lb4) v(xtdc.lb5) v(xtdc.lb6) v(xtdc.lb7)
  + v(q0) v(q1) v(q2) v(q3) v(q4) tword vword qword
  rusage all
end
.endc
.end
