hamor core startup bench
x1 vreg en byp iref b0 b1 b2 b3 b4 vtune outp outn 0 hamor_core

* fixture for the regulator, already up, its slope at about +1.2 mV/K
bvreg vreg 0 v = 1.30 + 1.2m * (temper - 27)

* fixture for the reference current until the regulator exists: a voltage with a chosen
* temperature slope across an rppd, so that the current follows the res corner, copied
* onto iref from vreg
bfix fix 0 v = 0.1418 * (1 - 5e-5 * (temper - 27))
xrfix fix fixm 0 rppd w=2u l=116u b=0
vfixm fixm 0 dc 0
ffix vreg iref vfixm 1

vcoilq coil_q 0 dc {coil_q_scale}

* warm 0 is the start from en, warm 1 the settled-amplitude run with en high throughout
.param warm = 0
.param c_side = 1.25p

* en rises at 10 ns and falls at 4.5 us. The bypass fixture closes with en and opens
* 3 us later, after the bias node has ramped down at the servo's sink current and settled,
* which takes about 2.5 us at slow_hot because the servo's loop is slow (finding N7).
ven en 0 pulse({1.2 * warm} 1.2 10n 100p 100p 4489.9n 1)
vbyp byp 0 pulse(0 {1.2 * (1 - warm)} 10n 100p 100p 2999.9n 1)
vb0 b0 0 dc 1.2
vb1 b1 0 dc 1.2
vb2 b2 0 dc 1.2
vb3 b3 0 dc 1.2
vb4 b4 0 dc 1.2
vvt vtune 0 dc 0.2
cloadp outp 0 20f
cloadn outn 0 20f

* the start's only seed is the rms thermal charge sqrt(k T C) at 10 ns, with C the differential
* tank capacitance, half the per-side total in the capacitance table of the core design notes
* (about 1.25 pF at code 31 and 0.91 pF at code 0). The pulse of vseed holds 100 ps at 1 V.
vseed seed 0 pulse(0 {1 - warm} 10n 10p 10p 90p 1)
bseed outp outn i = v(seed) * sqrt(1.380649e-23 * (temper + 273.15) * {c_side / 2}) / 100p

* differential charge of 0.4 pC on the operating point
ikick outp outn pulse(0 {2m * warm} 0 10p 10p 200p 1)

* the start from off waits for the regulator, so these runs are the start from en alone.
* Both runs step at most 5 ps, so that their amplitudes compare.
.control
set wr_singlescale
set wr_vecnames
foreach code 31 0
  foreach warm 1 0
    let code = $code
    let warm = $warm
    if code = 31
      alterparam c_side = 1.25p
    else
      alterparam c_side = 0.91p
    end
    alterparam warm = $warm
    reset
    let volt = 1.2 * code / 31
    alter vb0 dc = $&volt
    alter vb1 dc = $&volt
    alter vb2 dc = $&volt
    alter vb3 dc = $&volt
    alter vb4 dc = $&volt
    let tune = 1.0 - 0.8 * code / 31
    alter vvt dc = $&tune
    * only the written vectors are kept, because all of them over 5 us pass ngspice's 5 GB limit
    save outp outn coil_q i(bvreg) x1.nbf
    if warm = 1
      tran 5p 100n 0 5p
      wrdata settled-{$code}.txt v(outp) v(outn)
    else
      tran 5p 5u 0 5p
      wrdata start-{$code}.txt v(outp) v(outn) v(coil_q) i(bvreg) v(x1.nbf)
    end
    destroy all
  end
end
.endc
.end
