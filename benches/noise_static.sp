hamor noise sizing check on a static case
* the core is present but off, so that the run holds the cell it is configured for
x1 vreg en byp iref b0 b1 b2 b3 b4 vtune outp outn 0 hamor_core
bvreg vreg 0 v = 1.30 + 1.2m * (temper - 27)

* fixture for the reference current until the regulator exists: a voltage with a chosen
* temperature slope across an rppd, so that the current follows the res corner, copied
* onto iref from vreg
bfix fix 0 v = 0.1418 * (1 - 5e-5 * (temper - 27))
xrfix fix fixm 0 rppd w=2u l=116u b=0
vfixm fixm 0 dc 0
ffix vreg iref vfixm 1

* fixture for the regulator's bypass timing, open in a run from the operating point
vbyp byp 0 dc 0
ven en 0 dc 0
vb0 b0 0 dc 0
vb1 b1 0 dc 0
vb2 b2 0 dc 0
vb3 b3 0 dc 0
vb4 b4 0 dc 0
vvt vtune 0 dc 0.6

* a pair device at the core's operating point, loaded by a tail resistor
vsource source 0 dc 1.2
vgate gate 0 dc 0.743
xm drain gate source source sg13_lv_pmos w=680u l=0.13u ng=136
xr drain 0 0 rppd w=4u l=7.75u b=0

.param noise_gain = 1000
.param sample = 20p
.param noise_on = 20n
.param a1 = 0 a2 = 0
.param device_current = 1m
.csparam noise_gain = {noise_gain}
.csparam sample = {sample}

* conduction current from a replica less a replica without mobility, as in the noise bench
erd rdx 0 drain 0 1
vrd rdx rd dc 0
erz rzx 0 drain 0 1
vrz rzx rz dc 0
eg rg 0 gate 0 1
es rs 0 source 0 1
xrd rd rg rs rs sg13_lv_pmos w=680u l=0.13u ng=136
xrz rz rg rs rs sg13_lv_pmos w=680u l=0.13u ng=136
bconduction conduction 0 v = i(vrz) - i(vrd)

vn1 n1 0 dc 0 trrandom(2 {sample} {noise_on} 1 0)
vn2 n2 0 dc 0 trrandom(2 {sample} {noise_on} 1 0)
bw1 source drain i = {a1} * v(n1) * sqrt(abs(v(conduction)) / {device_current})
bw2 drain 0 i = {a2} * v(n2)
iz1 source drain dc 0 ac 0
iz2 drain 0 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
let value = @n.xm.nsg13_lv_pmos[ids]
set device_current = "$&value"
set gain = "$&noise_gain"
set sample = "$&sample"
echo device_current = $device_current > sizing.txt
echo noise_gain = $gain >> sizing.txt
echo sample = $sample >> sizing.txt
alterparam device_current = $device_current

* each source's density, as the noise bench sizes it
set names = ( onoise_n.xm.nsg13_lv_pmos onoise_n.xr.nr1 )
set k = 1
foreach name $names
  alter iz$k acmag = 1
  ac lin 1 1e9 1e9
  let transfer = mag(v(drain))
  set transfer = "$&transfer"
  noise v(drain) iz$k lin 1 1e9 1e9 1
  let density = ($name / $transfer) ^ 2
  let amplitude = sqrt($gain * density / (2 * $sample))
  alterparam a$k = $&amplitude
  set a$k = "$&amplitude"
  echo density_$k = $&density >> sizing.txt
  destroy all
  alter iz$k acmag = 0
  let next = $k + 1
  set k = "$&next"
end

* the drain's own noise spectrum, total and for each source
alter iz1 acmag = 1
echo frequency total device resistor > noise.txt
foreach frequency 100e6 200e6 400e6 700e6 1e9
  noise v(drain) iz1 lin 1 $frequency $frequency 1
  echo $frequency $&onoise_spectrum $&onoise_n.xm.nsg13_lv_pmos $&onoise_n.xr.nr1 >> noise.txt
  destroy all
end
alter iz1 acmag = 0

* the injected sources, each alone and both, sampled at 10 ps
alterparam a2 = 0
reset
alter @n.xrz.nsg13_lv_pmos[factuo] = 1e-6
tran 10p 1.04u 0 10p
linearize v(drain)
wrdata static-device.txt v(drain)
destroy all
alterparam a1 = 0
alterparam a2 = $a2
reset
alter @n.xrz.nsg13_lv_pmos[factuo] = 1e-6
tran 10p 1.04u 0 10p
linearize v(drain)
wrdata static-resistor.txt v(drain)
destroy all
alterparam a1 = $a1
reset
alter @n.xrz.nsg13_lv_pmos[factuo] = 1e-6
tran 10p 1.04u 0 10p
linearize v(drain)
wrdata static-both.txt v(drain)
destroy all
.endc
.end
