.subckt hamor_bank_pd_pitch outp outn b0 b1 vreg vss

* switches at l = 0.42 um and pull-downs whose diffusion sets the drop pitch; the dummy
* units are not listed

* bit 0
xb0p1 outp pb0p cap_cmim w=4.1u l=4.1u
xb0n1 outn pb0n cap_cmim w=4.1u l=4.1u
xmb0p pb0p b0 pb0m vss sg13_lv_nmos w=3.9u l=0.42u ng=3
xmb0n pb0m b0 pb0n vss sg13_lv_nmos w=3.9u l=0.42u ng=3
xrb0p pb0p bias0 vss rhigh w=0.5u l=20u b=0
xrb0m pb0m bias0 vss rhigh w=0.5u l=20u b=0
xrb0n pb0n bias0 vss rhigh w=0.5u l=20u b=0
xrd0t vreg bias0 vss rhigh w=0.5u l=200u b=0
xrd0b bias0 vss vss rhigh w=0.5u l=200u b=0
xmd0 bias0 b0 vss vss sg13_lv_nmos w=0.7u l=0.42u ng=1

* bit 1
xb1p1 outp pb1p cap_cmim w=4.1u l=4.1u
xb1p2 outp pb1p cap_cmim w=4.1u l=4.1u
xb1n1 outn pb1n cap_cmim w=4.1u l=4.1u
xb1n2 outn pb1n cap_cmim w=4.1u l=4.1u
xmb1p pb1p b1 pb1m vss sg13_lv_nmos w=7.8u l=0.42u ng=6
xmb1n pb1m b1 pb1n vss sg13_lv_nmos w=7.8u l=0.42u ng=6
xrb1p pb1p bias1 vss rhigh w=0.5u l=20u b=0
xrb1m pb1m bias1 vss rhigh w=0.5u l=20u b=0
xrb1n pb1n bias1 vss rhigh w=0.5u l=20u b=0
xrd1t vreg bias1 vss rhigh w=0.5u l=200u b=0
xrd1b bias1 vss vss rhigh w=0.5u l=200u b=0
xmd1 bias1 b1 vss vss sg13_lv_nmos w=0.7u l=0.42u ng=1

.ends hamor_bank_pd_pitch
