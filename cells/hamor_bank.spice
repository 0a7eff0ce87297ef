.subckt hamor_bank outp outn b0 b1 b2 b3 b4 vreg vss

* each bit's plates are joined by two switches in series, the mid-point biased with the
* plates; the dummy units around each array have both plates on vss and are not listed

* bank bit 0
xb0p1 outp pb0p cap_cmim w=3.6u l=3.6u
xb0n1 outn pb0n cap_cmim w=3.6u l=3.6u
xmb0p pb0p b0 pb0m vss sg13_lv_nmos w=6u l=0.13u ng=2
xmb0n pb0m b0 pb0n vss sg13_lv_nmos w=6u l=0.13u ng=2
xrb0p pb0p bias0 vss rhigh w=0.5u l=20u b=0
xrb0m pb0m bias0 vss rhigh w=0.5u l=20u b=0
xrb0n pb0n bias0 vss rhigh w=0.5u l=20u b=0

* bank bit 1
xb1p1 outp pb1p cap_cmim w=3.6u l=3.6u
xb1p2 outp pb1p cap_cmim w=3.6u l=3.6u
xb1n1 outn pb1n cap_cmim w=3.6u l=3.6u
xb1n2 outn pb1n cap_cmim w=3.6u l=3.6u
xmb1p pb1p b1 pb1m vss sg13_lv_nmos w=12u l=0.13u ng=4
xmb1n pb1m b1 pb1n vss sg13_lv_nmos w=12u l=0.13u ng=4
xrb1p pb1p bias1 vss rhigh w=0.5u l=20u b=0
xrb1m pb1m bias1 vss rhigh w=0.5u l=20u b=0
xrb1n pb1n bias1 vss rhigh w=0.5u l=20u b=0

* bank bit 2
xb2p1 outp pb2p cap_cmim w=3.6u l=3.6u
xb2p2 outp pb2p cap_cmim w=3.6u l=3.6u
xb2p3 outp pb2p cap_cmim w=3.6u l=3.6u
xb2p4 outp pb2p cap_cmim w=3.6u l=3.6u
xb2n1 outn pb2n cap_cmim w=3.6u l=3.6u
xb2n2 outn pb2n cap_cmim w=3.6u l=3.6u
xb2n3 outn pb2n cap_cmim w=3.6u l=3.6u
xb2n4 outn pb2n cap_cmim w=3.6u l=3.6u
xmb2p pb2p b2 pb2m vss sg13_lv_nmos w=24u l=0.13u ng=8
xmb2n pb2m b2 pb2n vss sg13_lv_nmos w=24u l=0.13u ng=8
xrb2p pb2p bias2 vss rhigh w=0.5u l=20u b=0
xrb2m pb2m bias2 vss rhigh w=0.5u l=20u b=0
xrb2n pb2n bias2 vss rhigh w=0.5u l=20u b=0

* bank bit 3
xb3p1 outp pb3p cap_cmim w=3.6u l=3.6u
xb3p2 outp pb3p cap_cmim w=3.6u l=3.6u
xb3p3 outp pb3p cap_cmim w=3.6u l=3.6u
xb3p4 outp pb3p cap_cmim w=3.6u l=3.6u
xb3p5 outp pb3p cap_cmim w=3.6u l=3.6u
xb3p6 outp pb3p cap_cmim w=3.6u l=3.6u
xb3n1 outn pb3n cap_cmim w=3.6u l=3.6u
xb3n2 outn pb3n cap_cmim w=3.6u l=3.6u
xb3n3 outn pb3n cap_cmim w=3.6u l=3.6u
xb3n4 outn pb3n cap_cmim w=3.6u l=3.6u
xb3n5 outn pb3n cap_cmim w=3.6u l=3.6u
xb3n6 outn pb3n cap_cmim w=3.6u l=3.6u
xmb3p pb3p b3 pb3m vss sg13_lv_nmos w=36u l=0.13u ng=12
xmb3n pb3m b3 pb3n vss sg13_lv_nmos w=36u l=0.13u ng=12
xrb3p pb3p bias3 vss rhigh w=0.5u l=20u b=0
xrb3m pb3m bias3 vss rhigh w=0.5u l=20u b=0
xrb3n pb3n bias3 vss rhigh w=0.5u l=20u b=0

