* homingtimer: top level, analog blocks with the logic in d_cosim
* The deck must define .param dclk (the counter flop's clock-to-output delay at its corner),
* .param skew0, skew1 and skew2 (each sample register's clock insertion less its data path's
* delay in the routed logic) and the model homingtimer_cosim_model (d_cosim of build/logic,
* output delay 10 ps).
.subckt homingtimer VDDA VDDD VSS ITRIM START STOP POR_N RST_N RCLK
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 VALID OVER

* supply of each block through its own 0 V sense source
vsbias VDDA vdda_bias 0
vsring VDDA vdda_ring 0
vscomp VDDA vdda_comp 0
vsgate VDDA vdda_gate 0
vspre VDDA vdda_pre 0
vsgated VDDD vddd_gate 0

* bias and ring
xbias vdda_bias VSS ITRIM vbn vbp tdc_bias
xring vdda_ring VSS vbn vbp en en_b ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 tdc_ring

* phase comparators, k against k+4
xcomp0 vdda_comp VSS ph0 ph4 chop_a chop_b strobe q0 tdc_comparator
xcomp1 vdda_comp VSS ph1 ph5 chop_a chop_b strobe q1 tdc_comparator
xcomp2 vdda_comp VSS ph2 ph6 chop_a chop_b strobe q2 tdc_comparator
xcomp3 vdda_comp VSS ph3 ph7 chop_a chop_b strobe q3 tdc_comparator
xcomp4 vdda_comp VSS ph4 ph0 chop_a chop_b strobe q4 tdc_comparator
xcomp5 vdda_comp VSS ph5 ph1 chop_a chop_b strobe q5 tdc_comparator
xcomp6 vdda_comp VSS ph6 ph2 chop_a chop_b strobe q6 tdc_comparator
xcomp7 vdda_comp VSS ph7 ph3 chop_a chop_b strobe q7 tdc_comparator

* edge gate and prescaler
xgate vdda_gate vddd_gate VSS vbn vbp START STOP rst_a range_end_a done_a en en_b strobe sample0 sample1
+ sample2 tdc_edge_gate
xpre vdda_pre VSS ph0 en p p_b tdc_prescaler

* analog to logic, kit cells on VDDD
xbq0 qd0 q0 VDDD VSS sg13g2_buf_1
xbq1 qd1 q1 VDDD VSS sg13g2_buf_1
xbq2 qd2 q2 VDDD VSS sg13g2_buf_1
xbq3 qd3 q3 VDDD VSS sg13g2_buf_1
xbq4 qd4 q4 VDDD VSS sg13g2_buf_1
xbq5 qd5 q5 VDDD VSS sg13g2_buf_1
xbq6 qd6 q6 VDDD VSS sg13g2_buf_1
xbq7 qd7 q7 VDDD VSS sg13g2_buf_1
xbp pd p VDDD VSS sg13g2_buf_2
xbpb pbd p_b VDDD VSS sg13g2_buf_2
xbs0 s0d sample0 VDDD VSS sg13g2_buf_1
xbs1 s1d sample1 VDDD VSS sg13g2_buf_1
xbs2 s2d sample2 VDDD VSS sg13g2_buf_1
xbpor pord POR_N VDDD VSS sg13g2_buf_1
xbrst rstd RST_N VDDD VSS sg13g2_buf_1
xbrclk rclkd RCLK VDDD VSS sg13g2_buf_1
xbrsta rst_a RST_N VDDD VSS sg13g2_buf_1

* counter clock: kit clock buffer with its tree load; the flop delay is on the bridge
xbpclk pclkd p VDDD VSS sg13g2_buf_2
xwpclk pclkd VSS cparasitic c=12f

* bridges, every delay set
.model ht_adc adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p)
.model ht_adc_pclk adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay={dclk} fall_delay={dclk})
.model ht_dac dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=20p t_fall=20p)
.model ht_adc_s0 adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay={10p+skew0}
+ fall_delay={10p+skew0})
.model ht_adc_s1 adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay={10p+skew1}
+ fall_delay={10p+skew1})
.model ht_adc_s2 adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay={10p+skew2}
+ fall_delay={10p+skew2})
aadc [pord rstd rclkd pd qd0 qd1 qd2 qd3 qd4 qd5 qd6 qd7]
+ [l_por l_rst l_rclk l_p l_f0 l_f1 l_f2 l_f3 l_f4 l_f5 l_f6 l_f7] ht_adc
aadcpclk [pclkd] [l_pclk] ht_adc_pclk
aadcs0 [s0d] [l_s0] ht_adc_s0
aadcs1 [s1d] [l_s1] ht_adc_s1
aadcs2 [s2d] [l_s2] ht_adc_s2

* logic
* vectors most significant bit first (logic/README.md)
acosim [l_por l_rst l_rclk l_pclk l_p l_s0 l_s1 l_s2 l_f7 l_f6 l_f5 l_f4 l_f3 l_f2 l_f1 l_f0]
+ [l_c7 l_c6 l_c5 l_c4 l_c3 l_c2 l_c1 l_c0 l_valid l_over l_chop l_range_end l_done]
+ homingtimer_cosim_model

* logic to analog, kit cells on VDDD
adac [l_c0 l_c1 l_c2 l_c3 l_c4 l_c5 l_c6 l_c7 l_valid l_over l_chop l_range_end l_done]
+ [c0 c1 c2 c3 c4 c5 c6 c7 valid_a over_a chop_l range_end_l done_l] ht_dac
xbc0 CODE0 c0 VDDD VSS sg13g2_buf_1
xbc1 CODE1 c1 VDDD VSS sg13g2_buf_1
xbc2 CODE2 c2 VDDD VSS sg13g2_buf_1
xbc3 CODE3 c3 VDDD VSS sg13g2_buf_1
xbc4 CODE4 c4 VDDD VSS sg13g2_buf_1
xbc5 CODE5 c5 VDDD VSS sg13g2_buf_1
xbc6 CODE6 c6 VDDD VSS sg13g2_buf_1
xbc7 CODE7 c7 VDDD VSS sg13g2_buf_1
xbvalid VALID valid_a VDDD VSS sg13g2_buf_1
xbover OVER over_a VDDD VSS sg13g2_buf_1
xbchop chop_a chop_l VDDD VSS sg13g2_buf_2
xbchopb chop_b chop_l VDDD VSS sg13g2_inv_2
xbre range_end_a range_end_l VDDD VSS sg13g2_buf_1
xbdone done_a done_l VDDD VSS sg13g2_buf_1

* wire loads
xwstrobe strobe VSS cparasitic c=10f
xwchop chop_a VSS cparasitic c=10f
xwchopb chop_b VSS cparasitic c=10f
* phase routes to the comparator bank and the prescaler, 28 um of Metal2/3 each (design/phase_routes.py)
xwph0 ph0 VSS cparasitic c=4f
xwph1 ph1 VSS cparasitic c=4f
xwph2 ph2 VSS cparasitic c=4f
xwph3 ph3 VSS cparasitic c=4f
xwph4 ph4 VSS cparasitic c=4f
xwph5 ph5 VSS cparasitic c=4f
xwph6 ph6 VSS cparasitic c=4f
xwph7 ph7 VSS cparasitic c=4f
.ends homingtimer
