* tdc_edge_gate: start/stop gate and capture strobes, sg13g2 standard cells
.subckt tdc_edge_gate VDDA VDDD VSS start stop rst_n range_end done en en_b strobe sample0 sample1 sample2

* input buffers
xstartbuf start_buf start VDDA VSS sg13g2_buf_1
xstopbuf stop_buf stop VDDA VSS sg13g2_buf_1
xtiea one VDDA VSS sg13g2_tiehi

* enable: set by START, cleared by done or range_end until the next RST_N
xendnor run_ok range_end done VDDA VSS sg13g2_nor2_1
xenrst en_rb rst_n run_ok VDDA VSS sg13g2_and2_1
xenff en_q en_qn start_buf one en_rb VDDA VSS sg13g2_dfrbp_1
xenbuf en en_q VDDA VSS sg13g2_buf_4
xenbbuf en_b en_qn VDDA VSS sg13g2_buf_4
xwen en VSS cparasitic c=8f
xwenb en_b VSS cparasitic c=8f

* STOP delay copies the START-to-en path (flop, OR and setup), so a STOP
* right after START still finds en high at the strobe flop.
xstoplat stop_lat stop_buf one VDDA VSS sg13g2_dlhq_1
xstopor stop_or stop_lat VSS VDDA VSS sg13g2_or2_1
xstopdly stop_d stop_or VDDA VSS sg13g2_dlygate4sd2_1

* strobe: first delayed STOP edge while en is high, held until RST_N
xstrobeor strobe_d en_q strobe_q VDDA VSS sg13g2_or2_1
xstrobeff strobe_q strobe_qn stop_d strobe_d rst_n VDDA VSS sg13g2_dfrbp_1
xstrobebuf strobe strobe_q VDDA VSS sg13g2_buf_8
xwstrobe strobe VSS cparasitic c=12f

* first sample at the comparators' strobe
xs0buf sample0 strobe VDDA VSS sg13g2_buf_2

* Both later samples start from a replica of the prescaler clocked by sample0, so that
* T1 and T2 follow d_p across corners.
xs_pre VDDA VSS sample0 rst_n p_rep p_rep_b tdc_prescaler
xs_preb p_rep_bl p_rep_b VDDD VSS sg13g2_buf_2

* second p sample, T1 = d_p + one delay cell
xs1dly sample1 p_rep VDDA VSS sg13g2_dlygate4sd1_1

* N sample through a replica of the counter clock path on VDDD (clock buffer with its
* tree load, flop), T2 = d_p + d_c + one delay cell. T2 is 499, 835 and 342 ps at tt,
* ss_cold and ff_hot (edge_gate deck, schematic); T2 - D must stay within 65 to 185 ps.
xtied oned VDDD VSS sg13g2_tiehi
xs2ck s2_ck p_rep VDDD VSS sg13g2_buf_2
xws2ck s2_ck VSS cparasitic c=12f
xs2ff s2_q s2_ck oned rst_n VDDD VSS sg13g2_dfrbpq_1
xws2q s2_q VSS cparasitic c=3f
xs2out sample2 s2_q VDDD VSS sg13g2_dlygate4sd1_1
.ends tdc_edge_gate
