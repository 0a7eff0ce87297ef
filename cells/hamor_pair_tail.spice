.subckt hamor_pair_tail outp outn gate tail well sub
xpair outp outn gate gate sourcep sourcen well hamor_pair
xtail sourcep tail tail sourcen sub hamor_rtail
.ends