* bank bit 4
xb4p1 outp pb4p cap_cmim w=3.6u l=3.6u
xb4p2 outp pb4p cap_cmim w=3.6u l=3.6u
xb4p3 outp pb4p cap_cmim w=3.6u l=3.6u
xb4p4 outp pb4p cap_cmim w=3.6u l=3.6u
xb4p5 outp pb4p cap_cmim w=3.6u l=3.6u
xb4p6 outp pb4p cap_cmim w=3.6u l=3.6u
xb4p7 outp pb4p cap_cmim w=3.6u l=3.6u
xb4p8 outp pb4p cap_cmim w=3.6u l=3.6u
xb4p9 outp pb4p cap_cmim w=3.6u l=3.6u
xb4p10 outp pb4p cap_cmim w=3.6u l=3.6u
xb4p11 outp pb4p cap_cmim w=3.6u l=3.6u
xb4p12 outp pb4p cap_cmim w=3.6u l=3.6u
xb4p13 outp pb4p cap_cmim w=3.6u l=3.6u
xb4n1 outn pb4n cap_cmim w=3.6u l=3.6u
xb4n2 outn pb4n cap_cmim w=3.6u l=3.6u
xb4n3 outn pb4n cap_cmim w=3.6u l=3.6u
xb4n4 outn pb4n cap_cmim w=3.6u l=3.6u
xb4n5 outn pb4n cap_cmim w=3.6u l=3.6u
xb4n6 outn pb4n cap_cmim w=3.6u l=3.6u
xb4n7 outn pb4n cap_cmim w=3.6u l=3.6u
xb4n8 outn pb4n cap_cmim w=3.6u l=3.6u
xb4n9 outn pb4n cap_cmim w=3.6u l=3.6u
xb4n10 outn pb4n cap_cmim w=3.6u l=3.6u
xb4n11 outn pb4n cap_cmim w=3.6u l=3.6u
xb4n12 outn pb4n cap_cmim w=3.6u l=3.6u
xb4n13 outn pb4n cap_cmim w=3.6u l=3.6u
xmb4p pb4p b4 pb4m vss sg13_lv_nmos w=78u l=0.13u ng=26
xmb4n pb4m b4 pb4n vss sg13_lv_nmos w=78u l=0.13u ng=26
xrb4p pb4p bias4 vss rhigh w=0.5u l=20u b=0
xrb4m pb4m bias4 vss rhigh w=0.5u l=20u b=0
xrb4n pb4n bias4 vss rhigh w=0.5u l=20u b=0

* off-state bias, half of vreg while the bit is low
xrd0t vreg bias0 vss rhigh w=0.5u l=200u b=0
xrd0b bias0 vss vss rhigh w=0.5u l=200u b=0
xmd0 bias0 b0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xrd1t vreg bias1 vss rhigh w=0.5u l=200u b=0
xrd1b bias1 vss vss rhigh w=0.5u l=200u b=0
xmd1 bias1 b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xrd2t vreg bias2 vss rhigh w=0.5u l=200u b=0
xrd2b bias2 vss vss rhigh w=0.5u l=200u b=0
xmd2 bias2 b2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xrd3t vreg bias3 vss rhigh w=0.5u l=200u b=0
xrd3b bias3 vss vss rhigh w=0.5u l=200u b=0
xmd3 bias3 b3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xrd4t vreg bias4 vss rhigh w=0.5u l=200u b=0
xrd4b bias4 vss vss rhigh w=0.5u l=200u b=0
xmd4 bias4 b4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends hamor_bank
