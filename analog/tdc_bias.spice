* tdc_bias: ITRIM mirror to the ring starve gates
.subckt tdc_bias VDDA VSS itrim vbn vbp

* itrim diode and mirror to the pmos diode
* The vbp and vbn diodes are copies of the shared ring starve devices (24u and 16u) at 3/4 of
* their width and at the same 0.13u length, so the mirror ratio tracks the starve devices over
* corners instead of a long-channel ratio that drifts against them. Matching comes from area in
* layout. XNM passes four times ITRIM, so the diodes carry 3/4 of the starve current: at 3/16
* of that the en edge kicked vbn and vbp, and the period took 5 ns to settle with 0.9 LSB of lag
* (doc/notes/ring_settling.md).
XND itrim itrim VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNM vbp itrim VSS VSS sg13_lv_nmos w=2u l=0.13u
XPD vbp vbp VDDA VDDA sg13_lv_pmos w=18u l=0.13u ng=4

* vbn diode fed from vbp
* The second mirror keeps the trim pin and its wiring off vbn.
XPM vbn vbp VDDA VDDA sg13_lv_pmos w=18u l=0.13u ng=4
XNB vbn vbn VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4

* hold capacitors
* 15u x 15u: about 0.35 pF each, ten times the starve gate load on each line
XCN vbn VSS cap_cmim w=15u l=15u
XCP VDDA vbp cap_cmim w=15u l=15u
.ends tdc_bias
