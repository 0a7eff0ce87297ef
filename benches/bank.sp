hamor bank bench
x1 outp outn b0 b1 b2 b3 b4 vreg 0 hamor_bank

* fixture for the regulator, its slope at about +1.2 mV/K
bvreg vreg 0 v = 1.30 + 1.2m * (temper - 27)

* the greatest settled code-0 amplitude at a fast corner, fast_cold's in the startup
* table of doc/core_design.md
.param amplitude = 1.977
.param frequency = 1.82g

* the off plates' bias moves by a few mV under the swing, its last part with a time
* constant of about 230 ns, so the run is long and only its last periods are written
.param periods = 550
.param window = 20
.param gap = 100
.param record = 150

* a step of 4 ps gave the same peaks to the millivolt on the schematic at tt
.param step = 8p

.csparam amplitude = {amplitude}
.csparam frequency = {frequency}
.csparam periods = {periods}
.csparam window = {window}
.csparam gap = {gap}
.csparam record = {record}
.csparam step = {step}

* the tank nodes, at 0 V DC as the coil's centre tap holds them
vp outp 0 dc 0 ac 0.5 sin(0 {amplitude / 2} {frequency})
vn outn 0 dc 0 ac -0.5 sin(0 {-amplitude / 2} {frequency})

vb0 b0 0 dc 0
vb1 b1 0 dc 0
vb2 b2 0 dc 0
vb3 b3 0 dc 0
vb4 b4 0 dc 0

* bit 4's switch pair alone, for its on-resistance by DC
vra ra 0 dc 2.5m
vrc rc 0 dc -2.5m
vron ron 0 dc 1.2
xmra ra ron rm 0 sg13_lv_nmos w=78u l=0.13u ng=26
xmrc rm ron rc 0 sg13_lv_nmos w=78u l=0.13u ng=26

.control
set wr_singlescale
set wr_vecnames

* units per side as cells/hamor_bank.spice has them
echo unit_side_um = 3.6 > bank-sizes.txt
echo units_b0 = 1 >> bank-sizes.txt
echo units_b1 = 2 >> bank-sizes.txt
echo units_b2 = 4 >> bank-sizes.txt
echo units_b3 = 6 >> bank-sizes.txt
echo units_b4 = 13 >> bank-sizes.txt
echo dc_bit = 4 >> bank-sizes.txt
echo amplitude = $&amplitude >> bank-sizes.txt
echo frequency = $&frequency >> bank-sizes.txt
echo periods = $&periods >> bank-sizes.txt
echo window = $&window >> bank-sizes.txt
echo gap = $&gap >> bank-sizes.txt

* all bits off, each bit on alone, all bits on
foreach code 0 1 2 4 8 16 31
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
  op
  set file = bank-op-{$code}.txt
  print v(x1.pb0p) v(x1.pb0m) v(x1.pb0n) v(x1.pb1p) v(x1.pb1m) v(x1.pb1n) > $file
  print v(x1.pb2p) v(x1.pb2m) v(x1.pb2n) v(x1.pb3p) v(x1.pb3m) v(x1.pb3n) >> $file
  print v(x1.pb4p) v(x1.pb4m) v(x1.pb4n) >> $file
  ac lin 1 $&frequency $&frequency
  set file = bank-ac-{$code}.txt
  print real(frequency) > $file
  print real(v(outp)) imag(v(outp)) real(v(outn)) imag(v(outn)) >> $file
  print real(i(vp)) imag(i(vp)) real(i(vn)) imag(i(vn)) >> $file
  print real(v(x1.pb0p)) imag(v(x1.pb0p)) real(v(x1.pb0m)) imag(v(x1.pb0m)) real(v(x1.pb0n)) imag(v(x1.pb0n)) >> $file
  print real(v(x1.pb1p)) imag(v(x1.pb1p)) real(v(x1.pb1m)) imag(v(x1.pb1m)) real(v(x1.pb1n)) imag(v(x1.pb1n)) >> $file
  print real(v(x1.pb2p)) imag(v(x1.pb2p)) real(v(x1.pb2m)) imag(v(x1.pb2m)) real(v(x1.pb2n)) imag(v(x1.pb2n)) >> $file
  print real(v(x1.pb3p)) imag(v(x1.pb3p)) real(v(x1.pb3m)) imag(v(x1.pb3m)) real(v(x1.pb3n)) imag(v(x1.pb3n)) >> $file
  print real(v(x1.pb4p)) imag(v(x1.pb4p)) real(v(x1.pb4m)) imag(v(x1.pb4m)) real(v(x1.pb4n)) imag(v(x1.pb4n)) >> $file
  destroy all
end

* the switch pair's DC case
reset
op
print v(ra) v(rc) i(vra) i(vrc) > bank-dc.txt
destroy all

* all bits off under the drive's sine
reset
let stop = periods / frequency
let start = (periods - record) / frequency
tran $&step $&stop $&start $&step
wrdata bank-tran.txt v(outp) v(outn) v(b0) v(b1) v(b2) v(b3) v(b4)
+ v(x1.pb0p) v(x1.pb0m) v(x1.pb0n) v(x1.pb1p) v(x1.pb1m) v(x1.pb1n)
+ v(x1.pb2p) v(x1.pb2m) v(x1.pb2n) v(x1.pb3p) v(x1.pb3m) v(x1.pb3n)
+ v(x1.pb4p) v(x1.pb4m) v(x1.pb4n)
destroy all
.endc
.end
