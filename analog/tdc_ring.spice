* tdc_ring: four-stage current-starved pseudo-differential ring with phase buffers
.subckt tdc_ring VDDA VSS vbn vbp en en_b ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7

* Stage k drives a<k> and b<k>. Stage 0 takes the crossed feedback (a0 from b3, b0 from a3).
* Phases are buffered a0 b1 a2 b3 b0 a1 b2 a3 as ph4..ph7, ph0..ph3, so ph4 rises first.
* Every output has its own starve pair and enable pair, so the poised stage 0 draws no
* current while en is low. A shared head device or a shared stage rail would let the poised
* output short a held node through the common rail (doc/notes/ring_speed.md).

* sizes, every output alike (design/sizing.py)
* XPS 9u, XNS 6u: starve pair at 4.5 and 3 times the main widths, so unstarved they cost
*   little speed; 0.13u to track the bias diodes, mirror ratio 12 at 30 uA ITRIM
* XPE 9u, XNE 6u: enable pair, as wide as the starve pair for the same reason
* XPM 4u, XNM 2u: main inverter, 2u NMOS is where design/stage_ss_cold.csv stops gaining
* XPK 0.5u, XNK 0.3u: keeper at about an eighth of the main inverter, enough to keep
*   the outputs complementary without slowing the stage
* XHP, XHN 0.3u: rest-state holds and their dummies, minimum size, every output the same load
* XW 3f: stage-to-stage and crossed feedback wiring

* output a0, input b3, keeper input b0
XPS_a0 p1_a0 vbp VDDA VDDA sg13_lv_pmos w=9u l=0.13u ng=2
XPE_a0 p2_a0 en_b p1_a0 VDDA sg13_lv_pmos w=9u l=0.13u ng=2
XPM_a0 a0 b3 p2_a0 VDDA sg13_lv_pmos w=4u l=0.13u ng=2
XPK_a0 a0 b0 p2_a0 VDDA sg13_lv_pmos w=0.5u l=0.13u
XNM_a0 a0 b3 n2_a0 VSS sg13_lv_nmos w=2u l=0.13u
XNK_a0 a0 b0 n2_a0 VSS sg13_lv_nmos w=0.3u l=0.13u
XNE_a0 n2_a0 en n1_a0 VSS sg13_lv_nmos w=6u l=0.13u ng=2
XNS_a0 n1_a0 vbn VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XHP_a0 a0 VDDA VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XHN_a0 a0 en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XW_a0 a0 VSS cparasitic c=3f

* output b0, input a3, keeper input a0
XPS_b0 p1_b0 vbp VDDA VDDA sg13_lv_pmos w=9u l=0.13u ng=2
XPE_b0 p2_b0 en_b p1_b0 VDDA sg13_lv_pmos w=9u l=0.13u ng=2
XPM_b0 b0 a3 p2_b0 VDDA sg13_lv_pmos w=4u l=0.13u ng=2
XPK_b0 b0 a0 p2_b0 VDDA sg13_lv_pmos w=0.5u l=0.13u
XNM_b0 b0 a3 n2_b0 VSS sg13_lv_nmos w=2u l=0.13u
XNK_b0 b0 a0 n2_b0 VSS sg13_lv_nmos w=0.3u l=0.13u
XNE_b0 n2_b0 en n1_b0 VSS sg13_lv_nmos w=6u l=0.13u ng=2
XNS_b0 n1_b0 vbn VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XHP_b0 b0 en VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XHN_b0 b0 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XW_b0 b0 VSS cparasitic c=3f

* output a1, input a0, keeper input b1
XPS_a1 p1_a1 vbp VDDA VDDA sg13_lv_pmos w=9u l=0.13u ng=2
XPE_a1 p2_a1 en_b p1_a1 VDDA sg13_lv_pmos w=9u l=0.13u ng=2
XPM_a1 a1 a0 p2_a1 VDDA sg13_lv_pmos w=4u l=0.13u ng=2
XPK_a1 a1 b1 p2_a1 VDDA sg13_lv_pmos w=0.5u l=0.13u
XNM_a1 a1 a0 n2_a1 VSS sg13_lv_nmos w=2u l=0.13u
XNK_a1 a1 b1 n2_a1 VSS sg13_lv_nmos w=0.3u l=0.13u
XNE_a1 n2_a1 en n1_a1 VSS sg13_lv_nmos w=6u l=0.13u ng=2
XNS_a1 n1_a1 vbn VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XHP_a1 a1 en VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XHN_a1 a1 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XW_a1 a1 VSS cparasitic c=3f

