.subckt hamor_core vreg en b0 b1 b2 b3 b4 vtune outp outn vss

* pair
xm1 outp gate sp sp sg13_lv_pmos w=680u l=0.13u ng=136
xm2 outn gate sn sn sg13_lv_pmos w=680u l=0.13u ng=136

* colpitts divider
xc1p1 outp sp cap_cmim w=24.44u l=24.44u
xc1p2 outp sp cap_cmim w=24.44u l=24.44u
xc1n1 outn sn cap_cmim w=24.44u l=24.44u
xc1n2 outn sn cap_cmim w=24.44u l=24.44u
xcoff sp sn cap_cmim w=10.9u l=10.9u

* tail
xrtp tail sp vss rppd w=4u l=7.75u b=0
xrtn tail sn vss rppd w=4u l=7.75u b=0
xmen tail engate vreg vreg sg13_lv_pmos w=200u l=0.13u ng=40
xmenp engate en vreg vreg sg13_lv_pmos w=2u l=0.13u ng=1
xmenn engate en vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* gate bias
xrg1 vreg gate vss rppd w=1u l=211u b=0
xrg2 gate vss vss rppd w=1u l=13.4u b=0

* switched c_off
xco3p sp co3p cap_cmim w=12.055u l=12.055u
xco3n sn co3n cap_cmim w=12.055u l=12.055u
xmco3 co3p b3 co3n vss sg13_lv_nmos w=40u l=0.13u ng=8
xrco3p co3p bias3 vss rhigh w=0.5u l=20u b=0
xrco3n co3n bias3 vss rhigh w=0.5u l=20u b=0
xco4p sp co4p cap_cmim w=17.075u l=17.075u
xco4n sn co4n cap_cmim w=17.075u l=17.075u
xmco4 co4p b4 co4n vss sg13_lv_nmos w=80u l=0.13u ng=16
xrco4p co4p bias4 vss rhigh w=0.5u l=20u b=0
xrco4n co4n bias4 vss rhigh w=0.5u l=20u b=0

* bank bit 0
xb0p1 outp pb0p cap_cmim w=3.69u l=3.69u
xb0n1 outn pb0n cap_cmim w=3.69u l=3.69u
xmb0 pb0p b0 pb0n vss sg13_lv_nmos w=3u l=0.13u ng=1
xrb0p pb0p bias0 vss rhigh w=0.5u l=20u b=0
xrb0n pb0n bias0 vss rhigh w=0.5u l=20u b=0

* bank bit 1
xb1p1 outp pb1p cap_cmim w=3.69u l=3.69u
xb1p2 outp pb1p cap_cmim w=3.69u l=3.69u
xb1n1 outn pb1n cap_cmim w=3.69u l=3.69u
xb1n2 outn pb1n cap_cmim w=3.69u l=3.69u
xmb1 pb1p b1 pb1n vss sg13_lv_nmos w=6u l=0.13u ng=2
xrb1p pb1p bias1 vss rhigh w=0.5u l=20u b=0
xrb1n pb1n bias1 vss rhigh w=0.5u l=20u b=0

* bank bit 2
xb2p1 outp pb2p cap_cmim w=3.69u l=3.69u
xb2p2 outp pb2p cap_cmim w=3.69u l=3.69u
xb2p3 outp pb2p cap_cmim w=3.69u l=3.69u
xb2p4 outp pb2p cap_cmim w=3.69u l=3.69u
xb2n1 outn pb2n cap_cmim w=3.69u l=3.69u
xb2n2 outn pb2n cap_cmim w=3.69u l=3.69u
xb2n3 outn pb2n cap_cmim w=3.69u l=3.69u
xb2n4 outn pb2n cap_cmim w=3.69u l=3.69u
xmb2 pb2p b2 pb2n vss sg13_lv_nmos w=12u l=0.13u ng=4
xrb2p pb2p bias2 vss rhigh w=0.5u l=20u b=0
xrb2n pb2n bias2 vss rhigh w=0.5u l=20u b=0

* bank bit 3
xb3p1 outp pb3p cap_cmim w=3.69u l=3.69u
xb3p2 outp pb3p cap_cmim w=3.69u l=3.69u
xb3p3 outp pb3p cap_cmim w=3.69u l=3.69u
xb3n1 outn pb3n cap_cmim w=3.69u l=3.69u
xb3n2 outn pb3n cap_cmim w=3.69u l=3.69u
xb3n3 outn pb3n cap_cmim w=3.69u l=3.69u
xmb3 pb3p b3 pb3n vss sg13_lv_nmos w=9u l=0.13u ng=3
xrb3p pb3p bias3 vss rhigh w=0.5u l=20u b=0
xrb3n pb3n bias3 vss rhigh w=0.5u l=20u b=0

* bank bit 4
xb4p1 outp pb4p cap_cmim w=3.69u l=3.69u
xb4p2 outp pb4p cap_cmim w=3.69u l=3.69u
xb4p3 outp pb4p cap_cmim w=3.69u l=3.69u
xb4p4 outp pb4p cap_cmim w=3.69u l=3.69u
xb4p5 outp pb4p cap_cmim w=3.69u l=3.69u
xb4p6 outp pb4p cap_cmim w=3.69u l=3.69u
xb4n1 outn pb4n cap_cmim w=3.69u l=3.69u
xb4n2 outn pb4n cap_cmim w=3.69u l=3.69u
xb4n3 outn pb4n cap_cmim w=3.69u l=3.69u
xb4n4 outn pb4n cap_cmim w=3.69u l=3.69u
xb4n5 outn pb4n cap_cmim w=3.69u l=3.69u
xb4n6 outn pb4n cap_cmim w=3.69u l=3.69u
xmb4 pb4p b4 pb4n vss sg13_lv_nmos w=18u l=0.13u ng=6
xrb4p pb4p bias4 vss rhigh w=0.5u l=20u b=0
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

* tank
xvar outp vtune outn vss sg13_hv_svaricap w=9.6u l=0.3u Nx=8
xl outp outn vss inductor3 w=12u s=2.1u d=255u nr_r=5 q=12

.ends hamor_core
