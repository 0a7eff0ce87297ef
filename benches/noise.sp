hamor core noise bench
x1 vreg en byp iref b0 b1 b2 b3 b4 vtune outp outn 0 hamor_core

* fixture for the regulator, its slope at about +1.2 mV/K
bvreg vreg 0 v = 1.30 + 1.2m * (temper - 27) + v(vstep) + v(shaped) + v(tone)

* fixture for the reference current until the regulator exists: a voltage with a chosen
* temperature slope across an rppd, so that the current follows the res corner, copied
* onto iref from vreg
bfix fix 0 v = 0.1418 * (1 - 5e-5 * (temper - 27))
xrfix fix fixm 0 rppd w=2u l=116u b=0
vfixm fixm 0 dc 0
ffix vreg iref vfixm 1

* fixture for the regulator's bypass timing, open in a run from the operating point
vbyp byp 0 dc 0
vvstep vstep 0 dc 0

* band code, b4 the msb
.param code = 0
ven en 0 dc 1.2
vb0 b0 0 dc {1.2 * (code - 2 * floor(code / 2))}
vb1 b1 0 dc {1.2 * (floor(code / 2) - 2 * floor(code / 4))}
vb2 b2 0 dc {1.2 * (floor(code / 4) - 2 * floor(code / 8))}
vb3 b3 0 dc {1.2 * (floor(code / 8) - 2 * floor(code / 16))}
vb4 b4 0 dc {1.2 * floor(code / 16)}
vvt vtune 0 dc 0.6
cloadp outp 0 20f
cloadn outn 0 20f
ikick outp outn pulse(0 2m 0 10p 10p 200p 1)

* injection: the power gain K, the sample interval and the switch-on time
.param noise_gain = 1000
.param sample = 20p
.param noise_on = 30n
.param periods = 1100

* the fixture's noise density at 1 MHz, the regulator's budget
.param vreg_density = 9n

* for the method checks only: a shaped source on vreg, white behind a 1 MHz
* low-pass and scaled by K like the others, and a 1 MHz tone, both off in the bench
.param shaped_density = 0
.param tone_amplitude = 0
vshaped shaped_white 0 dc 0 trrandom(2 {sample} {noise_on} {shaped_density * sqrt(noise_gain / (2 * sample))} 0)
rshaped shaped_white shaped 1k noisy=0
cshaped shaped 0 {1 / (6.283185307179586 * 1k * 1meg)}
vtone tone 0 dc 0 sin(0 {tone_amplitude} 1meg {tone_on})
.param tone_on = 30n

* the bench's own 1 MHz tone on vreg, for vreg's sensitivity where the bias filter no
* longer tracks it
.param vreg_tone = 5m
.param tone_periods = 6000

* the passive tank's admittance, with the pair off
iztank outn outp dc 0 ac 0
.param a1 = 0 a2 = 0 a3 = 0 a4 = 0 a5 = 0 a6 = 0 a7 = 0 a8 = 0
.param a9 = 0 a10 = 0 a11 = 0 a12 = 0 a13 = 0 a14 = 0 a15 = 0 a16 = 0 a17 = 0
.param a18 = 0 a19 = 0
.param pair_current = 1m
.param tail_resistance = 1k
.param pair_step = 0
.param tail_step = 0
.param switch_step = 0

* conduction current of each pair device, from a replica on its terminal voltages less
* a replica without mobility, whose charges and so displacement currents are the same
er1d r1dx 0 outp 0 1
vr1d r1dx r1d dc 0
er1z r1zx 0 outp 0 1
vr1z r1zx r1z dc 0
er1g r1g 0 x1.gate 0 1
er1s r1s 0 x1.sp 0 1
xr1 r1d r1g r1s r1s sg13_lv_pmos w=700u l=0.2u ng=200
xr1z r1z r1g r1s r1s sg13_lv_pmos w=700u l=0.2u ng=200
er2d r2dx 0 outn 0 1
vr2d r2dx r2d dc 0
er2z r2zx 0 outn 0 1
vr2z r2zx r2z dc 0
er2s r2s 0 x1.sn 0 1
xr2 r2d r1g r2s r2s sg13_lv_pmos w=700u l=0.2u ng=200
xr2z r2z r1g r2s r2s sg13_lv_pmos w=700u l=0.2u ng=200
bconduction1 conduction1 0 v = i(vr1z) - i(vr1d)
bconduction2 conduction2 0 v = i(vr2z) - i(vr2d)

