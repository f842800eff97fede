# Power

The power row asks for at most 3 mW at tt, averaged over a full-range conversion. The tdc bench
takes it from its after-range conversion (START at 2 ns, no STOP until 16.5 ns after START),
averaged from START to 16 ns after it. Both halves come from that one transient.

- Analog: each block's VDDA, and the edge gate's VDDD, pass through a 0 V sense source in
  analog/homingtimer.spice. The bias is charged with the ITRIM current as well, since a trim DAC
  draws it from VDDA. The interface is the rest of VDDD, the kit cells between the analog blocks
  and the logic.
- Logic: ngspice writes the logic's input events of the same conversion with `eprvcd`. The bench
  synthesises homingtimer_logic with Yosys onto the typical Liberty, plays the recording on that
  netlist in Icarus with the kit's cell models at zero delay, and reads the netlist's activity
  over the same window into OpenSTA's report_power (homingtimer/logic_power.py). Glitches, wire
  and clock-tree capacitance of a routed design are not in this figure.

## Breakdown at tt

The tdc bench at tt in the CI run of c305cb5 (`.ci/run` on a fresh clone), extracted ring, other
blocks schematic, ITRIM 14.22 uA. The second column is the same bench on 11c4a5b, before the
phase buffers were made smaller, in its CI run.

| Part | c305cb5 (mW) | 11c4a5b (mW) |
|---|---|---|
| Ring with phase buffers | 1.8032 | 1.9905 |
| Bias with ITRIM | 0.2792 | 0.2766 |
| Prescaler | 0.0588 | 0.0594 |
| Interface cells (VDDD) | 0.0668 | 0.0669 |
| Edge gate | 0.0168 | 0.0168 |
| Comparators | 0.0000 | -0.0002 (none) |
| Analog | 2.2248 | 2.4101 |
| Logic, counter (pclk) | 0.4781 | 0.4781 |
| Logic, capture (sample0 to sample2) | 0.0754 | 0.0754 |
| Logic, readout (rclk) | 0.0433 | 0.0433 |
| Logic, chop and shared | 0.0000 | 0.0000 |
| Logic | 0.5968 | 0.5968 |
| Total | 2.8216 | 3.0069 |

The logic splits into registers 0.5388, clock cells 0.0375 (the pclk inverter and the readout's
clock gate) and combinational 0.0204 mW. A combinational cell counts towards the clock of the
registers that it feeds. The capture registers take 0.075 mW with no strobe in the window,
because their D pins follow p and the counter. The seven counter flops take 49 to 74 uW each.

OpenSTA adds each input pin's internal_power group without a `when` condition to the pin's
conditional groups, so a sg13g2_dfrbpq_1 clock pin is charged 53.2 fJ a cycle where its
conditional groups alone give 21.5 fJ. That adds 0.240 mW to the logic figure above, mostly on
the counter. The Liberty reads as if the unconditional group were a fallback, but the row takes
report_power's total as it stands, and the bench prints the added part as
`power_logic_unconditional_mw`.

## Readout clock gate

Until this change the code, valid, over and loaded registers took the free 250 MHz RCLK through
the whole conversion. They now take it through the kit's clock gate (sg13g2_lgcp_1), opened by
the synchroniser's last register and closed by the load, so during a conversion they see no edge.
On the same recording (after-range conversion at tt) the readout's share fell from 0.1817 to
0.0433 mW and the logic from 0.7354 to 0.5970 mW. The stock flow on the gated logic
(`signoff sim signoff/homingtimer.toml flow`) gives setup slack +0.0103 ns against +0.0185 ns
before, hold slack +0.1198 ns against +0.1278 ns, and no route violations. The worst setup path is
still the counter's. The routed capture skews moved by up to 8.9 ps, so
logic/flow/capture_tree.csv was rewritten with `make flow`, and the flow bench now fails when the
committed file and the routed design differ by more than 1 ps.

## Phase buffers

Three analog cuts were first compared on the ring's schematic (not its layout) at tt, each trimmed
by ring_start and then run through the tdc bench's after-range conversion (scripts outside the
repository, the circuits of 11c4a5b with one change each):

