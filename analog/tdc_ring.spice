* tdc_ring: four-stage current-starved pseudo-differential ring with phase buffers
.subckt tdc_ring VDDA VSS vbn vbp en en_b ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7

* Stage k drives a<k> and b<k>. Stage 0 takes the crossed feedback (a0 from b3, b0 from a3).
* Phases are buffered a0 b1 a2 b3 b0 a1 b2 a3 as ph4..ph7, ph0..ph3, so ph4 rises first.
* Every stage shares one starve device a side between its two outputs. Only stage 0 is gated:
* a0 = NOR(b3, en_b) and b0 = NAND(a3, en). With en low it holds a0 low and b0 high against
* its inputs, stages 1 to 3 settle to static levels and no device conducts. Both shared nodes
* of stage 0 then sit at their rails, so the first edge comes one stage delay after en.

* sizes (design/sweep.py, design/stage.csv, doc/notes/ring_speed.md)
* XPM 7.5u, XNM 5u: main inverter, 54.0 ps unstarved at ss 1.08 V -20 C and 54.4 ps at 85 C
*   with the real loads; 4u gives 57.1 ps, 6u gains 1.2 ps for 20% more ring power
* XPS 45u, XNS 30u: shared starve pair, six times the main NMOS, so the unstarved stack is
*   within 2 ps of nine times and the starve devices run at low overdrive
* XPG 30u, XNG 20u: stage 0 gating on the rail side of the main device, four times the main
*   devices. At twice, the gated bin was 24 ps long at ss_cold.
* XPM_a0 9.75u, XNM_b0 6.5u: the gated edges' main devices 30% wider, against the gating
*   device's resistance, which counts most where the stage is nearly unstarved (ss_cold)
* XPD 15u, XND 10u: stages 1 to 3 carry half the gating devices' width of diffusion on their
*   shared nodes, because the charge on a shared node speeds a starved edge. With none, stage 0
*   ran 11 ps fast at ff_hot; with the full width, the delay stopped following the current.
* XPK 1.5u, XNK 1u: keepers at a fifth of the main devices, on the shared starved nodes. At
*   0.15u the two edges running round the eight-inverter loop drifted together and the bins
*   paired up 10 and 80 ps; on the rails, a full-on keeper out-pulled the starved main device
*   at ff_hot.
* XHP, XHN 0.3u: rest-state holds and their dummies, every output the same load

* bias kick compensation
* The ring's start lifts vbn and pulls vbp through the starve devices' gate-drain charge, so
* the first cycles run fast while the bias recovers (472 ps against 504 ps settled at
* ff_hot). These gate capacitors give the lines the opposite charge on the enable edges.
* 6.25u and 10u: the drawn ring adds 6 fF from en_b to vbp, which kicks vbp the wrong way.
*   With 3.75u and 5u the third cycle was within 1.7%, but vbp sagged 3.6 mV and took 8 ns
*   to recover at ff_hot, so the bin crept from 61.1 to 63.4 ps and the 16 ns codes came out
*   2.35 LSB low (tdc, extracted ring). Now the bin is within 1% of settled from the first
*   cycle at the three corners (doc/notes/bias_recovery.md).
XKN vbn en_b vbn VSS sg13_lv_nmos w=6.25u l=0.3u
XKP vbp en vbp VDDA sg13_lv_pmos w=10u l=0.3u

* stage 0
XPS_0 p0 vbp VDDA VDDA sg13_lv_pmos w=45u l=0.13u ng=15
XNS_0 n0 vbn VSS VSS sg13_lv_nmos w=30u l=0.13u ng=10
XPG_a0 x0 en_b p0 VDDA sg13_lv_pmos w=30u l=0.13u ng=10
XPM_a0 a0 b3 x0 VDDA sg13_lv_pmos w=9.75u l=0.13u ng=3
XNM_a0 a0 b3 n0 VSS sg13_lv_nmos w=5u l=0.13u ng=2
XHN_a0 a0 en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XHP_a0 a0 VDDA VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XPM_b0 b0 a3 p0 VDDA sg13_lv_pmos w=7.5u l=0.13u ng=3
XNM_b0 b0 a3 y0 VSS sg13_lv_nmos w=6.5u l=0.13u ng=2
XNG_b0 y0 en n0 VSS sg13_lv_nmos w=20u l=0.13u ng=8
XHP_b0 b0 en VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XHN_b0 b0 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* stage 1
XPS_1 p1 vbp VDDA VDDA sg13_lv_pmos w=45u l=0.13u ng=15
XNS_1 n1 vbn VSS VSS sg13_lv_nmos w=30u l=0.13u ng=10
XPD_1 p1 VDDA p1 VDDA sg13_lv_pmos w=15u l=0.13u ng=5
XND_1 n1 VSS n1 VSS sg13_lv_nmos w=10u l=0.13u ng=4
XPM_a1 a1 a0 p1 VDDA sg13_lv_pmos w=7.5u l=0.13u ng=3
XNM_a1 a1 a0 n1 VSS sg13_lv_nmos w=5u l=0.13u ng=2
XPM_b1 b1 b0 p1 VDDA sg13_lv_pmos w=7.5u l=0.13u ng=3
XNM_b1 b1 b0 n1 VSS sg13_lv_nmos w=5u l=0.13u ng=2

