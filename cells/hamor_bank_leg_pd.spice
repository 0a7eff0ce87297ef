.subckt hamor_bank_leg_pd outp outn b0 b1 b2 b3 b4 vreg vss

* pull-downs 0.8 um long widen the drop pitch until a drop meets the dummy ring's
* leg down to the guard ring; the dummy units are not listed

* bit 0
xb0p1 outp pb0p cap_cmim w=2.3u l=2.3u
xb0n1 outn pb0n cap_cmim w=2.3u l=2.3u
xmb0p pb0p b0 pb0m vss sg13_lv_nmos w=6u l=0.13u ng=2
xmb0n pb0m b0 pb0n vss sg13_lv_nmos w=6u l=0.13u ng=2
xrb0p pb0p bias0 vss rhigh w=0.5u l=20u b=0
xrb0m pb0m bias0 vss rhigh w=0.5u l=20u b=0
xrb0n pb0n bias0 vss rhigh w=0.5u l=20u b=0
xrd0t vreg bias0 vss rhigh w=0.5u l=200u b=0
xrd0b bias0 vss vss rhigh w=0.5u l=200u b=0
xmd0 bias0 b0 vss vss sg13_lv_nmos w=1u l=0.8u ng=1

* bit 1
xb1p1 outp pb1p cap_cmim w=2.3u l=2.3u
xb1n1 outn pb1n cap_cmim w=2.3u l=2.3u
xmb1p pb1p b1 pb1m vss sg13_lv_nmos w=6u l=0.13u ng=2
xmb1n pb1m b1 pb1n vss sg13_lv_nmos w=6u l=0.13u ng=2
xrb1p pb1p bias1 vss rhigh w=0.5u l=20u b=0
xrb1m pb1m bias1 vss rhigh w=0.5u l=20u b=0
xrb1n pb1n bias1 vss rhigh w=0.5u l=20u b=0
xrd1t vreg bias1 vss rhigh w=0.5u l=200u b=0
xrd1b bias1 vss vss rhigh w=0.5u l=200u b=0
xmd1 bias1 b1 vss vss sg13_lv_nmos w=1u l=0.8u ng=1

* bit 2
xb2p1 outp pb2p cap_cmim w=2.3u l=2.3u
xb2n1 outn pb2n cap_cmim w=2.3u l=2.3u
xmb2p pb2p b2 pb2m vss sg13_lv_nmos w=6u l=0.13u ng=2
xmb2n pb2m b2 pb2n vss sg13_lv_nmos w=6u l=0.13u ng=2
xrb2p pb2p bias2 vss rhigh w=0.5u l=20u b=0
xrb2m pb2m bias2 vss rhigh w=0.5u l=20u b=0
xrb2n pb2n bias2 vss rhigh w=0.5u l=20u b=0
xrd2t vreg bias2 vss rhigh w=0.5u l=200u b=0
xrd2b bias2 vss vss rhigh w=0.5u l=200u b=0
xmd2 bias2 b2 vss vss sg13_lv_nmos w=1u l=0.8u ng=1

* bit 3
xb3p1 outp pb3p cap_cmim w=2.3u l=2.3u
xb3n1 outn pb3n cap_cmim w=2.3u l=2.3u
xmb3p pb3p b3 pb3m vss sg13_lv_nmos w=6u l=0.13u ng=2
xmb3n pb3m b3 pb3n vss sg13_lv_nmos w=6u l=0.13u ng=2
xrb3p pb3p bias3 vss rhigh w=0.5u l=20u b=0
xrb3m pb3m bias3 vss rhigh w=0.5u l=20u b=0
xrb3n pb3n bias3 vss rhigh w=0.5u l=20u b=0
xrd3t vreg bias3 vss rhigh w=0.5u l=200u b=0
xrd3b bias3 vss vss rhigh w=0.5u l=200u b=0
xmd3 bias3 b3 vss vss sg13_lv_nmos w=1u l=0.8u ng=1

* bit 4
xb4p1 outp pb4p cap_cmim w=2.3u l=2.3u
xb4n1 outn pb4n cap_cmim w=2.3u l=2.3u
xmb4p pb4p b4 pb4m vss sg13_lv_nmos w=6u l=0.13u ng=2
xmb4n pb4m b4 pb4n vss sg13_lv_nmos w=6u l=0.13u ng=2
xrb4p pb4p bias4 vss rhigh w=0.5u l=20u b=0
xrb4m pb4m bias4 vss rhigh w=0.5u l=20u b=0
xrb4n pb4n bias4 vss rhigh w=0.5u l=20u b=0
xrd4t vreg bias4 vss rhigh w=0.5u l=200u b=0
xrd4b bias4 vss vss rhigh w=0.5u l=200u b=0
xmd4 bias4 b4 vss vss sg13_lv_nmos w=1u l=0.8u ng=1

.ends hamor_bank_leg_pd