* wide-band sources, each a unit gaussian sequence scaled by a
* sources that only draw: each stream shifts the draws among the sources by five,
* which gives the method checks another record from the same seed
.param stream = 0
.if (stream >= 1)
vdraw1 draw1 0 dc 0 trrandom(2 {sample} {noise_on} 1 0)
vdraw2 draw2 0 dc 0 trrandom(2 {sample} {noise_on} 1 0)
vdraw3 draw3 0 dc 0 trrandom(2 {sample} {noise_on} 1 0)
vdraw4 draw4 0 dc 0 trrandom(2 {sample} {noise_on} 1 0)
vdraw5 draw5 0 dc 0 trrandom(2 {sample} {noise_on} 1 0)
.endif
.if (stream >= 2)
vdraw6 draw6 0 dc 0 trrandom(2 {sample} {noise_on} 1 0)
vdraw7 draw7 0 dc 0 trrandom(2 {sample} {noise_on} 1 0)
vdraw8 draw8 0 dc 0 trrandom(2 {sample} {noise_on} 1 0)
vdraw9 draw9 0 dc 0 trrandom(2 {sample} {noise_on} 1 0)
vdraw10 draw10 0 dc 0 trrandom(2 {sample} {noise_on} 1 0)
.endif
vn1 n1 0 dc 0 trrandom(2 {sample} {noise_on} 1 0)
vn2 n2 0 dc 0 trrandom(2 {sample} {noise_on} 1 0)
vn3 n3 0 dc 0 trrandom(2 {sample} {noise_on} 1 0)
vn4 n4 0 dc 0 trrandom(2 {sample} {noise_on} 1 0)
vn5 n5 0 dc 0 trrandom(2 {sample} {noise_on} 1 0)
vn6 n6 0 dc 0 trrandom(2 {sample} {noise_on} 1 0)
vn7 n7 0 dc 0 trrandom(2 {sample} {noise_on} 1 0)
vn8 n8 0 dc 0 trrandom(2 {sample} {noise_on} 1 0)
vn9 n9 0 dc 0 trrandom(2 {sample} {noise_on} 1 0)
vn10 n10 0 dc 0 trrandom(2 {sample} {noise_on} 1 0)
vn11 n11 0 dc 0 trrandom(2 {sample} {noise_on} 1 0)
vn12 n12 0 dc 0 trrandom(2 {sample} {noise_on} 1 0)
vn13 n13 0 dc 0 trrandom(2 {sample} {noise_on} 1 0)
vn14 n14 0 dc 0 trrandom(2 {sample} {noise_on} 1 0)
vn15 n15 0 dc 0 trrandom(2 {sample} {noise_on} 1 0)
vn16 n16 0 dc 0 trrandom(2 {sample} {noise_on} 1 0)
vn17 n17 0 dc 0 trrandom(2 {sample} {noise_on} 1 0)
vn18 n18 0 dc 0 trrandom(2 {sample} {noise_on} 1 0)
vn19 n19 0 dc 0 trrandom(2 {sample} {noise_on} 1 0)

* the pair's channel noise follows its instantaneous conduction current
bw1 x1.sp outp i = {a1} * v(n1) * sqrt(abs(v(conduction1)) / {pair_current})
bw2 x1.sn outn i = {a2} * v(n2) * sqrt(abs(v(conduction2)) / {pair_current})
bw3 outp x1.xl.a i = {a3} * v(n3)
bw4 x1.xl.b outn i = {a4} * v(n4)
bw5 vreg x1.tp i = {a5} * v(n5)
bw6 vreg x1.tn i = {a6} * v(n6)
bw7 x1.xl.substrate_a 0 i = {a7} * v(n7)
bw8 x1.xl.substrate_b 0 i = {a8} * v(n8)
bw9 x1.pb0p x1.pb0n i = {a9} * v(n9)
bw10 x1.pb1p x1.pb1n i = {a10} * v(n10)
bw11 x1.pb2p x1.pb2n i = {a11} * v(n11)
bw12 x1.pb3p x1.pb3n i = {a12} * v(n12)
bw13 x1.pb4p x1.pb4n i = {a13} * v(n13)
bw14 x1.co3p x1.co3n i = {a14} * v(n14)
bw15 x1.co4p x1.co4n i = {a15} * v(n15)
bw16 outp x1.xvar.w0 i = {a16} * v(n16)
bw17 outn x1.xvar.w0 i = {a17} * v(n17)
bw18 x1.tp x1.sp i = {a18} * v(n18)
bw19 x1.tn x1.sn i = {a19} * v(n19)

