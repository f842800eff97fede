# Logic power from the flow

Until the flow was built, the power row carried a hand estimate of the logic, 0.47 mW, from the
typical Liberty's flop energies and toggle counts. The flow's own power report now replaces it.
`make flow` loads the routed design with the typical Liberty (1.2 V, 25 C) and sets the switching
of one full-range 16 ns conversion on the ports and register outputs: pclk at 1 GHz, the counter's
low gray bits 8 toggles each and its high bits 2, the overflow bit and range_end 1, the connection
flag 4, p 32, each fine bit, sample clock and rst_n one edge, and rclk at 250 MHz. OpenSTA's
report_power then gives 2.54 mW (clock 0.18, registers 0.76, combinational 1.60 mW; `make flow`
on commit 5545daf, routed design, the flow's parasitics), written to logic/flow/logic_power.csv,
which the tdc bench adds to the analog supply power.

With it the power row misses at tt (see signoff/pending for the figure). Two causes stand out.
The registers alone take 0.76 mW: each of the seven counter flops costs about 54 uW at 1 GHz,
and the readout registers, clocked at 250 MHz through the whole conversion, about 0.2 mW. The
combinational figure is overstated, because OpenSTA spreads the set activities through the logic
as if every source toggled on its own, while the fine word, the captures and chop each change
once a conversion. A zero-delay gate-level simulation of one conversion on an earlier routed
netlist of the flow (before the capture buffers were added), read into OpenSTA as a VCD, gave
1.28 mW (registers 0.80, combinational and clock cells
0.49 mW). That run was made once outside CI and is not kept as a bench, so the row uses
the flow's report.

The fixes to try are a clock gate on the readout registers, which have nothing to do until done,
smaller flops for the counter, and a VCD-based power report in the flow bench.
