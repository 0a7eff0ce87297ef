hamor core stress bench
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
vvt vtune 0 dc 0.2
cloadp outp 0 20f
cloadn outn 0 20f

* differential charge of 0.4 pC on the operating point
ikick outp outn pulse(0 2m 0 10p 10p 200p 1)

* written out so that the post names the coil's Q of the run
vcoilq coil_q 0 dc {coil_q_scale}

* every node on a terminal of an sg13_lv device is written; the post reads the
* devices from the core's netlist and fails on a node that is missing here
.control
set wr_singlescale
set wr_vecnames
foreach code 31 0
  foreach tune 0.2 1.0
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
    alter vvt dc = $tune
    tran 4p 40n 0 4p
    set file = stress-{$code}-{$tune}.txt
    wrdata $file v(outp) v(outn) v(coil_q) v(vreg) v(en) v(byp) v(iref) v(b0) v(b1) v(b2) v(b3) v(b4)
+ v(x1.gate) v(x1.sp) v(x1.sn) v(x1.tp) v(x1.tn) v(x1.engate) v(x1.enon)
+ v(x1.bypb) v(x1.nb) v(x1.nbf) v(x1.ga) v(x1.tr) v(x1.tref) v(x1.sr) v(x1.ic) v(x1.im1)
+ v(x1.co3p) v(x1.co3n) v(x1.co4p) v(x1.co4n)
+ v(x1.pb0p) v(x1.pb0n) v(x1.pb1p) v(x1.pb1n) v(x1.pb2p) v(x1.pb2n)
+ v(x1.pb3p) v(x1.pb3n) v(x1.pb4p) v(x1.pb4n)
+ v(x1.pb0m) v(x1.pb1m) v(x1.pb2m) v(x1.pb3m) v(x1.pb4m)
+ v(x1.bias0) v(x1.bias1) v(x1.bias2) v(x1.bias3) v(x1.bias4)
    destroy all
  end
end
.endc
.end