* unit currents for each source's transfer in the sizing
iz1 outp x1.sp dc 0 ac 0
iz2 outn x1.sn dc 0 ac 0
iz3 outp x1.xl.a dc 0 ac 0
iz4 x1.xl.b outn dc 0 ac 0
iz5 vreg x1.tp dc 0 ac 0
iz6 vreg x1.tn dc 0 ac 0
iz7 x1.xl.substrate_a 0 dc 0 ac 0
iz8 x1.xl.substrate_b 0 dc 0 ac 0
iz9 x1.pb0p x1.pb0n dc 0 ac 0
iz10 x1.pb1p x1.pb1n dc 0 ac 0
iz11 x1.pb2p x1.pb2n dc 0 ac 0
iz12 x1.pb3p x1.pb3n dc 0 ac 0
iz13 x1.pb4p x1.pb4n dc 0 ac 0
iz14 x1.co3p x1.co3n dc 0 ac 0
iz15 x1.co4p x1.co4n dc 0 ac 0
iz16 outp x1.xvar.w0 dc 0 ac 0
iz17 outn x1.xvar.w0 dc 0 ac 0
iz18 x1.tp x1.sp dc 0 ac 0
iz19 x1.tn x1.sn dc 0 ac 0

* static steps for the low-offset sensitivities: a current into the gate node and into
* the bias node, and a share of each pair device's conduction current, of each tail
* resistor's current and of each tail switch's current
igate 0 x1.gate dc 0
inbf 0 x1.nbf dc 0 ac 0
bstep1 x1.sp outp i = {pair_step} * v(conduction1)
bstep2 x1.sn outn i = {pair_step} * v(conduction2)
bstep3 vreg x1.tp i = {tail_step} * (v(vreg) - v(x1.tp)) / {tail_resistance}
bstep4 vreg x1.tn i = {tail_step} * (v(vreg) - v(x1.tn)) / {tail_resistance}
bstep5 x1.tp x1.sp i = {switch_step} * {pair_current}
bstep6 x1.tn x1.sn i = {switch_step} * {pair_current}

* a current into each bit's plate bias node
ibias0 0 x1.bias0 dc 0 ac 0
ibias1 0 x1.bias1 dc 0 ac 0
ibias2 0 x1.bias2 dc 0 ac 0
ibias3 0 x1.bias3 dc 0 ac 0
ibias4 0 x1.bias4 dc 0 ac 0

* mean of each bit's two plates
bplate0 plate0 0 v = (v(x1.pb0p) + v(x1.pb0n)) / 2
bplate1 plate1 0 v = (v(x1.pb1p) + v(x1.pb1n)) / 2
bplate2 plate2 0 v = (v(x1.pb2p) + v(x1.pb2n)) / 2
bplate3 plate3 0 v = (v(x1.pb3p) + v(x1.pb3n)) / 2
bplate4 plate4 0 v = (v(x1.pb4p) + v(x1.pb4n)) / 2

* parameters that the control block reads and echoes
.csparam noise_gain = {noise_gain}
.csparam sample = {sample}
.csparam noise_on = {noise_on}
.csparam periods = {periods}
.csparam vreg_density = {vreg_density}
.csparam shaped_density = {shaped_density}
.csparam tone_amplitude = {tone_amplitude}
.csparam coil_q_scale = {coil_q_scale}
.csparam stream = {stream}
.csparam vreg_tone = {vreg_tone}
.csparam tone_periods = {tone_periods}

.control
set wr_singlescale
set wr_vecnames
set target = 1.82e9

