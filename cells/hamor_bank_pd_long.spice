.subckt hamor_bank_pd_long outp outn b0 vreg vss

* a pull-down longer than the plate is wide, which sets the drop pitch; the dummy
* units are not listed
xb0p1 outp pb0p cap_cmim w=2.3u l=2.3u
xb0n1 outn pb0n cap_cmim w=2.3u l=2.3u
xmb0p pb0p b0 pb0m vss sg13_lv_nmos w=6u l=0.13u ng=2
xmb0n pb0m b0 pb0n vss sg13_lv_nmos w=6u l=0.13u ng=2
xrb0p pb0p bias0 vss rhigh w=0.5u l=20u b=0
xrb0m pb0m bias0 vss rhigh w=0.5u l=20u b=0
xrb0n pb0n bias0 vss rhigh w=0.5u l=20u b=0
xrd0t vreg bias0 vss rhigh w=0.5u l=200u b=0
xrd0b bias0 vss vss rhigh w=0.5u l=200u b=0
xmd0 bias0 b0 vss vss sg13_lv_nmos w=1u l=0.51u ng=1

.ends hamor_bank_pd_long
