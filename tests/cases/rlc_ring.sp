parallel rlc ringing down from 1 mV, 10 nH, 1 pF and 1 kohm
l1 top 0 10n
c1 top 0 1p ic=1m
r1 top 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 10n 0 2p uic
wrdata rlc_ring.data v(top) i(l1)
.endc
.end
