* tdc_edge_gate: start/stop gate and capture strobes, sg13g2 standard cells and starved delays
.subckt tdc_edge_gate VDDA VDDD VSS vbn vbp start stop rst_n range_end done en en_b strobe sample0
+ sample1 sample2

* input buffers
xstartbuf start_buf start VDDA VSS sg13g2_buf_1
xstopbuf stop_buf stop VDDA VSS sg13g2_buf_1
xtiea one VDDA VSS sg13g2_tiehi
xtiel zero VDDA VSS sg13g2_tielo

* enable: set by START, cleared by done or range_end until the next RST_N
xendnor run_ok range_end done VDDA VSS sg13g2_nor2_1
xenrst en_rb rst_n run_ok VDDA VSS sg13g2_and2_1
xenff en_q en_qn start_buf one en_rb VDDA VSS sg13g2_dfrbp_1
* The delay cells hold the ring back by the same cell delay as the STOP clock below, so the
* STOP path's excess over the START path spreads less over corners.
xendly en_d en_q VDDA VSS sg13g2_dlygate4sd1_1
xenbdly en_bd en_qn VDDA VSS sg13g2_dlygate4sd1_1
xenbuf en en_d VDDA VSS sg13g2_buf_4
xenbbuf en_b en_bd VDDA VSS sg13g2_buf_4
xwen en VSS cparasitic c=8f
xwenb en_b VSS cparasitic c=8f

* strobe flop input
* D takes START itself while armed, so a STOP at START meets one gate delay of D and not the
* enable flop's clock-to-output delay. en and then strobe hold D once START falls.
xheld held en_q strobe_q VDDA VSS sg13g2_or2_1
xgo strobe_d start_buf en_rb held VDDA VSS sg13g2_a21o_1

* STOP clock: a copy of the D gate, one delay cell and two starved delays for the flop's setup
* The delay cell matches the one in the enable path above, so the STOP path's excess over the
* START path is mostly the starved delays, which follow the trimmed bin. A STOP at START then
* lands past the ring's first edge at every corner. With one delay cell alone the flop went
* metastable for a STOP at START at ss_cold and the strobe came 290 ps late (edge_gate deck).
xstopcopy stop_c stop_buf one zero VDDA VSS sg13g2_a21o_1
xstopdly stop_e stop_c VDDA VSS sg13g2_dlygate4sd1_1
xstopx1 stop_f stop_e VDDA VSS vbn vbp tdc_starved_delay
xstopx2 stop_d stop_f VDDA VSS vbn vbp tdc_starved_delay

* first edge: START against the undelayed STOP
* The strobe flop's clock comes several hundred ps after STOP, so on its own the flop took a STOP
* 150 ps before START (edge_gate deck). A mutex now decides from the pins which edge came first
* and holds the strobe flop in reset while STOP is ahead, so those delays no longer move the
* boundary. We tried a kit flop clocked by STOP first, but at ss_cold its setup and
* clock-to-output nearly fill the clock path and leave the strobe flop no setup.
* inv_2 on both pins puts the boundary between 20 ps before START and START (edge_gate deck).
xstartinv start_n start VDDA VSS sg13g2_inv_2
xstopinv stop_n stop VDDA VSS sg13g2_inv_2

* START side of the mutex
* START itself, then its own win, the enable flop or the strobe hold it, so a START pulse that
* ends early still counts. rst_n drops the win directly, because held clears slowly.
xstartin start_in start_n keep_n VDDA VSS sg13g2_nand2_1
xkeep keep_n start_first held rst_n VDDA VSS sg13g2_o21ai_1

* STOP side of the mutex: STOP itself, or busy after each STOP edge
* busy times itself through two starved delays, the part of the strobe clock path that follows
* the trimmed bin, so a STOP pulse shorter than the clock path stays ahead until its delayed edge
* has reached the flop. The gates around them end the reset 130 to 300 ps after that edge. STOP
* edges within 0.4 to 0.7 ns after an earlier one are lost.
xstopin stop_in stop_n busy_n VDDA VSS sg13g2_nand2_1
xbusy busy_n busy_end_n stop_in rst_n VDDA VSS sg13g2_nand3_1
xbusyx1 busy_mid busy_n VDDA VSS vbn vbp tdc_starved_delay
xbusyx2 busy_end_n busy_mid VDDA VSS vbn vbp tdc_starved_delay

