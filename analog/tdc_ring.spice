* tdc_ring: four-stage current-starved pseudo-differential ring with phase buffers
.subckt tdc_ring VDDA VSS vbn vbp en en_b ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7

* Stage k drives a<k> and b<k>. Stage 0 takes the crossed feedback (a0 from b3, b0 from a3).
* Phases are buffered a0 b1 a2 b3 b0 a1 b2 a3 as ph4..ph7, ph0..ph3, so ph4 rises first.
* Each stage shares one starve device and one enable device on each side between its two
* outputs. Only one output of a stage pulls down at a time, so a shared device twice as wide
* serves both at the cost of one.
* The keepers sit on the rails, outside the shared devices. Inside them the poised stage 0 would
* join its held-high and held-low outputs through the shared node while en is low.

* sizes, every stage alike (design/sizing.py, design/stage_*.csv)
* XPS 24u, XNS 16u: shared starve pair, 16/3 times ITRIM through the bias diodes, so the
*   typical 15 uA sets 80 uA a side and the tt trim about 125 uA
* XPE 16u, XNE 16u: shared enable pair, twice the 8u a single output would need, so the
*   unstarved stack costs little against the main devices
* XPM 3u, XNM 2u: main inverter, 2u NMOS gives 43 ps at tt and 68 ps at ss_cold unstarved
* XPK, XNK 0.15u: minimum keepers, enough to hold the outputs complementary at rest and
*   weak enough not to bypass the starved pull-down
* XHP, XHN 0.15u: rest-state holds and their dummies, minimum, every output the same load
* XW 2f: stage-to-stage wiring of a compact stage
* XBP 16u, XBN 8u, each a series pair: start boost, wide enough to move the stored charge of
*   p0 and n0 within about 30 ps of en (first edge 215 ps at tt with 8u and 4u)
* XKN, XKP 3u/0.3u: 2u left 1.2 % third-cycle error at ff_hot and 4u overshot to +5.7 % in
*   the first cycle (ring_start at ff_hot, schematic)

* Start boost. While en is high and e3/e4 have not yet followed it, XBN_0/XBND_0 pull n0 to VSS
* and XBP_0/XBPD_0 pull p0 to VDDA. These nodes hold the charge of the held outputs at rest
* (about VDD - Vt and |Vtp|), and without the boost the starve current must move it before
* stage 0 can switch. Stages 1 to 3 carry the same devices switched off, so every shared node
* has the same load.
* e1..e4: e3 ends the NMOS boost 160 ps and e4 the PMOS boost 240 ps after en at tt, about
*   80 ps before stage 0 switches back (90 ps at ss_cold and 120 ps at ff_hot)
XCN_1 e1 en VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XCP_1 e1 en VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XCN_2 e2 e1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XCP_2 e2 e1 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XCN_3 e3 e2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XCP_3 e3 e2 VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u
XCN_4 e4 e3 VSS VSS sg13_lv_nmos w=1u l=0.13u
XCP_4 e4 e3 VDDA VDDA sg13_lv_pmos w=2u l=0.13u

* Bias kick compensation. The enable edges pull vbn up and vbp down through the enable and
* starve devices, and with the boost the ring starts before the lines recover. These gate
* capacitors give the lines the opposite charge on the same edges.
XKN vbn en_b vbn VSS sg13_lv_nmos w=3u l=0.3u
XKP vbp en vbp VDDA sg13_lv_pmos w=3u l=0.3u

* stage 0
XPS_0 h0 vbp VDDA VDDA sg13_lv_pmos w=24u l=0.13u ng=6
XPE_0 p0 en_b h0 VDDA sg13_lv_pmos w=16u l=0.13u ng=4
XNE_0 n0 en t0 VSS sg13_lv_nmos w=16u l=0.13u ng=4
XNS_0 t0 vbn VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
XBN_0 n0 en y0 VSS sg13_lv_nmos w=8u l=0.13u ng=2
XBND_0 y0 e3 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XBP_0 p0 en_b x0 VDDA sg13_lv_pmos w=16u l=0.13u ng=4
XBPD_0 x0 e4 VDDA VDDA sg13_lv_pmos w=16u l=0.13u ng=4
XPM_a0 a0 b3 p0 VDDA sg13_lv_pmos w=3u l=0.13u ng=2
XNM_a0 a0 b3 n0 VSS sg13_lv_nmos w=2u l=0.13u
XPK_a0 a0 b0 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XNK_a0 a0 b0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XHP_a0 a0 VDDA VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XHN_a0 a0 en_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XW_a0 a0 VSS cparasitic c=2f
XPM_b0 b0 a3 p0 VDDA sg13_lv_pmos w=3u l=0.13u ng=2
XNM_b0 b0 a3 n0 VSS sg13_lv_nmos w=2u l=0.13u
XPK_b0 b0 a0 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XNK_b0 b0 a0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XHP_b0 b0 en VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XHN_b0 b0 VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XW_b0 b0 VSS cparasitic c=2f