* the code nearest the target at vtune 0.6 V: bisection on the falling frequency,
* then the two codes that bracket it
echo code vtune frequency > search.txt
set low = 0
set high = 31
set f_low = 0
set f_high = 0
while 1
  if $high - $low > 1
    let step = floor(($low + $high) / 2)
    set stage = 1
  else
    if $f_low = 0
      let step = $low
      set stage = 2
    else
      if $f_high = 0
        let step = $high
        set stage = 3
      else
        break
      end
    end
  end
  set code = "$&step"
  alterparam code = $code
  reset
  alter vvt dc = 0.6
  tran 4p 28n 0 4p
  let difference = v(outp) - v(outn)
  meas tran start when difference=0 rise=10
  meas tran stop when difference=0 rise=40
  let frequency = 30 / (stop - start)
  echo $code 0.6 $&frequency >> search.txt
  if $stage = 1
    if frequency > $target
      set low = $code
      set f_low = "$&frequency"
    else
      set high = $code
      set f_high = "$&frequency"
    end
  end
  if $stage = 2
    set f_low = "$&frequency"
  end
  if $stage = 3
    set f_high = "$&frequency"
  end
  destroy all
end
if abs($f_low - $target) < abs($f_high - $target)
  set code = $low
else
  set code = $high
end
alterparam code = $code

* vtune for the target on that code, by the secant between the window's ends
foreach tune 0.2 1.0
  reset
  alter vvt dc = $tune
  tran 4p 28n 0 4p
  let difference = v(outp) - v(outn)
  meas tran start when difference=0 rise=10
  meas tran stop when difference=0 rise=40
  let frequency = 30 / (stop - start)
  echo $code $tune $&frequency >> search.txt
  if $tune < 0.5
    set f_window_low = "$&frequency"
  else
    set f_window_high = "$&frequency"
  end
  destroy all
end
let tune = 0.2 + 0.8 * ($target - $f_window_low) / ($f_window_high - $f_window_low)
if tune < 0.2
  let tune = 0.2
end
if tune > 1.0
  let tune = 1.0
end
set tune = "$&tune"

* sizing at the operating point: each wide-band source's density from its
* contribution to the tank's noise over its own transfer
reset
alter vvt dc = $tune
op
let pair_current = @n.x1.xm1.nsg13_lv_pmos[ids]
let tail_resistance = (v(vreg) - v(x1.tp)) / pair_current
set pair_current = "$&pair_current"
set tail_resistance = "$&tail_resistance"
set gain = "$&noise_gain"
set sample = "$&sample"
* off the sources' sample grid, where the run would end on a breakpoint
let value = noise_on + periods / $target + 3p
set run_end = "$&value"
echo target = $target > sizing.txt
echo code = $code >> sizing.txt
echo vtune = $tune >> sizing.txt
echo noise_gain = $gain >> sizing.txt
echo sample = $sample >> sizing.txt
echo coil_q_scale = $&coil_q_scale >> sizing.txt
echo pair_current = $pair_current >> sizing.txt
echo tail_resistance = $tail_resistance >> sizing.txt
echo vreg_density = $&vreg_density >> sizing.txt
echo noise_on = $&noise_on >> sizing.txt
echo shaped_density = $&shaped_density >> sizing.txt
echo tone_amplitude = $&tone_amplitude >> sizing.txt
echo temperature = $temp >> sizing.txt
echo stream = $&stream >> sizing.txt
echo vreg_tone = $&vreg_tone >> sizing.txt
echo tone_periods = $&tone_periods >> sizing.txt

