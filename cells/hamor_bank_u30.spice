.subckt hamor_bank_u30 outp outn b0 vreg vss

* the largest unit the primitive draws, one switch; the dummy units are not listed
xb0p1 outp pb0p cap_cmim w=30u l=30u
xb0n1 outn pb0n cap_cmim w=30u l=30u
xmb0 pb0p b0 pb0n vss sg13_lv_nmos w=30u l=0.2u ng=3
xrb0p pb0p bias0 vss rhigh w=1u l=5u b=0
xrb0n pb0n bias0 vss rhigh w=1u l=5u b=0

* off-state bias
xrd0t vreg bias0 vss rhigh w=1u l=15u b=0
xrd0b bias0 vss vss rhigh w=1u l=15u b=0
xmd0 bias0 b0 vss vss sg13_lv_nmos w=2u l=0.5u ng=1

.ends hamor_bank_u30
