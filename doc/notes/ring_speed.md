# Ring stage too slow for a 62.5 ps LSB

## What failed

The stage-delay table must show an unstarved stage of 47 ps or less at ss_cold (ss, 1.08 V, -20 C) with real loads, so that the starving has authority over a 62.5 ps LSB. No sizing of the per-output starved stage reaches it. `design/stage_ss_cold.csv` (design/sweep.py, schematic) gives 127 ps at a 1 um main NMOS, 98 ps at 2 um and 89 ps at 3 um, and `design/stage_tt.csv` gives about 80 ps at 1 um at tt. The kit inverter sg13g2_inv_1 at fanout two is itself 49 ps at ss_cold (`design/inv_fo2.csv`), so the limit cannot be met by any stage that adds a series device and a keeper to an inverter.

With the committed sizes `benches/lsb_trim.py` reaches 72.8 ps at tt at twice the typical ITRIM (run `signoff sim build/dev/ring.toml lsb_trim --corner tt`, schematic), so the row fails at tt as well as at ss_cold.

## Cause

Every output has a starve device, an enable device and the main inverter in series on each side, and the output carries the next stage's inputs, its own keeper, the hold devices, the phase buffer and 3 fF of wire. The enable devices are needed because the poised stage must draw no current while en is low. We tried two cheaper stacks first.

- Starve gates switched to the rail by en (two devices in series). It was 77 ps unstarved at ss_cold and 55 ps at tt with a 3 um main NMOS, but the starve gate lines take their charge from the vbn and vbp hold capacitors at each start. The dip recovers with the bias diode's time constant of several ns, which breaks the third-cycle period row.
- A shared head device or a shared rail per stage. The poised stage then connects a node held high to a node held low through the common rail while en is low, so it draws current.

## Fix

Not fixed in this cut. The per-output stack is kept because it starts cleanly and holds its rest state with no current. Options still open are a lower LSB target per stage (interpolated phases), a faster stage without the cross-coupled keeper, or switched starve gates with a charge-neutral start. Each needs its own pass through the design review.
