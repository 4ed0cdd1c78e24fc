Funsync behavioural loop in d_cosim

.param vh=1.8
Vrst rst_n 0 pwl(0 0 10n 0 10.05n {vh})
Vref fref 0 pulse(0 {vh} 20n 50p 50p 9.95n 20n)

aadc [rst_n fref] [d_rst_n d_fref] bridge_in
.model bridge_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)

aloop [d_rst_n d_fref] [d_en d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_ckr d_fref_dly d_ckv] loop
* Icarus runs once per ngspice process, so the logic and every stand-in share this one instance.
.model loop d_cosim(simulation="ivlng" sim_args=["funsync_standin_cosim"])

adac [d_en d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_ckr d_fref_dly d_ckv]
+ [out_en f7 f6 f5 f4 f3 f2 f1 f0 ckr fref_dly ckv] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vh} out_undef=0.9 t_rise=20p t_fall=20p)

.control
set num_threads=1
tran 5p 1.02u
let fine = (v(f7)*128+v(f6)*64+v(f5)*32+v(f4)*16+v(f3)*8+v(f2)*4+v(f1)*2+v(f0))/1.8
meas tran ckr_delay_5 trig v(fref_dly) val=0.9 rise=5 targ v(ckr) val=0.9 rise=5
meas tran ckr_delay_20 trig v(fref_dly) val=0.9 rise=20 targ v(ckr) val=0.9 rise=20
meas tran ckr_delay_40 trig v(fref_dly) val=0.9 rise=40 targ v(ckr) val=0.9 rise=40
meas tran ckr_delay_49 trig v(fref_dly) val=0.9 rise=49 targ v(ckr) val=0.9 rise=49
meas tran ckv_span trig v(ckv) val=0.9 rise=600 targ v(ckv) val=0.9 rise=757
meas tran fine_end find fine at=1.01u
let ckv_mhz = 157 / ckv_span / 1e6
print ckv_mhz
.endc
.end
