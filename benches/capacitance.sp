hamor core capacitance bench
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

* differential drive of the tank, and odd-mode probes across the switched plates
idrive outn outp dc 0 ac 1
iprobepb0 x1.pb0n x1.pb0p dc 0 ac 0
iprobepb1 x1.pb1n x1.pb1p dc 0 ac 0
iprobepb2 x1.pb2n x1.pb2p dc 0 ac 0
iprobepb3 x1.pb3n x1.pb3p dc 0 ac 0
iprobepb4 x1.pb4n x1.pb4p dc 0 ac 0
iprobeco3 x1.co3n x1.co3p dc 0 ac 0
iprobeco4 x1.co4n x1.co4p dc 0 ac 0

.control
set numdgt=10
set wr_singlescale
set wr_vecnames
foreach code 0 31
  if $code = 0
    let volt = 0
    let tune = 1.0
  else
    let volt = 1.2
    let tune = 0.2
  end

  * operating point
  reset
  alter vb0 dc = $&volt
  alter vb1 dc = $&volt
  alter vb2 dc = $&volt
  alter vb3 dc = $&volt
  alter vb4 dc = $&volt
  alter vvt dc = $&tune
  op
  let outp_dc = v(outp)
  let pair_cgdol = @n.x1.xm1.nsg13_lv_pmos[cgdol]
  let pair_cgd = @n.x1.xm1.nsg13_lv_pmos[cgd]
  let pair_cgsol = @n.x1.xm1.nsg13_lv_pmos[cgsol]
  let pair_cgs = @n.x1.xm1.nsg13_lv_pmos[cgs]
  let pair_cgb = @n.x1.xm1.nsg13_lv_pmos[cgb]
  let pair_cdg = @n.x1.xm1.nsg13_lv_pmos[cdg]
  let pair_csd = @n.x1.xm1.nsg13_lv_pmos[csd]
  let pair_cbd = @n.x1.xm1.nsg13_lv_pmos[cbd]
  let pair_cjd = @n.x1.xm1.nsg13_lv_pmos[cjd]
  let pair_gm = @n.x1.xm1.nsg13_lv_pmos[gm]
  let pair_gds = @n.x1.xm1.nsg13_lv_pmos[gds]
  let tail_gm = @n.x1.xmswp.nsg13_lv_pmos[gm]
  let tail_gds = @n.x1.xmswp.nsg13_lv_pmos[gds]
  let tail_rs = @n.x1.xrtp0.nr1[r_ac] / 10
  let tail_r = tail_rs + (1 + tail_gm * tail_rs) / tail_gds
  let tail_cdd = @n.x1.xmswp.nsg13_lv_pmos[cgdol] + @n.x1.xmswp.nsg13_lv_pmos[cgd] + @n.x1.xmswp.nsg13_lv_pmos[cjd] + @n.x1.xmswp.nsg13_lv_pmos[csd] + @n.x1.xmswp.nsg13_lv_pmos[cbd]
  let var_cap = @n.x1.xvar.nmvcap1[cap]
  let var_m = @n.x1.xvar.nmvcap1[m]
  let var_w = @n.x1.xvar.nmvcap1[w]
  let var_l = @n.x1.xvar.nmvcap1[l]
  let var_cfrw = @x1.xvar:sg13_hv_svaricap[cfrw]
  let var_cfrl = @x1.xvar:sg13_hv_svaricap[cfrl]
  let var_ck = @c.x1.xvar.ck_g12[capacitance]
  let var_rk = @r.x1.xvar.rk[resistance]
  let var_cic = @c.x1.xvar.cic1[capacitance]
  let coil_cox = @c.x1.xl.c_oxide_a[capacitance]
  let coil_rsub = @r.x1.xl.r_substrate_a[resistance]
  let coil_csub = @c.x1.xl.c_substrate_a[capacitance]
  let load = @cloadp[capacitance]
  set file = capacitors-{$code}.txt
  show c : capacitance > $file
  set file = op-{$code}.txt
  print outp_dc tail_r tail_cdd load > $file
  print pair_cgdol pair_cgd pair_cgsol pair_cgs pair_cgb pair_cdg pair_csd pair_cbd pair_cjd pair_gm pair_gds >> $file
  print var_cap var_m var_w var_l var_cfrw var_cfrl var_ck var_rk var_cic >> $file
  print coil_cox coil_rsub coil_csub >> $file
  destroy all

  * tank admittance
  reset
  alter vb0 dc = $&volt
  alter vb1 dc = $&volt
  alter vb2 dc = $&volt
  alter vb3 dc = $&volt
  alter vb4 dc = $&volt
  alter vvt dc = $&tune
  ac lin 101 1.0e9 3.0e9
  set file = ac-{$code}-drive.txt
  wrdata $file real(v(outp)) imag(v(outp)) real(v(outn)) imag(v(outn)) real(v(x1.sp)) imag(v(x1.sp)) real(v(x1.pb0p)) imag(v(x1.pb0p)) real(v(x1.pb1p)) imag(v(x1.pb1p)) real(v(x1.pb2p)) imag(v(x1.pb2p)) real(v(x1.pb3p)) imag(v(x1.pb3p)) real(v(x1.pb4p)) imag(v(x1.pb4p)) real(v(x1.co3p)) imag(v(x1.co3p)) real(v(x1.co4p)) imag(v(x1.co4p))
  destroy all

  * the tank without the coil's inductance, which 1 H per winding takes out of the band
  reset
  alter vb0 dc = $&volt
  alter vb1 dc = $&volt
  alter vb2 dc = $&volt
  alter vb3 dc = $&volt
  alter vb4 dc = $&volt
  alter vvt dc = $&tune
  alter l.x1.xl.l1 = 1
  alter l.x1.xl.l2 = 1
  ac lin 101 1.0e9 3.0e9
  set file = ac-{$code}-direct.txt
  wrdata $file real(v(outp)) imag(v(outp)) real(v(outn)) imag(v(outn))
  destroy all

  * one probe at a time, for the plates' own admittance
  foreach plate pb0 pb1 pb2 pb3 pb4 co3 co4
    reset
    alter vb0 dc = $&volt
    alter vb1 dc = $&volt
    alter vb2 dc = $&volt
    alter vb3 dc = $&volt
    alter vb4 dc = $&volt
    alter vvt dc = $&tune
    alter @idrive[acmag] = 0
    alter @iprobe{$plate}[acmag] = 1
    ac lin 101 1.0e9 3.0e9
    set file = ac-{$code}-probe{$plate}.txt
    wrdata $file real(v(outp)) imag(v(outp)) real(v(x1.sp)) imag(v(x1.sp)) real(v(x1.{$plate}p)) imag(v(x1.{$plate}p))
    destroy all
  end
end
.endc
.end