| Ring | ITRIM (uA) | Ring power (mW) | Analog (mW) | First edge (ps) | Bin hold (%) |
|---|---|---|---|---|---|
| as drawn, XB2 2.5u/5u | 17.75 | 2.143 | 2.615 | 160.9 | 2.71 |
| no dummy diffusion on the shared nodes | 18.94 | 2.142 | 2.631 | 156.8 | 2.79 |
| keepers at half width | no trim, edges out of order | | | | |
| XB2 1.8u/3.6u | 17.90 | 2.009 | 2.483 | 153.7 | 2.87 |
| XB2 1.5u/3u | 17.97 | 1.950 | 2.424 | 151.4 | 2.96 |
| XB2 1.25u/2.5u | 18.04 | 1.899 | 2.375 | 150.2 | 3.04 |

The dummy diffusion costs no power: without it the trim needs more current for the same bin. At
half width the keepers no longer hold the two edges apart, and the ring's edges stopped running
round the comparators in order, so the trim failed. The phase buffers' second inverter is where
the power goes: its gates load the starved first stage of the buffer, and the phases drive only
two comparators, the prescaler clock or its dummy, and 4 fF of route. At ss_cold the first edge
was 181.1, 174.3 and 173.7 ps for XB2 at 2.5u/5u, 1.8u/3.6u and 1.25u/2.5u.

XB2 is now 1.25u/2.5u, in the schematic and the layout (two fingers each, as before). On the
extracted ring at tt (`signoff sim signoff/homingtimer.toml tdc --corner tt`) the ring with its
buffers fell from 1.991 to 1.803 mW, the analog power from 2.410 to 2.225 mW and the total from
3.007 to 2.822 mW. The start offset moved from -154.3 to -181.6 ps, because the buffer now
passes the first edge sooner, so the test intervals' placement offsets were taken again from
the tdc bench at each corner. The comparator benches (comp_residue and the model's comparator
deck) drive their comparators through 1u/2u inverters of their own, slower than the ring's
buffers before and after the change.

## The flow's vectorless figure

The flow bench still prints OpenSTA's vectorless estimate as `logic_power_vectorless_mw` (2.58 mW
on the gated logic, 2.54 mW before). It sets toggle counts on the ports and registers, and OpenSTA
spreads them through the combinational cells as if each toggled on its own, while the fine word,
the captures and chop change once a conversion. The tdc bench no longer uses it.

## What it cost

On the extracted ring the smaller buffers make the first ring periods run longer against the
trimmed bin. In the CI run of c305cb5 against that of 11c4a5b, ring_start's first period is 2.06
against 1.68 % long at tt and 4.09 against 3.60 % at ff_hot, and the lag at 16 ns is 0.19 against
0.15 LSB at tt and 0.38 against 0.34 LSB at ff_hot. The tdc bench sees it as code transitions that
come later than the start offset, measured near START, predicts. At tt four of the nine intervals
(at 0.1, 0.25, 0.25 and 0.3 of their bins) and at ff_hot two (0.25 and 0.3) now read one code
low, so code_error_lsb is 0.80 at tt and ff_hot against 0.40 before, still inside the 1 LSB row.
At ss_cold every interval still reads its ideal code (0.40). The model's figures hardly moved
(DNL 0.31, INL 0.56, dnl_nominal 0.10 against 0.12 LSB), and the first edge is 144.3, 170.1 and
135.8 ps at tt, ss_cold and ff_hot against 150.1, 171.3 and 145.8 ps.

## Not met yet

The row is met at 2.822 mW, but the budget of 2.2 mW analog and 0.5 mW logic with 0.3 mW spare is
missed on both sides (2.225 and 0.597 mW). The ring with its phase buffers is 81 % of the analog
power, and the counter 80 % of the logic. The next cuts to try are a clock gate on the counter's
high part, flag and overflow bits, which change on at most half of the pclk cycles (this moves
their clock insertion against the low bits, so the half-gray reads and the zone table must be
rerun), and on the analog side the ring's next layout.
