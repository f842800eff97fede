# Unequal stage links on the drawn ring

The model bench showed that the drawn ring's four stages are not equally fast. At tt, with no
mismatch, the eight bins from 2 to 4.2 ns after en were 64.6, 59.2, 68.8, 60.3, 63.5, 59.2, 68.5
and 56.0 ps (ph4 to ph5 first), so stage 1 runs at 64.1 ps, stage 2 at 59.2 ps, stage 3 at
68.7 ps and stage 0 at 58.1 ps (`signoff sim signoff/homingtimer.toml model --corner tt
--samples 0`, extracted ring). The same run gave a DNL of 0.15 LSB and an INL of 0.28 LSB
without any mismatch, and stage 0's bins 5.9 ps short of the others against the 1.25 ps budget.

The cause is the wiring between stages. `layout/ring.py` prints the link lengths: a0 13.00,
b0 15.40, a1 22.75, b1 16.75, a2 13.00, b2 13.31, a3 22.00 and b3 20.50 um. Each stage's delay
follows the length of its own outputs: stage 3 drives the crossed feedback back to stage 0 and
stage 1 crosses over stage 0's gating devices, while stages 0 and 2 have short links.

The fix is to equalize the links, padding the short ones with wire in the same layers, or to move
stage 0's gating devices out of the path of stage 1's outputs. Neither was done here. The unequal
bins are part of the model's parameters, so they are in every DNL and INL figure that the model
prints.
