.subckt hamor_bank_b7 outp outn b0 b1 b2 b3 b4 b5 b6 vreg vss

* seven bits of 1 to 7 units, the most bits that a 3.6 um column carries, two switches in
* series per bit; the dummy units are not listed

* bit 0
xb0p1 outp pb0p cap_cmim w=3.6u l=3.6u
xb0n1 outn pb0n cap_cmim w=3.6u l=3.6u
xmb0p pb0p b0 pb0m vss sg13_lv_nmos w=6u l=0.13u ng=2
xmb0n pb0m b0 pb0n vss sg13_lv_nmos w=6u l=0.13u ng=2
xrb0p pb0p bias0 vss rhigh w=0.5u l=20u b=0
xrb0m pb0m bias0 vss rhigh w=0.5u l=20u b=0
xrb0n pb0n bias0 vss rhigh w=0.5u l=20u b=0
xrd0t vreg bias0 vss rhigh w=0.5u l=200u b=0
xrd0b bias0 vss vss rhigh w=0.5u l=200u b=0
xmd0 bias0 b0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* bit 1
xb1p1 outp pb1p cap_cmim w=3.6u l=3.6u
xb1p2 outp pb1p cap_cmim w=3.6u l=3.6u
xb1n1 outn pb1n cap_cmim w=3.6u l=3.6u
xb1n2 outn pb1n cap_cmim w=3.6u l=3.6u
xmb1p pb1p b1 pb1m vss sg13_lv_nmos w=12u l=0.13u ng=4
xmb1n pb1m b1 pb1n vss sg13_lv_nmos w=12u l=0.13u ng=4
xrb1p pb1p bias1 vss rhigh w=0.5u l=20u b=0
xrb1m pb1m bias1 vss rhigh w=0.5u l=20u b=0
xrb1n pb1n bias1 vss rhigh w=0.5u l=20u b=0
xrd1t vreg bias1 vss rhigh w=0.5u l=200u b=0
xrd1b bias1 vss vss rhigh w=0.5u l=200u b=0
xmd1 bias1 b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* bit 2
xb2p1 outp pb2p cap_cmim w=3.6u l=3.6u
xb2p2 outp pb2p cap_cmim w=3.6u l=3.6u
xb2p3 outp pb2p cap_cmim w=3.6u l=3.6u
xb2n1 outn pb2n cap_cmim w=3.6u l=3.6u
xb2n2 outn pb2n cap_cmim w=3.6u l=3.6u
xb2n3 outn pb2n cap_cmim w=3.6u l=3.6u
xmb2p pb2p b2 pb2m vss sg13_lv_nmos w=18u l=0.13u ng=6
xmb2n pb2m b2 pb2n vss sg13_lv_nmos w=18u l=0.13u ng=6
xrb2p pb2p bias2 vss rhigh w=0.5u l=20u b=0
xrb2m pb2m bias2 vss rhigh w=0.5u l=20u b=0
xrb2n pb2n bias2 vss rhigh w=0.5u l=20u b=0
xrd2t vreg bias2 vss rhigh w=0.5u l=200u b=0
xrd2b bias2 vss vss rhigh w=0.5u l=200u b=0
xmd2 bias2 b2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* bit 3
xb3p1 outp pb3p cap_cmim w=3.6u l=3.6u
xb3p2 outp pb3p cap_cmim w=3.6u l=3.6u
xb3p3 outp pb3p cap_cmim w=3.6u l=3.6u
xb3p4 outp pb3p cap_cmim w=3.6u l=3.6u
xb3n1 outn pb3n cap_cmim w=3.6u l=3.6u
xb3n2 outn pb3n cap_cmim w=3.6u l=3.6u
xb3n3 outn pb3n cap_cmim w=3.6u l=3.6u
xb3n4 outn pb3n cap_cmim w=3.6u l=3.6u
xmb3p pb3p b3 pb3m vss sg13_lv_nmos w=24u l=0.13u ng=8
xmb3n pb3m b3 pb3n vss sg13_lv_nmos w=24u l=0.13u ng=8
xrb3p pb3p bias3 vss rhigh w=0.5u l=20u b=0
xrb3m pb3m bias3 vss rhigh w=0.5u l=20u b=0
xrb3n pb3n bias3 vss rhigh w=0.5u l=20u b=0
xrd3t vreg bias3 vss rhigh w=0.5u l=200u b=0
xrd3b bias3 vss vss rhigh w=0.5u l=200u b=0
xmd3 bias3 b3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* bit 4
xb4p1 outp pb4p cap_cmim w=3.6u l=3.6u
xb4p2 outp pb4p cap_cmim w=3.6u l=3.6u
xb4p3 outp pb4p cap_cmim w=3.6u l=3.6u
xb4p4 outp pb4p cap_cmim w=3.6u l=3.6u
xb4p5 outp pb4p cap_cmim w=3.6u l=3.6u
xb4n1 outn pb4n cap_cmim w=3.6u l=3.6u
xb4n2 outn pb4n cap_cmim w=3.6u l=3.6u
xb4n3 outn pb4n cap_cmim w=3.6u l=3.6u
xb4n4 outn pb4n cap_cmim w=3.6u l=3.6u
xb4n5 outn pb4n cap_cmim w=3.6u l=3.6u
xmb4p pb4p b4 pb4m vss sg13_lv_nmos w=30u l=0.13u ng=10
xmb4n pb4m b4 pb4n vss sg13_lv_nmos w=30u l=0.13u ng=10
xrb4p pb4p bias4 vss rhigh w=0.5u l=20u b=0
xrb4m pb4m bias4 vss rhigh w=0.5u l=20u b=0
xrb4n pb4n bias4 vss rhigh w=0.5u l=20u b=0
xrd4t vreg bias4 vss rhigh w=0.5u l=200u b=0
xrd4b bias4 vss vss rhigh w=0.5u l=200u b=0
xmd4 bias4 b4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* bit 5
xb5p1 outp pb5p cap_cmim w=3.6u l=3.6u
xb5p2 outp pb5p cap_cmim w=3.6u l=3.6u
xb5p3 outp pb5p cap_cmim w=3.6u l=3.6u
xb5p4 outp pb5p cap_cmim w=3.6u l=3.6u
xb5p5 outp pb5p cap_cmim w=3.6u l=3.6u
xb5p6 outp pb5p cap_cmim w=3.6u l=3.6u
xb5n1 outn pb5n cap_cmim w=3.6u l=3.6u
xb5n2 outn pb5n cap_cmim w=3.6u l=3.6u
xb5n3 outn pb5n cap_cmim w=3.6u l=3.6u
xb5n4 outn pb5n cap_cmim w=3.6u l=3.6u
xb5n5 outn pb5n cap_cmim w=3.6u l=3.6u
xb5n6 outn pb5n cap_cmim w=3.6u l=3.6u
xmb5p pb5p b5 pb5m vss sg13_lv_nmos w=36u l=0.13u ng=12
xmb5n pb5m b5 pb5n vss sg13_lv_nmos w=36u l=0.13u ng=12
xrb5p pb5p bias5 vss rhigh w=0.5u l=20u b=0
xrb5m pb5m bias5 vss rhigh w=0.5u l=20u b=0
xrb5n pb5n bias5 vss rhigh w=0.5u l=20u b=0
xrd5t vreg bias5 vss rhigh w=0.5u l=200u b=0
xrd5b bias5 vss vss rhigh w=0.5u l=200u b=0
xmd5 bias5 b5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* bit 6
xb6p1 outp pb6p cap_cmim w=3.6u l=3.6u
xb6p2 outp pb6p cap_cmim w=3.6u l=3.6u
xb6p3 outp pb6p cap_cmim w=3.6u l=3.6u
xb6p4 outp pb6p cap_cmim w=3.6u l=3.6u
xb6p5 outp pb6p cap_cmim w=3.6u l=3.6u
xb6p6 outp pb6p cap_cmim w=3.6u l=3.6u
xb6p7 outp pb6p cap_cmim w=3.6u l=3.6u
xb6n1 outn pb6n cap_cmim w=3.6u l=3.6u
xb6n2 outn pb6n cap_cmim w=3.6u l=3.6u
xb6n3 outn pb6n cap_cmim w=3.6u l=3.6u
xb6n4 outn pb6n cap_cmim w=3.6u l=3.6u
xb6n5 outn pb6n cap_cmim w=3.6u l=3.6u
xb6n6 outn pb6n cap_cmim w=3.6u l=3.6u
xb6n7 outn pb6n cap_cmim w=3.6u l=3.6u
xmb6p pb6p b6 pb6m vss sg13_lv_nmos w=42u l=0.13u ng=14
xmb6n pb6m b6 pb6n vss sg13_lv_nmos w=42u l=0.13u ng=14
xrb6p pb6p bias6 vss rhigh w=0.5u l=20u b=0
xrb6m pb6m bias6 vss rhigh w=0.5u l=20u b=0
xrb6n pb6n bias6 vss rhigh w=0.5u l=20u b=0
xrd6t vreg bias6 vss rhigh w=0.5u l=200u b=0
xrd6b bias6 vss vss rhigh w=0.5u l=200u b=0
xmd6 bias6 b6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends hamor_bank_b7
