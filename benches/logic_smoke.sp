homingtimer logic smoke test through d_cosim

* Expected: chop = 1 after one RST_N rise, the stop 3.03 ns after the virtual enable gives
* f = 3, p = 0 and N = 3, so code = 48 with valid = 1.

.param vddd = 1.2
.param tr = 62.5p

* Sources through 50 ohm, 50 ps 10-90 %
vpor  por_s  0 pulse(0 {vddd} 1n {tr} {tr} 100n 200n)
vrst  rst_s  0 pulse(0 {vddd} 3n {tr} {tr} 100n 200n)
vrclk rclk_s 0 pulse(0 {vddd} 0.5n {tr} {tr} {2n - tr} 4n)
vp    p_s    0 pulse(0 {vddd} 4.3625n {tr} {tr} {500p - tr} 1n)
vs0   s0_s   0 pulse(0 {vddd} 7.03n {tr} {tr} 2n 200n)
vs1   s1_s   0 pulse(0 {vddd} 7.28n {tr} {tr} 2n 200n)
vs2   s2_s   0 pulse(0 {vddd} 7.83n {tr} {tr} 2n 200n)
vhigh high_s 0 {vddd}
rpor  por_s  por_n 50
rrst  rst_s  rst_n 50
rrclk rclk_s rclk  50
rp    p_s    p     50
rs0   s0_s   s0    50
rs1   s1_s   s1    50
rs2   s2_s   s2    50
rhigh high_s high  50

* Fine word for f = 3 with chop = 1 (w = 00001111 inverted)
rlow  low 0 50

* Bridges
.model to_digital adc_bridge(in_low = {0.3 * vddd} in_high = {0.7 * vddd} rise_delay = 20p fall_delay = 20p)
.model to_counter adc_bridge(in_low = {0.3 * vddd} in_high = {0.7 * vddd} rise_delay = 30p fall_delay = 30p)
.model to_analog dac_bridge(out_low = 0 out_high = {vddd} out_undef = {0.5 * vddd} t_rise = 20p t_fall = 20p)
.model homingtimer_logic d_cosim(simulation = "$ROOT/build/logic/homingtimer_cosim.so" delay = 10p)

ain [por_n rst_n rclk p s0 s1 s2 high high high high low low low low]
+   [d_por_n d_rst_n d_rclk d_p d_s0 d_s1 d_s2 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0] to_digital
apclk [p] [d_pclk] to_counter
alogic [d_por_n d_rst_n d_rclk d_pclk d_p d_s0 d_s1 d_s2 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0]
+      [d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid d_over d_chop d_range_end d_done] homingtimer_logic
aout [d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid d_over d_chop d_range_end d_done]
+    [c7 c6 c5 c4 c3 c2 c1 c0 valid over chop range_end done] to_analog

.control
tran 5p 30n
meas tran rail find v(high) at=29n
let half = 0.5 * rail
meas tran code_lsb find v(c0) at=29n
meas tran code_1 find v(c1) at=29n
meas tran code_2 find v(c2) at=29n
meas tran code_3 find v(c3) at=29n
meas tran code_4 find v(c4) at=29n
meas tran code_5 find v(c5) at=29n
meas tran code_6 find v(c6) at=29n
meas tran code_7 find v(c7) at=29n
meas tran valid_level find v(valid) at=29n
meas tran over_level find v(over) at=29n
meas tran chop_level find v(chop) at=29n
meas tran done_level find v(done) at=29n
let code = (code_lsb gt half) + 2 * (code_1 gt half) + 4 * (code_2 gt half) + 8 * (code_3 gt half)
+        + 16 * (code_4 gt half) + 32 * (code_5 gt half) + 64 * (code_6 gt half) + 128 * (code_7 gt half)
let valid = valid_level gt half
let over = over_level gt half
let chop = chop_level gt half
let done = done_level gt half
echo "code = $&code"
echo "valid = $&valid"
echo "over = $&over"
echo "chop = $&chop"
echo "done = $&done"
.endc

.end