* stage 2
XPS_2 p2 vbp VDDA VDDA sg13_lv_pmos w=45u l=0.13u ng=15
XNS_2 n2 vbn VSS VSS sg13_lv_nmos w=30u l=0.13u ng=10
XPD_2 p2 VDDA p2 VDDA sg13_lv_pmos w=15u l=0.13u ng=5
XND_2 n2 VSS n2 VSS sg13_lv_nmos w=10u l=0.13u ng=4
XPM_a2 a2 a1 p2 VDDA sg13_lv_pmos w=7.5u l=0.13u ng=3
XNM_a2 a2 a1 n2 VSS sg13_lv_nmos w=5u l=0.13u ng=2
XPM_b2 b2 b1 p2 VDDA sg13_lv_pmos w=7.5u l=0.13u ng=3
XNM_b2 b2 b1 n2 VSS sg13_lv_nmos w=5u l=0.13u ng=2

* stage 3
XPS_3 p3 vbp VDDA VDDA sg13_lv_pmos w=45u l=0.13u ng=15
XNS_3 n3 vbn VSS VSS sg13_lv_nmos w=30u l=0.13u ng=10
XPD_3 p3 VDDA p3 VDDA sg13_lv_pmos w=15u l=0.13u ng=5
XND_3 n3 VSS n3 VSS sg13_lv_nmos w=10u l=0.13u ng=4
XPM_a3 a3 a2 p3 VDDA sg13_lv_pmos w=7.5u l=0.13u ng=3
XNM_a3 a3 a2 n3 VSS sg13_lv_nmos w=5u l=0.13u ng=2
XPM_b3 b3 b2 p3 VDDA sg13_lv_pmos w=7.5u l=0.13u ng=3
XNM_b3 b3 b2 n3 VSS sg13_lv_nmos w=5u l=0.13u ng=2

* holds and their dummies, stages 1 to 3
XHP_a1 a1 VDDA VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XHN_a1 a1 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XHP_b1 b1 VDDA VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XHN_b1 b1 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XHP_a2 a2 VDDA VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XHN_a2 a2 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XHP_b2 b2 VDDA VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XHN_b2 b2 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XHP_a3 a3 VDDA VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XHN_a3 a3 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XHP_b3 b3 VDDA VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XHN_b3 b3 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* keepers
XPK_a0 a0 b0 p0 VDDA sg13_lv_pmos w=1.5u l=0.13u
XNK_a0 a0 b0 n0 VSS sg13_lv_nmos w=1u l=0.13u
XPK_b0 b0 a0 p0 VDDA sg13_lv_pmos w=1.5u l=0.13u
XNK_b0 b0 a0 n0 VSS sg13_lv_nmos w=1u l=0.13u
XPK_a1 a1 b1 p1 VDDA sg13_lv_pmos w=1.5u l=0.13u
XNK_a1 a1 b1 n1 VSS sg13_lv_nmos w=1u l=0.13u
XPK_b1 b1 a1 p1 VDDA sg13_lv_pmos w=1.5u l=0.13u
XNK_b1 b1 a1 n1 VSS sg13_lv_nmos w=1u l=0.13u
XPK_a2 a2 b2 p2 VDDA sg13_lv_pmos w=1.5u l=0.13u
XNK_a2 a2 b2 n2 VSS sg13_lv_nmos w=1u l=0.13u
XPK_b2 b2 a2 p2 VDDA sg13_lv_pmos w=1.5u l=0.13u
XNK_b2 b2 a2 n2 VSS sg13_lv_nmos w=1u l=0.13u
XPK_a3 a3 b3 p3 VDDA sg13_lv_pmos w=1.5u l=0.13u
XNK_a3 a3 b3 n3 VSS sg13_lv_nmos w=1u l=0.13u
XPK_b3 b3 a3 p3 VDDA sg13_lv_pmos w=1.5u l=0.13u
XNK_b3 b3 a3 n3 VSS sg13_lv_nmos w=1u l=0.13u