* mutex and strobe flop reset
* The inverter on start_first_n serves the START side's hold and loads the pair as the reset
* gate does on the other side. Within about 1 ps of the boundary at ss_cold the pair can decide
* after the strobe flop's clock, and the strobe then rises and is cleared again.
xfirsta start_first_n start_in stop_first_n VDDA VSS sg13g2_nand2_1
xfirstb stop_first_n stop_in start_first_n VDDA VSS sg13g2_nand2_1
xfirstinv start_first start_first_n VDDA VSS sg13g2_inv_1
xstrobersn strobe_rst_n stop_first_n rst_n VDDA VSS sg13g2_and2_1

* strobe: first STOP edge while armed, held until RST_N
xstrobeff strobe_q strobe_qn stop_d strobe_d strobe_rst_n VDDA VSS sg13g2_dfrbp_1
xstrobebuf strobe strobe_q VDDA VSS sg13g2_buf_8
xwstrobe strobe VSS cparasitic c=12f

* first sample at the comparators' strobe
* Taken from the flop beside the strobe buffer, not after it. After it, sample0 came 88 ps after
* the comparators sampled at tt, and a stop at N's position 11 read the next N.
xs0buf sample0 strobe_q VDDA VSS sg13g2_buf_2

* Both later samples start from a replica of the prescaler clocked by sample0, so that
* T1 and T2 carry d_p at every corner.
xs_pre VDDA VSS sample0 rst_n p_rep p_rep_b tdc_prescaler
xs_preb p_rep_bl p_rep_b VDDD VSS sg13g2_buf_2

* second p sample, T1 = d_p + X
xs1dly sample1 p_rep VDDA VSS vbn vbp tdc_starved_delay

* N sample through a replica of the counter clock path on VDDD (clock buffer with its
* tree load, flop), T2 = d_p + d_c + the replica's own excess
* The replica runs about 60 ps behind the counter's clock at tt, and with the sample buffers that
* already puts T2 - D inside N's 65 to 185 ps window. With a starved delay of 1.5 bins after the
* flop, and sample0 after the strobe buffer, a stop at N's position 11 read the next N at tt
* (tdc, schematic).
xtied oned VDDD VSS sg13g2_tiehi
xs2ck s2_ck p_rep VDDD VSS sg13g2_buf_2
xws2ck s2_ck VSS cparasitic c=12f
xs2ff sample2 s2_ck oned rst_n VDDD VSS sg13g2_dfrbpq_1
xws2q sample2 VSS cparasitic c=3f
.ends tdc_edge_gate

* tdc_starved_delay: X, about 1.5 bins, starved from the ring's bias so that it follows the trim
.subckt tdc_starved_delay y a VDDA VSS vbn vbp

* starved inverter, a fifth of a ring stage
* 1u/1.5u main and 7.5u/11.25u starve devices, about the ring's current density, so the
*   inverter follows the trimmed bin. At 6.5u/9.75u the second p sample at ss_cold came 3.6 ps
*   inside p's next change less a 65 ps aperture (make zones, schematic).
XPS h vbp VDDA VDDA sg13_lv_pmos w=11.25u l=0.13u ng=3
XNS t vbn VSS VSS sg13_lv_nmos w=7.5u l=0.13u ng=3
XP m a h VDDA sg13_lv_pmos w=1.5u l=0.13u
XN m a t VSS sg13_lv_nmos w=1u l=0.13u
XWM m VSS cparasitic c=1f

* output inverter, restores the starved edge
XBN y m VSS VSS sg13_lv_nmos w=1u l=0.13u
XBP y m VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u
.ends tdc_starved_delay