set names = ( onoise_n.x1.xm1.nsg13_lv_pmos onoise_n.x1.xm2.nsg13_lv_pmos onoise_r.x1.xl.r1 onoise_r.x1.xl.r2 sqrt(onoise_n.x1.xrtp0.nr1^2+onoise_n.x1.xrtp1.nr1^2+onoise_n.x1.xrtp2.nr1^2+onoise_n.x1.xrtp3.nr1^2+onoise_n.x1.xrtp4.nr1^2+onoise_n.x1.xrtp5.nr1^2+onoise_n.x1.xrtp6.nr1^2+onoise_n.x1.xrtp7.nr1^2+onoise_n.x1.xrtp8.nr1^2+onoise_n.x1.xrtp9.nr1^2) sqrt(onoise_n.x1.xrtn0.nr1^2+onoise_n.x1.xrtn1.nr1^2+onoise_n.x1.xrtn2.nr1^2+onoise_n.x1.xrtn3.nr1^2+onoise_n.x1.xrtn4.nr1^2+onoise_n.x1.xrtn5.nr1^2+onoise_n.x1.xrtn6.nr1^2+onoise_n.x1.xrtn7.nr1^2+onoise_n.x1.xrtn8.nr1^2+onoise_n.x1.xrtn9.nr1^2) onoise_r.x1.xl.r_substrate_a onoise_r.x1.xl.r_substrate_b sqrt(onoise_n.x1.xmb0p.nsg13_lv_nmos^2+onoise_n.x1.xmb0n.nsg13_lv_nmos^2) sqrt(onoise_n.x1.xmb1p.nsg13_lv_nmos^2+onoise_n.x1.xmb1n.nsg13_lv_nmos^2) sqrt(onoise_n.x1.xmb2p.nsg13_lv_nmos^2+onoise_n.x1.xmb2n.nsg13_lv_nmos^2) sqrt(onoise_n.x1.xmb3p.nsg13_lv_nmos^2+onoise_n.x1.xmb3n.nsg13_lv_nmos^2) sqrt(onoise_n.x1.xmb4p.nsg13_lv_nmos^2+onoise_n.x1.xmb4n.nsg13_lv_nmos^2) onoise_n.x1.xmco3.nsg13_lv_nmos onoise_n.x1.xmco4.nsg13_lv_nmos onoise_n.x1.xvar.nmvcap1 onoise_n.x1.xvar.nmvcap2 onoise_n.x1.xmswp.nsg13_lv_pmos onoise_n.x1.xmswn.nsg13_lv_pmos )
set k = 1
set included = 0
foreach name $names
  alter iz$k acmag = 1
  ac lin 1 $target $target
  let transfer = mag(v(outp) - v(outn))
  set transfer = "$&transfer"
  noise v(outp,outn) iz$k lin 1 $target $target 1
  let density = ($name / $transfer) ^ 2
  let amplitude = sqrt($gain * density / (2 * $sample))
  alterparam a$k = $&amplitude
  let share = $included + $name ^ 2
  set included = "$&share"
  let total = onoise_spectrum ^ 2
  set total = "$&total"
  echo density_$k = $&density $name >> sizing.txt
  alter iz$k acmag = 0
  destroy all
  let next = $k + 1
  set k = "$&next"
end
let share = 1 - $included / $total
echo tank_left_out_share = $&share >> sizing.txt

* low-offset densities at 1 MHz where each source acts
alter iz1 acmag = 1
ac lin 1 1e6 1e6
let transfer = mag(v(x1.sp))
set transfer = "$&transfer"
noise v(x1.sp) iz1 lin 1 1e6 1e6 1
let density = (onoise_n.x1.xm1.nsg13_lv_pmos_flicker / $transfer) ^ 2
echo pair_flicker = $&density >> sizing.txt
destroy all
noise v(x1.gate) iz1 lin 1 1e6 1e6 1
let density = sqrt(onoise_n.x1.xrg1.nr1 ^ 2 + onoise_n.x1.xrg2.nr1 ^ 2)
echo gate_density = $&density >> sizing.txt
destroy all
alter iz1 acmag = 0
alter iz5 acmag = 1
ac lin 1 1e6 1e6
let transfer = mag(v(x1.sp))
set transfer = "$&transfer"
noise v(x1.sp) iz5 lin 1 1e6 1e6 1
let density = (sqrt(onoise_n.x1.xrtp0.nr1^2+onoise_n.x1.xrtp1.nr1^2+onoise_n.x1.xrtp2.nr1^2+onoise_n.x1.xrtp3.nr1^2+onoise_n.x1.xrtp4.nr1^2+onoise_n.x1.xrtp5.nr1^2+onoise_n.x1.xrtp6.nr1^2+onoise_n.x1.xrtp7.nr1^2+onoise_n.x1.xrtp8.nr1^2+onoise_n.x1.xrtp9.nr1^2) / $transfer) ^ 2
echo tail_total = $&density >> sizing.txt
destroy all
alter iz5 acmag = 0
alter iz18 acmag = 1
ac lin 1 1e6 1e6
let transfer = mag(v(x1.sp))
set transfer = "$&transfer"
noise v(x1.sp) iz18 lin 1 1e6 1e6 1
let density = (onoise_n.x1.xmswp.nsg13_lv_pmos_flicker / $transfer) ^ 2
echo switch_flicker = $&density >> sizing.txt
destroy all
alter iz18 acmag = 0