* phase buffers
* XB1 1.2u/1u, XB2 1.25u/2.5u: most of the first edge is this buffer, because the starved ring
*   edge is slow. 0.6u/0.9u and 2u/3u took 124 ps of a 213 ps first edge at tt and 157 ps of
*   242 ps at ss_cold. XB2 at 2.5u/5u cost 0.24 mW more at tt and made the first edge 11 ps
*   later (schematic ring, trimmed): its gates load the starved first stage, and the phases
*   drive only two comparators and the prescaler clock load. The first inverter is skewed for a
*   rising phase. Every phase has the same
*   buffer and each comparator sees a rising against a falling phase, so the skew moves every
*   decision alike. It also stretches the phases' high half: at 1.5u/0.75u ph0 was low for
*   only 125 ps at ss_cold, too short for the prescaler (ring_start, schematic).
XB1N_4 m4 a0 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XB1P_4 m4 a0 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XB2N_4 ph4 m4 VSS VSS sg13_lv_nmos w=1.25u l=0.13u
XB2P_4 ph4 m4 VDDA VDDA sg13_lv_pmos w=2.5u l=0.13u
XB1N_0 m0 b0 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XB1P_0 m0 b0 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XB2N_0 ph0 m0 VSS VSS sg13_lv_nmos w=1.25u l=0.13u
XB2P_0 ph0 m0 VDDA VDDA sg13_lv_pmos w=2.5u l=0.13u
XB1N_1 m1 a1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XB1P_1 m1 a1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XB2N_1 ph1 m1 VSS VSS sg13_lv_nmos w=1.25u l=0.13u
XB2P_1 ph1 m1 VDDA VDDA sg13_lv_pmos w=2.5u l=0.13u
XB1N_5 m5 b1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XB1P_5 m5 b1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XB2N_5 ph5 m5 VSS VSS sg13_lv_nmos w=1.25u l=0.13u
XB2P_5 ph5 m5 VDDA VDDA sg13_lv_pmos w=2.5u l=0.13u
XB1N_6 m6 a2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XB1P_6 m6 a2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XB2N_6 ph6 m6 VSS VSS sg13_lv_nmos w=1.25u l=0.13u
XB2P_6 ph6 m6 VDDA VDDA sg13_lv_pmos w=2.5u l=0.13u
XB1N_2 m2 b2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XB1P_2 m2 b2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XB2N_2 ph2 m2 VSS VSS sg13_lv_nmos w=1.25u l=0.13u
XB2P_2 ph2 m2 VDDA VDDA sg13_lv_pmos w=2.5u l=0.13u
XB1N_3 m3 a3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XB1P_3 m3 a3 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XB2N_3 ph3 m3 VSS VSS sg13_lv_nmos w=1.25u l=0.13u
XB2P_3 ph3 m3 VDDA VDDA sg13_lv_pmos w=2.5u l=0.13u
XB1N_7 m7 b3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XB1P_7 m7 b3 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XB2N_7 ph7 m7 VSS VSS sg13_lv_nmos w=1.25u l=0.13u
XB2P_7 ph7 m7 VDDA VDDA sg13_lv_pmos w=2.5u l=0.13u

* prescaler clock dummies
* 1.8u/2.4u gate pair: about the TSPC clock input that ph0 drives (4.2u of gate)
XDN_1 VSS ph1 VSS VSS sg13_lv_nmos w=1.8u l=0.13u
XDP_1 VDDA ph1 VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u
XDN_2 VSS ph2 VSS VSS sg13_lv_nmos w=1.8u l=0.13u
XDP_2 VDDA ph2 VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u
XDN_3 VSS ph3 VSS VSS sg13_lv_nmos w=1.8u l=0.13u
XDP_3 VDDA ph3 VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u
XDN_4 VSS ph4 VSS VSS sg13_lv_nmos w=1.8u l=0.13u
XDP_4 VDDA ph4 VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u
XDN_5 VSS ph5 VSS VSS sg13_lv_nmos w=1.8u l=0.13u
XDP_5 VDDA ph5 VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u
XDN_6 VSS ph6 VSS VSS sg13_lv_nmos w=1.8u l=0.13u
XDP_6 VDDA ph6 VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u
XDN_7 VSS ph7 VSS VSS sg13_lv_nmos w=1.8u l=0.13u
XDP_7 VDDA ph7 VDDA VDDA sg13_lv_pmos w=2.4u l=0.13u
.ends tdc_ring
