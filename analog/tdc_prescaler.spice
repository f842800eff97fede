* tdc_prescaler: TSPC divide-by-two with p taken from the output stage, held at p = 0 while en is low
.subckt tdc_prescaler VDDA VSS clk en p p_b

* enable inverse
XMi1 en_b en VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMi2 en_b en VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u

* input stage, forced low while en is low
* 1.5u, 1.5u, 1.2u: the three-high stack must lift a within the clk-low half, which the phase
*   buffers shorten to about 170 ps at ss_cold. At 0.6u, 0.6u and 0.4u the prescaler stopped
*   dividing there with a 200 ps low half (prescaler deck with thigh = 300p).
XM1 s1 p VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u
XMe s2 en_b s1 VDDA sg13_lv_pmos w=1.5u l=0.13u
XM2 a clk s2 VDDA sg13_lv_pmos w=1.2u l=0.13u
XM3 a p VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMr a en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* precharged stage
* XMh holds b high while en is low. The ring rests with ph0 high, so without it b floated with
*   clk high, and p came up at 1 from the operating point, one period ahead (tdc at ss_cold,
*   schematic).
* 1.2u: b must precharge within the same short low half
XM4 b clk VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u
XMh b en VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XM5 b a n1 VSS sg13_lv_nmos w=1.2u l=0.13u
XM6 n1 clk VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* output stage drives p directly
* 3u: single device lifts p, which carries two buf_2 inputs, p_b and 3 fF
XM7 p b VDDA VDDA sg13_lv_pmos w=3u l=0.13u
XM8 p clk n2 VSS sg13_lv_nmos w=1u l=0.13u
XM9 n2 b VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* p stays defined at power-up, when the output stage floats with clk low
XMr2 p en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* complement
XMb1 p_b p VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMb2 p_b p VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
xwp p VSS cparasitic c=3f
.ends tdc_prescaler
