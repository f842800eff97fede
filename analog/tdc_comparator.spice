* tdc_comparator: chopped StrongARM phase comparator with NAND SR latch
.subckt tdc_comparator VDDA VSS ina inb chop chop_b strobe q

* chopper, chop low passes ina to inp
* 0.4u/0.6u: 0.3u filtered the 30 to 40 ps phase edges by about 30 ps at tt
XMca1 ina chop_b inp VSS sg13_lv_nmos w=0.4u l=0.13u
XMca2 ina chop inp VDDA sg13_lv_pmos w=0.6u l=0.13u
XMcb1 inb chop_b inn VSS sg13_lv_nmos w=0.4u l=0.13u
XMcb2 inb chop inn VDDA sg13_lv_pmos w=0.6u l=0.13u
XMca3 ina chop inn VSS sg13_lv_nmos w=0.4u l=0.13u
XMca4 ina chop_b inn VDDA sg13_lv_pmos w=0.6u l=0.13u
XMcb3 inb chop inp VSS sg13_lv_nmos w=0.4u l=0.13u
XMcb4 inb chop_b inp VDDA sg13_lv_pmos w=0.6u l=0.13u

* input pair and tail
* 1u: input load within 5 fF per phase, chopper included
XM1 p inp tail VSS sg13_lv_nmos w=1u l=0.13u
XM2 r inn tail VSS sg13_lv_nmos w=1u l=0.13u
* 3u: tail fully on within the strobe edge from sg13g2_buf_4
XMt tail strobe VSS VSS sg13_lv_nmos w=3u l=0.13u

* latch pairs
* 0.5u: latch-to-input width ratio 0.5. In `make residue-sweep` (schematic, 10 seeds) it gives
* 2.33 ps residue sigma at ss_cold, the worst corner, within 0.03 ps of the lowest (ratio 0.25,
* which is 0.32 ps worse at ff_hot). Wider latch pairs raise the sigma and slow the decision.
XM3 outn outp p VSS sg13_lv_nmos w=0.5u l=0.13u
XM4 outp outn r VSS sg13_lv_nmos w=0.5u l=0.13u
XM5 outn outp VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XM6 outp outn VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u

* precharge
* 0.3u: resets p, r, outp and outn within the 250 ps low half of strobe
XMs1 p strobe VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XMs2 r strobe VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XMs3 outn strobe VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XMs4 outp strobe VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u

* SR latch, set by outn low
* 0.5u/0.6u: equal load on outp and outn, drives one sg13g2_buf_1 input
XMq1 q outn VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XMq2 q qb VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XMq3 q outn nq VSS sg13_lv_nmos w=0.6u l=0.13u
XMq4 nq qb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMb1 qb outp VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XMb2 qb q VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XMb3 qb outp nb VSS sg13_lv_nmos w=0.6u l=0.13u
XMb4 nb q VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends tdc_comparator
