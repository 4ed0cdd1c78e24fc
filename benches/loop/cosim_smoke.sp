Funsync logic in d_cosim, smoke run

.param vh=1.8

* INPUTS
Vrst rst_n 0 pwl(0 0 25n 0 25.05n {vh})
Vckr ckr 0 pulse(0 {vh} 12n 50p 50p 9.95n 20n)
Vq4 q4 0 0
Vq3 q3 0 0
Vq2 q2 0 {vh}
Vq1 q1 0 0
Vq0 q0 0 {vh}
Vt7 t7 0 0
Vt6 t6 0 0
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 {vh}
Vt2 t2 0 {vh}
Vt1 t1 0 {vh}
Vt0 t0 0 {vh}

* LOGIC
aadc [rst_n ckr q4 q3 q2 q1 q0 t7 t6 t5 t4 t3 t2 t1 t0]
+ [d_rst_n d_ckr d_q4 d_q3 d_q2 d_q1 d_q0 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] bridge_in
.model bridge_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)

alogic [d_rst_n d_ckr d_q4 d_q3 d_q2 d_q1 d_q0 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [d_en d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_b4 d_b3 d_b2 d_b1 d_b0
+  d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] logic
* The compiled logic must sit in the working directory (iverilog -g2012 -o funsync_cosim ...).
.model logic d_cosim(simulation="ivlng" sim_args=["funsync_cosim"])

adac [d_en d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_b4 d_b3 d_b2 d_b1 d_b0
+ d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [out_en f7 f6 f5 f4 f3 f2 f1 f0 b4 b3 b2 b1 b0 c8 c7 c6 c5 c4 c3 c2 c1 c0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vh} out_undef=0.9 t_rise=20p t_fall=20p)

.control
set num_threads=1
tran 10p 100n
let fine = (v(f7)*128+v(f6)*64+v(f5)*32+v(f4)*16+v(f3)*8+v(f2)*4+v(f1)*2+v(f0))/1.8
let band = (v(b4)*16+v(b3)*8+v(b2)*4+v(b1)*2+v(b0))/1.8
let code = (v(c8)*256+v(c7)*128+v(c6)*64+v(c5)*32+v(c4)*16+v(c3)*8+v(c2)*4+v(c1)*2+v(c0))/1.8
let en = v(out_en)/1.8
meas tran code_reset find code at=20n
meas tran fine_reset find fine at=20n
meas tran band_reset find band at=20n
meas tran en_reset find en at=20n
meas tran code_1 find code at=40n
meas tran code_2 find code at=60n
meas tran code_3 find code at=80n
meas tran fine_3 find fine at=80n
meas tran en_3 find en at=80n
.endc
.end
