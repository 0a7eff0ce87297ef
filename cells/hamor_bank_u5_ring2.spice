.subckt hamor_bank_u5_ring2 outp outn b0 b1 vreg vss

* two switches in series per bit, the mid-point biased with the plates; the two rings of
* dummy units, plates on vss, are not listed

* bit 0
xb0p1 outp pb0p cap_cmim w=5u l=5u
xb0n1 outn pb0n cap_cmim w=5u l=5u
xmb0p pb0p b0 pb0m vss sg13_lv_nmos w=2.5u l=0.45u ng=1
xmb0n pb0m b0 pb0n vss sg13_lv_nmos w=2.5u l=0.45u ng=1
xrb0p pb0p bias0 vss rhigh w=0.6u l=10u b=0
xrb0m pb0m bias0 vss rhigh w=0.6u l=10u b=0
xrb0n pb0n bias0 vss rhigh w=0.6u l=10u b=0

* bit 1
xb1p1 outp pb1p cap_cmim w=5u l=5u
xb1p2 outp pb1p cap_cmim w=5u l=5u
xb1n1 outn pb1n cap_cmim w=5u l=5u
xb1n2 outn pb1n cap_cmim w=5u l=5u
xmb1p pb1p b1 pb1m vss sg13_lv_nmos w=5u l=0.45u ng=2
xmb1n pb1m b1 pb1n vss sg13_lv_nmos w=5u l=0.45u ng=2
xrb1p pb1p bias1 vss rhigh w=0.6u l=10u b=0
xrb1m pb1m bias1 vss rhigh w=0.6u l=10u b=0
xrb1n pb1n bias1 vss rhigh w=0.6u l=10u b=0

* off-state bias
xrd0t vreg bias0 vss rhigh w=0.6u l=60u b=0
xrd0b bias0 vss vss rhigh w=0.6u l=60u b=0
xmd0 bias0 b0 vss vss sg13_lv_nmos w=0.7u l=0.2u ng=1
xrd1t vreg bias1 vss rhigh w=0.6u l=60u b=0
xrd1b bias1 vss vss rhigh w=0.6u l=60u b=0
xmd1 bias1 b1 vss vss sg13_lv_nmos w=0.7u l=0.2u ng=1

.ends hamor_bank_u5_ring2
