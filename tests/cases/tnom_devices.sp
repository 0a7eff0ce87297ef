every kind of core device at 125 C, printed for a comparison across tnom
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 125
.include numerics_choice.inc
v1 a 0 dc 1.3
xr1 a b 0 rppd w=1u l=10u b=0
xr2 b c 0 rhigh w=0.5u l=10u b=0
xm1 c g 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
vg g 0 dc 0.8 ac 1
xm2 d g a a sg13_lv_pmos w=4u l=0.13u ng=1
rd d 0 1k
xc d 0 cap_cmim w=10u l=10u
vw w 0 dc 0.6
xv d w 0 0 sg13_hv_svaricap w=9.6u l=0.3u Nx=2
.control
set num_threads=1
op
echo "op = $&v(b) $&v(c) $&v(d) $&i(v1) $&i(vw)"
ac lin 1 1.8g 1.8g
let dr = real(v(d))
let di = imag(v(d))
let cr = real(v(c))
let ci = imag(v(c))
echo "ac = $&dr $&di $&cr $&ci"
.endc
.end