* the bias node, its filter and the core's bias network apart from the reference, and the
* reference fixture alone, both at the bias node, and each bit's plate bias at the mean of
* its plates, at 1 MHz and 40 kHz
alter inbf acmag = 1
foreach offset 1e6 40e3
  if $offset > 1e5
    set suffix = ""
  else
    set suffix = "_40k"
  end
  noise v(x1.nbf) inbf lin 1 $offset $offset 1
  let squares = 0
  foreach name onoise_n.x1.xrf.nr1 onoise_n.x1.xrr0.nr1 onoise_n.x1.xrr1.nr1 onoise_n.x1.xrr2.nr1 onoise_n.x1.xrr3.nr1 onoise_n.x1.xrr4.nr1 onoise_n.x1.xrr5.nr1 onoise_n.x1.xrr6.nr1 onoise_n.x1.xrr7.nr1 onoise_n.x1.xrr8.nr1 onoise_n.x1.xrr9.nr1 onoise_n.x1.xrc0.nr1 onoise_n.x1.xrc1.nr1 onoise_n.x1.xrc2.nr1 onoise_n.x1.xrc3.nr1 onoise_n.x1.xrc4.nr1 onoise_n.x1.xrc5.nr1 onoise_n.x1.xrc6.nr1 onoise_n.x1.xrc7.nr1 onoise_n.x1.xrc8.nr1 onoise_n.x1.xrc9.nr1 onoise_n.x1.xmsr.nsg13_lv_pmos onoise_n.x1.xmpr.nsg13_lv_pmos onoise_n.x1.xma.nsg13_lv_pmos onoise_n.x1.xmb.nsg13_lv_pmos onoise_n.x1.xmpu.nsg13_lv_pmos onoise_n.x1.xmn0c.nsg13_lv_nmos onoise_n.x1.xmn0.nsg13_lv_nmos onoise_n.x1.xmn1c.nsg13_lv_nmos onoise_n.x1.xmn1.nsg13_lv_nmos onoise_n.x1.xmn2.nsg13_lv_nmos onoise_n.x1.xmn3.nsg13_lv_nmos onoise_n.x1.xmbypn.nsg13_lv_nmos onoise_n.x1.xmbypp.nsg13_lv_pmos
    let squares = squares + $name ^ 2
  end
  let density = sqrt(squares)
  echo bias_density{$suffix} = $&density >> sizing.txt
  let density = onoise_n.xrfix.nr1
  echo replica_density{$suffix} = $&density >> sizing.txt
  destroy all
  foreach bit 0 1 2 3 4
    set names = ( onoise_n.x1.xrd{$bit}t.nr1 onoise_n.x1.xrd{$bit}b.nr1 onoise_n.x1.xmd{$bit}.nsg13_lv_nmos )
    set names = ( $names onoise_n.x1.xrb{$bit}p.nr1 onoise_n.x1.xrb{$bit}m.nr1 onoise_n.x1.xrb{$bit}n.nr1 )
    if $bit > 2
      set names = ( $names onoise_n.x1.xrco{$bit}p.nr1 onoise_n.x1.xrco{$bit}n.nr1 )
    end
    noise v(plate$bit) inbf lin 1 $offset $offset 1
    let squares = 0
    foreach name $names
      let squares = squares + $name ^ 2
    end
    let density = sqrt(squares)
    echo bias{$bit}_density{$suffix} = $&density >> sizing.txt
    destroy all
  end
end
alter inbf acmag = 0

* each bias node's resistance, for a step of about 10 mV, and the filtered bias node's
* below its pole, for a step of about 3 mV
set bias_currents = ( )
foreach bit 0 1 2 3 4
  alter ibias$bit acmag = 1
  ac lin 1 1e3 1e3
  let current = 0.01 / mag(v(x1.bias$bit))
  set bias_currents = ( $bias_currents "$&current" )
  destroy all
  alter ibias$bit acmag = 0
end
alter inbf acmag = 1
ac lin 1 10 10
let current = 0.003 / mag(v(x1.nbf))
set nbf_current = "$&current"
destroy all
alter inbf acmag = 0

alter ven dc = 0
alter iztank acmag = 1
let sweep_low = 0.8 * $target
let sweep_high = 1.2 * $target
ac lin 801 $&sweep_low $&sweep_high
let conductance = real(1 / (v(outp) - v(outn)))
let susceptance = imag(1 / (v(outp) - v(outn)))
wrdata tank.txt conductance susceptance
destroy all
alter iztank acmag = 0
alter ven dc = 1.2

