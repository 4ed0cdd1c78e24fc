# CLOCKS
# CKR is the loop's clock. FREF, DIV32 and SCLK cross into it only through synchronisers and
# handshakes, so the four are timed apart. SCLK is taken at 20 MHz, since the datasheet gives no rate.
create_clock -name ckr -period 20 [get_ports ckr]
create_clock -name fref -period 20 [get_ports fref]
create_clock -name div32 -period 20 [get_ports div32]
create_clock -name sclk -period 50 [get_ports sclk]
set_clock_groups -asynchronous -group ckr -group fref -group div32 -group sclk

# DERATE
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# RESET
# RST_N and POR_N are released while the clocks are quiet, and the CKR and FREF domains take them
# through flops.
set_false_path -from [get_ports {rst_n por_n}]

# LOOP INPUTS
# TDC and VPA settle about two CKV periods before CKR, 2.5 ns at 800 MHz.
set_input_delay -clock ckr 17.5 [get_ports {tdc[*] vpa[*]}]

# ANALOG OUTPUTS
# DTC_CODE must stand still 12 ns after CKR, because CKR comes up to 8 ns after FREF at 600 MHz and
# the slow corner. FINE and BAND come from a register and are held to the same budget, although a
# later change only adds loop delay.
set_output_delay -clock ckr 8 [get_ports {fine[*] band[*] dtc_code[*]}]

# OTHER OUTPUTS
# OUT_EN passes the glitch-free gate, TRIM is followed by the bias wait and the status pins are read
# slowly, so they get the cycle.
set_output_delay -clock ckr 0 [get_ports {out_en lock lock_lost cal_fail trim[*]}]
set_output_delay -clock fref 0 [get_ports {bias_en dco_en ref_lost}]

# REGISTER BLOCK
set_input_delay -clock sclk 0 [get_ports {scs_n sdi}]
set_output_delay -clock sclk 0 [get_ports {sdo fcw_refused}]
