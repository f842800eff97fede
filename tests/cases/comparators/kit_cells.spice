* three buffer cells for the kit-cell copy, not real devices
.subckt sg13g2_buf_4 X A VDD VSS
R0 A X 1k
.ends

.subckt sg13g2_inv_1 Y A VDD VSS
R0 A Y 1k
.ends
* End of subcircuit definition.

.subckt sg13g2_buf_1 X A VDD VSS
R0 A X 2k
.ends