* output b1, input b0, keeper input a1
XPS_b1 p1_b1 vbp VDDA VDDA sg13_lv_pmos w=9u l=0.13u ng=2
XPE_b1 p2_b1 en_b p1_b1 VDDA sg13_lv_pmos w=9u l=0.13u ng=2
XPM_b1 b1 b0 p2_b1 VDDA sg13_lv_pmos w=4u l=0.13u ng=2
XPK_b1 b1 a1 p2_b1 VDDA sg13_lv_pmos w=0.5u l=0.13u
XNM_b1 b1 b0 n2_b1 VSS sg13_lv_nmos w=2u l=0.13u
XNK_b1 b1 a1 n2_b1 VSS sg13_lv_nmos w=0.3u l=0.13u
XNE_b1 n2_b1 en n1_b1 VSS sg13_lv_nmos w=6u l=0.13u ng=2
XNS_b1 n1_b1 vbn VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XHP_b1 b1 VDDA VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XHN_b1 b1 en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XW_b1 b1 VSS cparasitic c=3f

* output a2, input a1, keeper input b2
XPS_a2 p1_a2 vbp VDDA VDDA sg13_lv_pmos w=9u l=0.13u ng=2
XPE_a2 p2_a2 en_b p1_a2 VDDA sg13_lv_pmos w=9u l=0.13u ng=2
XPM_a2 a2 a1 p2_a2 VDDA sg13_lv_pmos w=4u l=0.13u ng=2
XPK_a2 a2 b2 p2_a2 VDDA sg13_lv_pmos w=0.5u l=0.13u
XNM_a2 a2 a1 n2_a2 VSS sg13_lv_nmos w=2u l=0.13u
XNK_a2 a2 b2 n2_a2 VSS sg13_lv_nmos w=0.3u l=0.13u
XNE_a2 n2_a2 en n1_a2 VSS sg13_lv_nmos w=6u l=0.13u ng=2
XNS_a2 n1_a2 vbn VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XHP_a2 a2 VDDA VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XHN_a2 a2 en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XW_a2 a2 VSS cparasitic c=3f

* output b2, input b1, keeper input a2
XPS_b2 p1_b2 vbp VDDA VDDA sg13_lv_pmos w=9u l=0.13u ng=2
XPE_b2 p2_b2 en_b p1_b2 VDDA sg13_lv_pmos w=9u l=0.13u ng=2
XPM_b2 b2 b1 p2_b2 VDDA sg13_lv_pmos w=4u l=0.13u ng=2
XPK_b2 b2 a2 p2_b2 VDDA sg13_lv_pmos w=0.5u l=0.13u
XNM_b2 b2 b1 n2_b2 VSS sg13_lv_nmos w=2u l=0.13u
XNK_b2 b2 a2 n2_b2 VSS sg13_lv_nmos w=0.3u l=0.13u
XNE_b2 n2_b2 en n1_b2 VSS sg13_lv_nmos w=6u l=0.13u ng=2
XNS_b2 n1_b2 vbn VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XHP_b2 b2 en VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XHN_b2 b2 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XW_b2 b2 VSS cparasitic c=3f

* output a3, input a2, keeper input b3
XPS_a3 p1_a3 vbp VDDA VDDA sg13_lv_pmos w=9u l=0.13u ng=2
XPE_a3 p2_a3 en_b p1_a3 VDDA sg13_lv_pmos w=9u l=0.13u ng=2
XPM_a3 a3 a2 p2_a3 VDDA sg13_lv_pmos w=4u l=0.13u ng=2
XPK_a3 a3 b3 p2_a3 VDDA sg13_lv_pmos w=0.5u l=0.13u
XNM_a3 a3 a2 n2_a3 VSS sg13_lv_nmos w=2u l=0.13u
XNK_a3 a3 b3 n2_a3 VSS sg13_lv_nmos w=0.3u l=0.13u
XNE_a3 n2_a3 en n1_a3 VSS sg13_lv_nmos w=6u l=0.13u ng=2
XNS_a3 n1_a3 vbn VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XHP_a3 a3 en VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XHN_a3 a3 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XW_a3 a3 VSS cparasitic c=3f

