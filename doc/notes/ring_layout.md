# tdc_ring layout

The ring and its phase buffers are drawn by `layout/ring.py` (`make layout`), which writes
build/layout/tdc_ring.gds with the top cell tdc_ring. Every device is drawn from the size
constants at the top of the script, which follow analog/tdc_ring.spice, so a change of width there
needs only those constants updated. doc/ring_layout.png shows the result (`python3 doc/plot_layout.py`).

![tdc_ring layout](../ring_layout.png)

## Floorplan

The four stages stand in one row in the folded order 0, 1, 3, 2, at a pitch of 8.7 um. Each stage
is a column of five device rows, from the top:

- the NMOS starve device (XNS), with its diffusion twin XND or, in stage 0, the gating device XNG_b0
- the PMOS starve device (XPS)
- the PMOS gating device XPG_a0 of stage 0, or its twin XPD
- the PMOS main row
- the NMOS main row

The eight phase buffers fill a row under the NMOS main rows, on the same VSS rail. We put the
NMOS starve row on top, away from the other NMOS devices, so that nothing stands between the main
rows and the buffers. The price is a Metal3 strap for each n node that climbs past the PMOS rows.

The main rows face each other across a gap of 0.9 um between their gate straps. Each holds two
mirrored halves, one for a<k> and one for b<k>, of a hold, the main inverter and a keeper, with
the keepers side by side in the middle. Their devices hang from the gap, so every output drain
sits next to it. An output drain is contacted over its last 0.45 um only, and the source beside it
at its far end, so the Metal1 of the two never runs side by side and the drain-to-source coupling
stays small. Stages 1 to 3 are placed as drawn, with the a half on the left. Stage 0 is placed
mirrored, so that its hold gated by en sits at the left edge where en comes in, and its wider
gating row can reach out beyond the start of the row.

| Item | Value | Source |
|---|---|---|
| width | 46.2 um | drawn layout, `python3 layout/ring.py` |
| height | 32.7 um | drawn layout, `python3 layout/ring.py` |
| area | 1512.1 um2 | drawn layout (`python3 layout/ring.py`), and signoff's tdc_ring.area_um2 agrees |
| stage pitch | 8.7 um | drawn layout |

## Outputs and phase wires

An output collects its drains on a Metal2 track in each main row. A Metal3 spine beside the
keepers joins the two tracks across the gap. The keeper gates are crossed over along the strap
rows, a along the PMOS straps and b along the NMOS straps, so the two crossings are the whole gap
apart. Each output then leaves for its buffer on a Metal3 phase wire that runs straight down from
its NMOS drain track. The phase wires stand at a pitch of 4.35 um, each buffer is drawn leftwards
from its own wire, and every wire is 5.08 um long on Metal3 from the drain track to the buffer's
gate contact (drawn layout, `python3 layout/ring.py`). The first inverter of each buffer has one
bare poly gate through both buffer rows, contacted just under the VSS rail, so the phase wire
stops there instead of running on into the buffer gap. Every buffer output reaches its port at
the bottom edge on 2.16 um of Metal3 (drawn layout).

## Stage-to-stage links

Each link runs on Metal5 from its output to the input jumper of the next stage, which sits on the
middle gate of the main inverter. The a links run over the PMOS main row and the b links over the
NMOS main row. An a link climbs from its spine to its track and drops again at its target, while
a b link leaves its phase wire on the way down and only climbs at its target, so the a links carry
more vertical wire. Links on one side that overlap take different tracks, and the pairs that run side
by side over a whole stage pitch (a1 to a2 with a2 to a3, b1 to b2 with b2 to b3) are two tracks
apart. A link and its complement never both take track 0, so they are at least 4.4 um apart, and
in the extraction below the coupling between complementary outputs stays at 0.41 to 0.54 fF. The two crossed feedback links take track 1 on either side of the gap, and their
horizontal runs are equal. A link shorter than 13 um gets a tail behind its source, to even out
the node loads.

| Link | Track | Horizontal | Vertical | Tail | Drawn |
|---|---|---|---|---|---|
| a0 to a1 | 2 | 5.48 um | 6.48 um | 1.04 um | 13.00 um |
| b0 to b1 | 2 | 11.92 um | 3.48 um | | 15.40 um |
| a1 to a2 | 2 | 16.27 um | 6.48 um | | 22.75 um |
| b1 to b2 | 0 | 16.27 um | 0.48 um | | 16.75 um |
| a2 to a3 | 0 | 9.82 um | 0.48 um | 2.70 um | 13.00 um |
| b2 to b3 | 2 | 9.83 um | 3.48 um | | 13.31 um |
| a3 to b0 | 1 | 18.52 um | 3.48 um | | 22.00 um |
| b3 to a0 | 1 | 18.52 um | 1.98 um | | 20.50 um |

The lengths are those of the drawn layout, as `python3 layout/ring.py` prints them. Tracks 0, 1
and 2 lie 0, 1.5 and 3 um beyond the output drain track of their side.

## Extracted wiring

