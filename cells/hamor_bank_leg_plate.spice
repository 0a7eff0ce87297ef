.subckt hamor_bank_leg_plate outp outn b0 b1 b2 vreg vss

* plate resistors 2.2 um wide spread the drops until one meets the dummy ring's
* leg down to the guard ring; the dummy units are not listed

* bit 0
xb0p1 outp pb0p cap_cmim w=2.3u l=2.3u
xb0n1 outn pb0n cap_cmim w=2.3u l=2.3u
xmb0p pb0p b0 pb0m vss sg13_lv_nmos w=6u l=0.13u ng=2
xmb0n pb0m b0 pb0n vss sg13_lv_nmos w=6u l=0.13u ng=2
xrb0p pb0p bias0 vss rhigh w=2.2u l=40u b=0
xrb0m pb0m bias0 vss rhigh w=2.2u l=40u b=0
xrb0n pb0n bias0 vss rhigh w=2.2u l=40u b=0
xrd0t vreg bias0 vss rhigh w=2.2u l=150u b=0
xrd0b bias0 vss vss rhigh w=2.2u l=150u b=0
xmd0 bias0 b0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* bit 1
xb1p1 outp pb1p cap_cmim w=2.3u l=2.3u
xb1p2 outp pb1p cap_cmim w=2.3u l=2.3u
xb1n1 outn pb1n cap_cmim w=2.3u l=2.3u
xb1n2 outn pb1n cap_cmim w=2.3u l=2.3u
xmb1p pb1p b1 pb1m vss sg13_lv_nmos w=12u l=0.13u ng=4
xmb1n pb1m b1 pb1n vss sg13_lv_nmos w=12u l=0.13u ng=4
xrb1p pb1p bias1 vss rhigh w=2.2u l=40u b=0
xrb1m pb1m bias1 vss rhigh w=2.2u l=40u b=0
xrb1n pb1n bias1 vss rhigh w=2.2u l=40u b=0
xrd1t vreg bias1 vss rhigh w=2.2u l=150u b=0
xrd1b bias1 vss vss rhigh w=2.2u l=150u b=0
xmd1 bias1 b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* bit 2
xb2p1 outp pb2p cap_cmim w=2.3u l=2.3u
xb2p2 outp pb2p cap_cmim w=2.3u l=2.3u
xb2p3 outp pb2p cap_cmim w=2.3u l=2.3u
xb2p4 outp pb2p cap_cmim w=2.3u l=2.3u
xb2n1 outn pb2n cap_cmim w=2.3u l=2.3u
xb2n2 outn pb2n cap_cmim w=2.3u l=2.3u
xb2n3 outn pb2n cap_cmim w=2.3u l=2.3u
xb2n4 outn pb2n cap_cmim w=2.3u l=2.3u
xmb2p pb2p b2 pb2m vss sg13_lv_nmos w=24u l=0.13u ng=8
xmb2n pb2m b2 pb2n vss sg13_lv_nmos w=24u l=0.13u ng=8
xrb2p pb2p bias2 vss rhigh w=2.2u l=40u b=0
xrb2m pb2m bias2 vss rhigh w=2.2u l=40u b=0
xrb2n pb2n bias2 vss rhigh w=2.2u l=40u b=0
xrd2t vreg bias2 vss rhigh w=2.2u l=150u b=0
xrd2b bias2 vss vss rhigh w=2.2u l=150u b=0
xmd2 bias2 b2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends hamor_bank_leg_plate