* stage 1
XPS_1 h1 vbp VDDA VDDA sg13_lv_pmos w=24u l=0.13u ng=6
XPE_1 p1 en_b h1 VDDA sg13_lv_pmos w=16u l=0.13u ng=4
XNE_1 n1 en t1 VSS sg13_lv_nmos w=16u l=0.13u ng=4
XNS_1 t1 vbn VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
XBN_1 n1 VSS y1 VSS sg13_lv_nmos w=8u l=0.13u ng=2
XBND_1 y1 VSS VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XBP_1 p1 VDDA x1 VDDA sg13_lv_pmos w=16u l=0.13u ng=4
XBPD_1 x1 VDDA VDDA VDDA sg13_lv_pmos w=16u l=0.13u ng=4
XPM_a1 a1 a0 p1 VDDA sg13_lv_pmos w=3u l=0.13u ng=2
XNM_a1 a1 a0 n1 VSS sg13_lv_nmos w=2u l=0.13u
XPK_a1 a1 b1 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XNK_a1 a1 b1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XHP_a1 a1 en VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XHN_a1 a1 VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XW_a1 a1 VSS cparasitic c=2f
XPM_b1 b1 b0 p1 VDDA sg13_lv_pmos w=3u l=0.13u ng=2
XNM_b1 b1 b0 n1 VSS sg13_lv_nmos w=2u l=0.13u
XPK_b1 b1 a1 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XNK_b1 b1 a1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XHP_b1 b1 VDDA VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XHN_b1 b1 en_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XW_b1 b1 VSS cparasitic c=2f

* stage 2
XPS_2 h2 vbp VDDA VDDA sg13_lv_pmos w=24u l=0.13u ng=6
XPE_2 p2 en_b h2 VDDA sg13_lv_pmos w=16u l=0.13u ng=4
XNE_2 n2 en t2 VSS sg13_lv_nmos w=16u l=0.13u ng=4
XNS_2 t2 vbn VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
XBN_2 n2 VSS y2 VSS sg13_lv_nmos w=8u l=0.13u ng=2
XBND_2 y2 VSS VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XBP_2 p2 VDDA x2 VDDA sg13_lv_pmos w=16u l=0.13u ng=4
XBPD_2 x2 VDDA VDDA VDDA sg13_lv_pmos w=16u l=0.13u ng=4
XPM_a2 a2 a1 p2 VDDA sg13_lv_pmos w=3u l=0.13u ng=2
XNM_a2 a2 a1 n2 VSS sg13_lv_nmos w=2u l=0.13u
XPK_a2 a2 b2 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XNK_a2 a2 b2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XHP_a2 a2 VDDA VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XHN_a2 a2 en_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XW_a2 a2 VSS cparasitic c=2f
XPM_b2 b2 b1 p2 VDDA sg13_lv_pmos w=3u l=0.13u ng=2
XNM_b2 b2 b1 n2 VSS sg13_lv_nmos w=2u l=0.13u
XPK_b2 b2 a2 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XNK_b2 b2 a2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XHP_b2 b2 en VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XHN_b2 b2 VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XW_b2 b2 VSS cparasitic c=2f

* stage 3
XPS_3 h3 vbp VDDA VDDA sg13_lv_pmos w=24u l=0.13u ng=6
XPE_3 p3 en_b h3 VDDA sg13_lv_pmos w=16u l=0.13u ng=4
XNE_3 n3 en t3 VSS sg13_lv_nmos w=16u l=0.13u ng=4
XNS_3 t3 vbn VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
XBN_3 n3 VSS y3 VSS sg13_lv_nmos w=8u l=0.13u ng=2
XBND_3 y3 VSS VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XBP_3 p3 VDDA x3 VDDA sg13_lv_pmos w=16u l=0.13u ng=4
XBPD_3 x3 VDDA VDDA VDDA sg13_lv_pmos w=16u l=0.13u ng=4
XPM_a3 a3 a2 p3 VDDA sg13_lv_pmos w=3u l=0.13u ng=2
XNM_a3 a3 a2 n3 VSS sg13_lv_nmos w=2u l=0.13u
XPK_a3 a3 b3 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XNK_a3 a3 b3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XHP_a3 a3 en VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XHN_a3 a3 VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XW_a3 a3 VSS cparasitic c=2f
XPM_b3 b3 b2 p3 VDDA sg13_lv_pmos w=3u l=0.13u ng=2
XNM_b3 b3 b2 n3 VSS sg13_lv_nmos w=2u l=0.13u
XPK_b3 b3 a3 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XNK_b3 b3 a3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XHP_b3 b3 VDDA VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XHN_b3 b3 en_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XW_b3 b3 VSS cparasitic c=2f