| Net | Wiring to all nets | To other ring nodes | To its complement | Source |
|---|---|---|---|---|
| a0, b0 | 5.76, 5.45 fF | 2.03, 2.01 fF | 0.44 fF | extraction (C only), `signoff extract signoff/tdc_ring.toml tdc_ring` |
| a1, b1 | 6.16, 5.74 fF | 2.24, 2.69 fF | 0.41 fF | same |
| a2, b2 | 5.33, 5.35 fF | 2.21, 1.86 fF | 0.48 fF | same |
| a3, b3 | 6.10, 6.14 fF | 2.52, 2.75 fF | 0.54 fF | same |
| ph1 to ph7 | 2.53 to 2.55 fF | | | same |
| ph0 | 2.11 fF | | | same, ph0 has no clock load |
| p0, n0 | 15.65, 14.47 fF | | | same, stage 0 also has x0 and y0 |
| p1 to p3, n1 to n3 | 10.46 to 10.92, 8.86 to 10.41 fF | | | same |
| whole cell | 207.3 fF | | | extraction, tdc_ring.wiring_fF of `signoff run signoff/tdc_ring.toml --only drc,lvs,pex -j 2` |

Each figure is the sum of the capacitors on that net in build/extracted/tdc_ring.spice. In the same
extraction the eight ring nodes carry 5.33 to 6.16 fF, 5.75 fF on average, and lie within 0.83 fF
of one another. The heaviest are a1, a3 and b3, whose links are the longest, and the lightest are
a2 and b2. The
wiring of a node is spread over its own stage (drain tracks, spine and keeper crossing), its link
together with the gate straps of the next stage, and its phase wire, and no part dominates. Note
that the gate straps and input jumper of the next stage count as wiring of the driving node, which
the schematic's estimate of 2 fF a node leaves out.

The first version of this layout drew every link as a 56.5 um Metal4 hairpin with a VDDA shield
between tracks. Its 24 fF a node slowed the extracted ring to 80.2 ps at ss_cold, at the top of
the trim range, and it was replaced by the floorplan above.

## Phase buffers

Each buffer holds the first inverter, the second inverter and the prescaler clock load (XDN,
XDP), drawn leftwards from its phase wire. ph0 drives the prescaler itself and has no load in the
schematic, so its load pair is drawn tied off and its stub to it ends open. The schematic gives no
ng for the buffers or the kick capacitors. XB2N and XB2P are drawn as two fingers about a shared
drain, XKN and XKP (6.25 um and 10 um at 0.3 um) as five and eight fingers of 1.25 um, and the
rest as one finger. The kick capacitors sit at the left end of the buffer row and reach the bias
and enable rows on four Metal3 risers. All ring devices keep the ng of the schematic.

## Dummies, taps and rails

Each end of every stage row has a two-finger dummy as wide as the starve fingers, or as the holds
in the main rows, and each end of the buffer row has a one-finger dummy of 1 um. Every dummy has
its gate, source and drain on its row's rail, so LVS drops it. There are three VDDA rails (over
the PMOS starve row, between the PMOS gating and main rows, and under the buffers) on N+ well taps,
and two VSS rails (over the NMOS starve row, and between the NMOS main row and the buffers) on P+
substrate taps. All run the full width with a contact every 0.36 um, and Metal3 straps at both
ends join the rails of each supply.

Ports are labelled in the top cell with the kit's text purpose (datatype 25) and a pin shape
(datatype 2) on their metal, which Magic and the kit's KLayout LVS deck both read.

| Port | Layer | Place |
|---|---|---|
| VDDA | Metal1 | VDDA rail over the PMOS starve row, left end |
| VSS | Metal1 | VSS rail over the buffers, left end |
| vbn, vbp, en_b | Metal2 | their strap rows, left edge |
| en | Metal2 | PMOS main strap row, left edge |
| ph0 to ph7 | Metal3 | bottom edge, under each buffer |

## Checks

| Check | Result | Run |
|---|---|---|
| DRC | clean in the kit's KLayout decks | `signoff run signoff/tdc_ring.toml --only drc,lvs,pex -j 2` |
| LVS | 112 devices and 14 ports match | same run |
| extracted net names | a0 to a3 and b0 to b3 kept | `signoff extract signoff/tdc_ring.toml tdc_ring` |
| ring_lsb | 62.58 ps at tt (ITRIM 13.88 uA), 62.57 ps at ss_cold (54.64 uA), 62.42 ps at ff_hot (4.27 uA), against 61.25 to 63.75 ps | `signoff run signoff/tdc_ring.toml -j 2`, on the extraction |
| planted fault | tests/faults/ring_layout_swapped_phases.patch swaps ph1 and ph5, and LVS fails | `signoff run signoff/tdc_ring.toml --only lvs -j 2` on a copy of the tree with the patch applied |

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| Cnt.b, contacts 0.175 um apart | rounding the contact pitch of 2 um fingers to the grid gave 0.335 um instead of 0.34 um | the exact pitch is floored to the grid |
| M1.b, notches | a gate strap on the rail side stopped 15 nm short of the rail columns beside it | such a strap now covers its rail columns |
| M1.d and V1.c1 on the gated holds of stage 0 | a lone gate's strap was too small for its area and for a via | a lone gate's strap is 0.4 um wide |
| LVS, main NMOS gates left open | the input jumper stood on the last PMOS gate, past the end of the two-finger NMOS strap | the jumper stands on the middle gate |
| two outputs shorted | two links meeting end to end on one track had horizontal Metal4 via pads that touched | the via pads run across the track |
| b3 coupled strongly to en_b | en_b crossed stage 0 on Metal4 beside the landing of the b3 link | en_b drops straight to its hold at the stage edge |
| complementary outputs coupled through their wiring | the keeper crossings ran on two gap rows 0.41 um apart, and the feedback links both took track 0 | crossings along the strap rows, the gap widened to 0.9 um, and the feedback links on track 1 |
