svaricap well diode at 125 C with the well 1 V above the gates
.lib cornerMOShv.lib mos_ss
.temp 125
.include numerics_choice.inc
xv g vw g 0 sg13_hv_svaricap w=9.6u l=0.3u Nx=8
vw vw 0 dc 1.0
rg g 0 1k
ik g 0 pulse(0 1u 0 10p 10p 100p 1)
.control
set num_threads=1
tran 5p 1n 0 5p
let points = length(time)
echo "points = $&points"
.endc
.end
