# done before sample1

The first cut set done on sample2 alone, taken to be the last sample. The RTL bench failed 132 of 10,380 conversions, all with a fast counter clock (d_p = 0, d_c = 0) and stops within a bin or two of a ph0 edge, each off by 8 codes.

T2 follows D + 125 ps, so sample2 comes before sample1 (T1 about 250 ps) whenever D is below about 125 ps. done then stopped the ring, the prescaler returned to p = 0, and sample1 read that instead of the ring's p.

done is now the AND of two flags, one set by sample1 and one by sample2, so it rises after the later of the two. The sweep passes with 0 failures.
