* tdc_bias: ITRIM mirror to the ring starve gates
.subckt tdc_bias VDDA VSS itrim vbn vbp

* itrim diode and mirror to the pmos diode
* The vbp and vbn diodes are copies of the shared ring starve devices (24u and 16u) at 3/16 of
* their width and at the same 0.13u length, so the mirror ratio of 16/3 tracks the starve devices
* over corners instead of a long-channel ratio that drifts against them. Matching comes from
* area in layout. XND and XNM pass ITRIM at 1:1.
XND itrim itrim VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNM vbp itrim VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPD vbp vbp VDDA VDDA sg13_lv_pmos w=4.5u l=0.13u

* vbn diode fed from vbp
* The second mirror keeps the trim pin and its wiring off vbn.
XPM vbn vbp VDDA VDDA sg13_lv_pmos w=4.5u l=0.13u
XNB vbn vbn VSS VSS sg13_lv_nmos w=3u l=0.13u

* hold capacitors
* 15u x 15u: about 0.35 pF each, ten times the starve gate load on each line
XCN vbn VSS cap_cmim w=15u l=15u
XCP VDDA vbp cap_cmim w=15u l=15u
.ends tdc_bias
