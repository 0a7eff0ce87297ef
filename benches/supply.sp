hamor core supply bench
x1 vreg en byp iref b0 b1 b2 b3 b4 vtune outp outn 0 hamor_core

* fixture for the regulator, its slope at about +1.2 mV/K, stepped by vvstep
bvreg vreg 0 v = 1.30 + 1.2m * (temper - 27) + v(vstep)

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

ven en 0 dc 1.2
vb0 b0 0 dc 0
vb1 b1 0 dc 0
vb2 b2 0 dc 0
vb3 b3 0 dc 0
vb4 b4 0 dc 0
vvt vtune 0 dc 0.6
cloadp outp 0 20f
cloadn outn 0 20f

* differential charge of 0.4 pC on the operating point
ikick outp outn pulse(0 2m 0 10p 10p 200p 1)

* written out so that the post names the coil's Q of the run
vcoilq coil_q 0 dc {coil_q_scale}

.control
set wr_singlescale
set wr_vecnames
foreach code 0 31
  foreach shift -50 0 50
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
    let volt = $shift / 1000
    alter vvstep dc = $&volt
    tran 4p 40n 0 4p
    set file = supply-{$code}-{$shift}.txt
    wrdata $file v(outp) v(outn) i(bvreg) v(vreg) v(coil_q)
    destroy all
  end
end
.endc
.end
