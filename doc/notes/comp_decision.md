# Comparator decision point

The first comp_residue search evaluated the differential output (outp minus outn) 40 to 100 ps after the strobe crossed half supply. Its zero did not match the skew at which q flipped. At tt the zero at 100 ps sat near -26 ps of strobe-to-crossing skew while q flipped near -34 ps.

The cause is that the phases cross while the StrongARM integrates. The input that rises after the crossing drives its side harder than the falling input drove the other side, so the race is settled 100 to 150 ps after the strobe near the threshold, and about 60 ps after it at ss_cold. An early sample of outp minus outn still reflects the first side that discharged.

The deck now samples 350 ps after the strobe. At ss_cold the nominal root moved by 2.9 ps between 250 and 350 ps, so 250 ps was not enough there. Far from the threshold the output is saturated at that time, so the plain secant is kept inside a bracket with the Illinois halving. The first chop state needs 5 to 14 transients from a wide bracket, the second 4 to 8 from a 30 ps bracket around the first root.

The decision itself is slow and lags the strobe by 24 to 62 ps across corners (nominal, schematic). A faster decision (Xu's clamp between p and r, section 4.3.1) would shorten the search and, by eq. 4.32, shrink the residue.

With a 12 ps bracket for the second chop state, 2 of 30 ss_cold samples (seeds 2 and 26) stopped with the decision not bracketed, because their chop-high root lay more than 6 ps from the chop-low root. The bracket is now 30 ps wide.