* output b3, input b2, keeper input a3
XPS_b3 p1_b3 vbp VDDA VDDA sg13_lv_pmos w=9u l=0.13u ng=2
XPE_b3 p2_b3 en_b p1_b3 VDDA sg13_lv_pmos w=9u l=0.13u ng=2
XPM_b3 b3 b2 p2_b3 VDDA sg13_lv_pmos w=4u l=0.13u ng=2
XPK_b3 b3 a3 p2_b3 VDDA sg13_lv_pmos w=0.5u l=0.13u
XNM_b3 b3 b2 n2_b3 VSS sg13_lv_nmos w=2u l=0.13u
XNK_b3 b3 a3 n2_b3 VSS sg13_lv_nmos w=0.3u l=0.13u
XNE_b3 n2_b3 en n1_b3 VSS sg13_lv_nmos w=6u l=0.13u ng=2
XNS_b3 n1_b3 vbn VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XHP_b3 b3 VDDA VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XHN_b3 b3 en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XW_b3 b3 VSS cparasitic c=3f

* phase buffers
* XB1 0.5u/0.75u: light first inverter on the ring node
* XB2 1u/1.5u: drives two comparator choppers, the prescaler clock or its dummy and 3 fF of wire
XB1N_4 m4 a0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XB1P_4 m4 a0 VDDA VDDA sg13_lv_pmos w=0.75u l=0.13u
XB2N_4 ph4 m4 VSS VSS sg13_lv_nmos w=1u l=0.13u
XB2P_4 ph4 m4 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u
XWP_4 ph4 VSS cparasitic c=3f
XB1N_0 m0 b0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XB1P_0 m0 b0 VDDA VDDA sg13_lv_pmos w=0.75u l=0.13u
XB2N_0 ph0 m0 VSS VSS sg13_lv_nmos w=1u l=0.13u
XB2P_0 ph0 m0 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u
XWP_0 ph0 VSS cparasitic c=3f
XB1N_1 m1 a1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XB1P_1 m1 a1 VDDA VDDA sg13_lv_pmos w=0.75u l=0.13u
XB2N_1 ph1 m1 VSS VSS sg13_lv_nmos w=1u l=0.13u
XB2P_1 ph1 m1 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u
XWP_1 ph1 VSS cparasitic c=3f
XB1N_5 m5 b1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XB1P_5 m5 b1 VDDA VDDA sg13_lv_pmos w=0.75u l=0.13u
XB2N_5 ph5 m5 VSS VSS sg13_lv_nmos w=1u l=0.13u
XB2P_5 ph5 m5 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u
XWP_5 ph5 VSS cparasitic c=3f
XB1N_6 m6 a2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XB1P_6 m6 a2 VDDA VDDA sg13_lv_pmos w=0.75u l=0.13u
XB2N_6 ph6 m6 VSS VSS sg13_lv_nmos w=1u l=0.13u
XB2P_6 ph6 m6 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u
XWP_6 ph6 VSS cparasitic c=3f
XB1N_2 m2 b2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XB1P_2 m2 b2 VDDA VDDA sg13_lv_pmos w=0.75u l=0.13u
XB2N_2 ph2 m2 VSS VSS sg13_lv_nmos w=1u l=0.13u
XB2P_2 ph2 m2 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u
XWP_2 ph2 VSS cparasitic c=3f
XB1N_3 m3 a3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XB1P_3 m3 a3 VDDA VDDA sg13_lv_pmos w=0.75u l=0.13u
XB2N_3 ph3 m3 VSS VSS sg13_lv_nmos w=1u l=0.13u
XB2P_3 ph3 m3 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u
XWP_3 ph3 VSS cparasitic c=3f
XB1N_7 m7 b3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XB1P_7 m7 b3 VDDA VDDA sg13_lv_pmos w=0.75u l=0.13u
XB2N_7 ph7 m7 VSS VSS sg13_lv_nmos w=1u l=0.13u
XB2P_7 ph7 m7 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u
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
