# Ring deck with the edge gate and the phase routes

The ring decks of `homingtimer/ring.py` (lsb_trim, ring_start, the model's ring runs and the tdc
bench's trim) now carry every load that the ring sees in the TDC. Besides the bias, the eight
comparators and the prescaler, the deck holds the edge gate itself, so that en and en_b come from
its sg13g2_buf_4 drivers and its three starved delays load vbn and vbp. START is driven through
50 ohm with a 50 ps (10 to 90 %) edge, STOP, range_end and done are held low and rst_n is high
once the operating point is taken. Each phase also carries its route to the comparator bank, a
4 fF `cparasitic` (see Phase routes below). The ring nodes keep their initial rest state.

## Phase routes

`design/phase_routes.py` places the eight comparators in a row under the ring, each an eighth of
the ring's width, in the order of the ring's phase ports (ph0, ph4, ph1, ph5, ph3, ph7, ph6, ph2),
so that both phases of a comparator come down beside it. The prescaler sits at the left end under
ph0. Each phase drops on Metal3 to a Metal2 track and on to its inputs. The shorter routes are
padded on Metal2 to the longest, ph0's with the prescaler branch, so every route is 28.2 um. With
the nominal Metal2 and Metal3 figures of the kit's Magic extraction deck, 0.2 um wires and
neighbours 1.0 um away on both sides, a route is 3.1 to 3.7 fF. The fringe is not reduced for the
neighbours' shielding, so this errs high. We load every phase with 4 fF in the top netlist, in
every ring deck and between the phase buffers and the comparator in the comp_residue deck.

## Start with the real enable driver

The edge gate changes the start in two ways. en_b falls 40 ps (ff_hot), 51 ps (tt) and 74 ps
(ss_cold) before en rises, and stage 0's a0 follows en_b, so the first part of the first edge
(en to stage 0 switching) is now about zero and can come out negative (-3.2 ps at ff_hot). The
first edge is also shorter, because the buf_4 edge is faster than the 62.5 ps ramp the deck used.

| Corner | First edge, ideal en source | First edge, edge gate | First period, ideal en source | First period, edge gate |
|---|---|---|---|---|
| tt | 181.5 ps | 150.3 ps | not run | +1.71 % |
| ss_cold | 188.8 ps | 171.4 ps | not run | -0.27 % |
| ff_hot | 177.5 ps (179.8 ps) | 146.2 ps | +4.49 % | +3.61 % |

The first-edge figures with the edge gate come from `signoff sim signoff/homingtimer.toml
ring_start --corner X` (extracted ring, schematic loads), those with the ideal source from the
README's CI run, before the phase routes. The first period is the mean bin of the first eight bins against the trimmed bin.
The ff_hot figures in parentheses and the first period with the ideal source come from 5.5 ns
ring runs at 4.45 uA on the same extracted netlist, with the gate replaced by the old 50 ohm
sources. So the real driver moves the first edge 31 to 17 ps earlier and does not make the start
worse.

## Reset before START

The first deck put START at 0.2 ns with rst_n rising between 0.05 and 0.1 ns. At ss_cold en never
rose: the enable flop's reset (en_rb, after an and2) was released at about 0.2 ns, only about
0.13 ns before START reached its clock, and the flop kept its cleared state. rst_n now rises
between 10 and 20 ps and START comes at 0.4 ns, which puts en at 0.79 ns (ff_hot), 0.93 ns (tt)
and 1.23 ns (ss_cold).

The benches that share these decks count their windows from a fixed en time, 0.2 ns, as the old
decks had it (the model's settled window and full-range run, for example). `ring.simulate` keeps
that meaning: it runs 1.1 ns longer than asked and moves the time axis of the waves it returns so
that en crosses half supply at 0.2 ns. A gate slower than that fails the run. The first model run
on the new deck, before this, ended with 251 of its 256 edges at tt.