* the jitter run, with the sources on once the oscillation has settled
alterparam pair_current = $pair_current
alterparam tail_resistance = $tail_resistance
reset
alter vvt dc = $tune
alter @n.xr1z.nsg13_lv_pmos[factuo] = 1e-6
alter @n.xr2z.nsg13_lv_pmos[factuo] = 1e-6
save outp outn
tran 4p $run_end 0 4p
wrdata jitter.txt v(outp) v(outn)
destroy all

* static steps in the oscillating core, with the sources off
set k = 1
while $k <= 19
  alterparam a$k = 0
  let next = $k + 1
  set k = "$&next"
end
alterparam shaped_density = 0
alterparam tone_amplitude = 0
alterparam noise_on = 1
* steps of 10 mV on vreg, 1.5 uA into the gate node, 1 % of each pair device's conduction
* current, of each tail resistor's current and of each tail switch's, about 3 mV on the
* filtered bias node, 1 % of the reference current, and about 10 mV on each bit's plate
* bias; group 0 is the base run
set group = 0
foreach source base vreg gate pair tail switch bias replica bias0 bias1 bias2 bias3 bias4
  foreach sign 1 -1
    set skip = 0
    if $group = 0
      if $sign < 0
        set skip = 1
      end
    end
    if $skip = 0
      let vreg_step = 0.01 * $sign * ($group = 1)
      let gate_step = 1.5u * $sign * ($group = 2)
      let pair_step = 0.01 * $sign * ($group = 3)
      let tail_step = 0.01 * $sign * ($group = 4)
      let switch_step = 0.01 * $sign * ($group = 5)
      let nbf_step = $nbf_current * $sign * ($group = 6)
      let reference_gain = 1 + 0.01 * $sign * ($group = 7)
      alterparam pair_step = $&pair_step
      alterparam tail_step = $&tail_step
      alterparam switch_step = $&switch_step
      let length = 45n + 27n * ($group = 0)
      set length = "$&length"
      set vreg_step = "$&vreg_step"
      set gate_step = "$&gate_step"
      set nbf_step = "$&nbf_step"
      set reference_gain = "$&reference_gain"
      reset
      alter vvt dc = $tune
      alter vvstep dc = $vreg_step
      alter igate dc = $gate_step
      alter inbf dc = $nbf_step
      alter ffix gain = $reference_gain
      alter @n.xr1z.nsg13_lv_pmos[factuo] = 1e-6
      alter @n.xr2z.nsg13_lv_pmos[factuo] = 1e-6
      if $group > 7
        let bit = $group - 8
        set bit = "$&bit"
        let position = $group - 7
        set position = "$&position"
        let current = $sign * $bias_currents[$position]
        alter ibias$bit dc = $&current
        save outp outn x1.gate vreg x1.nbf x1.pb{$bit}p x1.pb{$bit}n
        tran 4p $length 0 4p
        if $sign > 0
          wrdata step-{$source}-up.txt v(outp) v(outn) v(x1.gate) v(vreg) v(x1.nbf) v(x1.pb{$bit}p) v(x1.pb{$bit}n)
        else
          wrdata step-{$source}-down.txt v(outp) v(outn) v(x1.gate) v(vreg) v(x1.nbf) v(x1.pb{$bit}p) v(x1.pb{$bit}n)
        end
      else
        save outp outn x1.gate vreg x1.nbf
        tran 4p $length 0 4p
        if $group = 0
          wrdata step-base.txt v(outp) v(outn) v(x1.gate) v(vreg) v(x1.nbf)
        else
          if $sign > 0
            wrdata step-{$source}-up.txt v(outp) v(outn) v(x1.gate) v(vreg) v(x1.nbf)
          else
            wrdata step-{$source}-down.txt v(outp) v(outn) v(x1.gate) v(vreg) v(x1.nbf)
          end
        end
      end
      destroy all
    end
  end
  let next = $group + 1
  set group = "$&next"
end

* the 1 MHz tone on vreg, with the sources off, over tone_periods of the target
alterparam tone_amplitude = $&vreg_tone
reset
alter vvt dc = $tune
let value = 30n + tone_periods / $target + 3p
set tone_end = "$&value"
save outp outn vreg
tran 4p $tone_end 0 4p
wrdata tone.txt v(outp) v(outn) v(vreg)
destroy all
.endc
.end
