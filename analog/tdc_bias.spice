* tdc_bias: ITRIM mirror to the ring starve gates
.subckt tdc_bias VDDA VSS itrim vbn vbp

* itrim diode and mirror to the pmos diode
* XND, XNM 4u and 24u at 0.26u: six times ITRIM into the vbp diode. The longer channel keeps
*   the pin at or below 0.83 V at the top of the trim range at ss 1.08 V -20 C.
XND itrim itrim VSS VSS sg13_lv_nmos w=4u l=0.26u ng=2
XNM vbp itrim VSS VSS sg13_lv_nmos w=24u l=0.26u ng=12

* vbp diode, and the vbn diode fed from it
* XPD 9u, XNB 6u: a fifth of the ring's shared starve devices (45u and 30u) at the same
*   length, so the starve current is 30 times ITRIM and tracks the diodes over corners. The
*   lines recover from the ring's start with the diodes' transconductance, which is lowest at
*   ff_hot. At a tenth the third cycle ran 4.9% fast there, and at 2/15 still 2.2% on the
*   extracted ring (ring_start).
XPD vbp vbp VDDA VDDA sg13_lv_pmos w=9u l=0.13u ng=3
XPM vbn vbp VDDA VDDA sg13_lv_pmos w=9u l=0.13u ng=3
XNB vbn vbn VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2

* hold capacitors
* 22u x 22u: about 0.75 pF each. The ring's start kicks the lines through the starve devices'
*   gate-drain charge, and 0.35 pF left the third cycle 3% fast at ff_hot (ring_start,
*   schematic).
XCN vbn VSS cap_cmim w=22u l=22u
XCP VDDA vbp cap_cmim w=22u l=22u
.ends tdc_bias
