# Code error at ff_hot: the trim sees the early bin

In the CI run of commit 5545daf the tdc bench read 1.35 LSB of code error at ff_hot, against the
1 LSB row (tt 0.35, ss_cold 0.65). The eight intervals coded 6, 40, 75, 110, 145, 180, 215 and
250 where 6 + 35 k was expected, so every interval from the second on came out one code low. Both
offset conversions (STOP at START and 31 ps later) coded 2, so the offset was put at -140.6 ps,
and its uncertainty within the bin adds the 0.35.

The cause is the bias recovery that doc/notes/bias_recovery.md describes. The trim sets ITRIM for
a 62.5 ps bin over 2 to 5 ns after en (62.54 ps at 4.42 uA), but at ff_hot the bin then grows as
vbn and vbp recover. The model bench's nominal run at ff_hot, on the same extracted ring, measured
62.49 ps over 2 to 4.2 ns and 62.68 ps as the mean over the whole 256 bins. Over 250 codes the
0.3% is 0.8 LSB, which turns the late intervals one code low. The previous CI run (commit
5ed328e) read exactly 1.00 LSB here with the same ring, so the row had no margin before; the
changes since (the search's first ITRIM and the routed capture skews on the sample bridges) moved
the offset's bin phase.

The fix to try first is in the bench: trim on the mean bin over the whole range, which is what a
chip-level trim from measured codes would set. It costs two 16.5 ns ring transients a corner
instead of one 5 ns transient. The design fix is a faster bias recovery at ff_hot (the kick
compensation, or larger hold capacitors on vbn and vbp). Neither has been run yet.
