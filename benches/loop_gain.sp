hamor core loop-gain bench
x1 vreg en byp iref b0 b1 b2 b3 b4 vtune outp outn 0 hamor_core

* fixture for the regulator, its slope at about +1.2 mV/K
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

ven en 0 dc 1.2
vb0 b0 0 dc 0
vb1 b1 0 dc 0
vb2 b2 0 dc 0
vb3 b3 0 dc 0
vb4 b4 0 dc 0
vvt vtune 0 dc 1.0
cloadp outp 0 20f
cloadn outn 0 20f

* differential charge of 2 aC, about 3 uV across the tank
ikick outp outn pulse(0 20n 0 10p 10p 100p 1)

* the second method, the tank's pole from its admittance at code 31
iac outn outp dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
foreach scale 1.0 0.8
  alterparam coil_q_scale = $scale
  foreach code 0 7 15 23 31
    foreach enable 1.2 0
      reset
      let code = $code
      let volt = 1.2 * (code - 2 * floor(code / 2))
      alter vb0 dc = $&volt
      let volt = 1.2 * (floor(code / 2) - 2 * floor(code / 4))
      alter vb1 dc = $&volt
      let volt = 1.2 * (floor(code / 4) - 2 * floor(code / 8))
      alter vb2 dc = $&volt
      let volt = 1.2 * (floor(code / 8) - 2 * floor(code / 16))
      alter vb3 dc = $&volt
      let volt = 1.2 * floor(code / 16)
      alter vb4 dc = $&volt
      if code = 0
        alter vvt dc = 1.0
      else
        alter vvt dc = 0.2
      end
      alter ven dc = $enable
      tran 4p 25n 0 4p
      set file = growth-{$code}-{$enable}-{$scale}.txt
      wrdata $file v(outp) v(outn)
      destroy all
    end
  end
end

alterparam coil_q_scale = 1.0
foreach enable 1.2 0
  reset
  alter vb0 dc = 1.2
  alter vb1 dc = 1.2
  alter vb2 dc = 1.2
  alter vb3 dc = 1.2
  alter vb4 dc = 1.2
  alter vvt dc = 0.2
  alter ven dc = $enable
  ac lin 1001 1.3g 2.0g
  let conductance = real(1 / (v(outp) - v(outn)))
  let susceptance = imag(1 / (v(outp) - v(outn)))
  set file = admittance-31-{$enable}.txt
  wrdata $file conductance susceptance
  destroy all
end
.endc
.end
