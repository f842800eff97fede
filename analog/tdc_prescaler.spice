* tdc_prescaler: TSPC divide-by-two, held at p = 0 while en is low
.subckt tdc_prescaler VDDA VSS clk en p p_b

* input stage, forced high while en is low
XM1 s1 o VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XM2 a clk s1 VDDA sg13_lv_pmos w=0.4u l=0.13u
XM3 a o n0 VSS sg13_lv_nmos w=0.4u l=0.13u
XM3e n0 en VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMen a en VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u

* precharged stage
XM4 b clk VDDA VDDA sg13_lv_pmos w=0.4u l=0.13u
XM5 b a n1 VSS sg13_lv_nmos w=1.2u l=0.13u
XM6 n1 clk VSS VSS sg13_lv_nmos w=1.0u l=0.13u

* output stage
XM7 o b VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u
XM8 o clk n2 VSS sg13_lv_nmos w=0.4u l=0.13u
XM9 n2 b VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* output drivers
XMp1 p o VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMp2 p o VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u
XMb1 p_b p VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMb2 p_b p VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
xwp p VSS cparasitic c=3f
.ends tdc_prescaler