* phase buffers
* XB1 0.6u/0.9u, XB2 2u/3u: twice the earlier sizes. Once stage 0 starts at once the buffer
*   is most of the first edge, and this pair took it from 215 to 202 ps at tt.
*   A minimum first inverter (0.15u/0.3u) filtered the first half-swing of b0.
XB1N_4 m4 a0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XB1P_4 m4 a0 VDDA VDDA sg13_lv_pmos w=0.9u l=0.13u
XB2N_4 ph4 m4 VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XB2P_4 ph4 m4 VDDA VDDA sg13_lv_pmos w=3.0u l=0.13u
XWP_4 ph4 VSS cparasitic c=3f
XB1N_0 m0 b0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XB1P_0 m0 b0 VDDA VDDA sg13_lv_pmos w=0.9u l=0.13u
XB2N_0 ph0 m0 VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XB2P_0 ph0 m0 VDDA VDDA sg13_lv_pmos w=3.0u l=0.13u
XWP_0 ph0 VSS cparasitic c=3f
XB1N_1 m1 a1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XB1P_1 m1 a1 VDDA VDDA sg13_lv_pmos w=0.9u l=0.13u
XB2N_1 ph1 m1 VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XB2P_1 ph1 m1 VDDA VDDA sg13_lv_pmos w=3.0u l=0.13u
XWP_1 ph1 VSS cparasitic c=3f
XB1N_5 m5 b1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XB1P_5 m5 b1 VDDA VDDA sg13_lv_pmos w=0.9u l=0.13u
XB2N_5 ph5 m5 VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XB2P_5 ph5 m5 VDDA VDDA sg13_lv_pmos w=3.0u l=0.13u
XWP_5 ph5 VSS cparasitic c=3f
XB1N_6 m6 a2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XB1P_6 m6 a2 VDDA VDDA sg13_lv_pmos w=0.9u l=0.13u
XB2N_6 ph6 m6 VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XB2P_6 ph6 m6 VDDA VDDA sg13_lv_pmos w=3.0u l=0.13u
XWP_6 ph6 VSS cparasitic c=3f
XB1N_2 m2 b2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XB1P_2 m2 b2 VDDA VDDA sg13_lv_pmos w=0.9u l=0.13u
XB2N_2 ph2 m2 VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XB2P_2 ph2 m2 VDDA VDDA sg13_lv_pmos w=3.0u l=0.13u
XWP_2 ph2 VSS cparasitic c=3f
XB1N_3 m3 a3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XB1P_3 m3 a3 VDDA VDDA sg13_lv_pmos w=0.9u l=0.13u
XB2N_3 ph3 m3 VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XB2P_3 ph3 m3 VDDA VDDA sg13_lv_pmos w=3.0u l=0.13u
XWP_3 ph3 VSS cparasitic c=3f
XB1N_7 m7 b3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XB1P_7 m7 b3 VDDA VDDA sg13_lv_pmos w=0.9u l=0.13u
XB2N_7 ph7 m7 VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XB2P_7 ph7 m7 VDDA VDDA sg13_lv_pmos w=3.0u l=0.13u
XWP_7 ph7 VSS cparasitic c=3f

* prescaler clock dummies
* 1u/1.5u gate pair: about the 2 fF TSPC clock input that ph0 drives
XDN_1 VSS ph1 VSS VSS sg13_lv_nmos w=1u l=0.13u
XDP_1 VDDA ph1 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u
XDN_2 VSS ph2 VSS VSS sg13_lv_nmos w=1u l=0.13u
XDP_2 VDDA ph2 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u
XDN_3 VSS ph3 VSS VSS sg13_lv_nmos w=1u l=0.13u
XDP_3 VDDA ph3 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u
XDN_4 VSS ph4 VSS VSS sg13_lv_nmos w=1u l=0.13u
XDP_4 VDDA ph4 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u
XDN_5 VSS ph5 VSS VSS sg13_lv_nmos w=1u l=0.13u
XDP_5 VDDA ph5 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u
XDN_6 VSS ph6 VSS VSS sg13_lv_nmos w=1u l=0.13u
XDP_6 VDDA ph6 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u
XDN_7 VSS ph7 VSS VSS sg13_lv_nmos w=1u l=0.13u
XDP_7 VDDA ph7 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u
.ends tdc_ring
