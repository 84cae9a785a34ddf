erdlo light-load stability: loop broken at VG, loads from 0 to 20 mA
* Run from build/blocks/CORNER/, where kit.spice sets the corner, temperature and vdd (make blocks).
* Same break and formula as benches/stability.sp (Middlebrook's double injection at VG).
.param vdd=3.0 cload=50p

.include kit.spice
.include ../../../cells/erdlo_bias.spice
.include ../../../cells/erdlo_ea.spice
.include ../../../cells/erdlo_drive.spice
.include ../../../cells/erdlo_pass.spice
.include ../../../cells/erdlo_div.spice
.include ../../../cells/erdlo_sink.spice
.include ../../../cells/erdlo.spice

* SOURCES
VBAT vbat 0 {vdd}
REN vbat en 1k
VREF ref_src 0 1.2
RREF ref_src vref 10k

* LOAD
Iload vout 0 0
CL vout 0 {cload}

* INJECTION AT VG
Vinj vgb vga dc 0 ac 0
Iinj 0 vgb dc 0 ac 0

* REGULATOR
xdut vbat 0 vout vref en vga vgb erdlo_loop

.control
set num_threads=1
* The operating point comes from a transient power-up alone (optran 0 0 0, VBAT and the load
* ramped over 100 us), because Newton lands on a point with VOUT below ground at -40 C, 2.1 V.
* The sink's gate has a DC path, so the power-up's end is the settled state.
optran 0 0 0 100n 300u 100u
foreach il 0 10u 30u 0.1m 1m 20m
  alter @iload[dc] = $il
  op
  let vo = v(vout)
  let vgo = v(vga)
  let vgs = v(xdut.xsink.g)
  let vqf = v(xdut.vqfg)
  echo "load_a = $il vout_v = $&vo vg_v = $&vgo vsinkg_v = $&vgs vqfg_v = $&vqf"
* voltage injection, then current injection
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 100 1g
  let tv = -v(vga)/v(vgb)
  set pv = $curplot
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 100 1g
  let ti = i(vinj)/(1 - i(vinj))
  let tvv = {$pv}.tv
* T = (Tv Ti - 1)/(Tv + Ti + 2)
  let t = (tvv*ti - 1)/(tvv + ti + 2)
  let tdb = db(t)
  let tph = 180/PI*cph(t)
  let t0 = tdb[0]
  meas ac ugf1 when tdb=0 cross=1
  meas ac ph1 find tph at=ugf1
  meas ac ugfn when tdb=0 cross=last
  meas ac phn find tph at=ugfn
  let pm1 = 180 + ph1
  let pmn = 180 + phn
  echo "load_a = $il loop_db = $&t0 ugf_hz = $&ugf1 pm1_deg = $&pm1 ugfn_hz = $&ugfn pmn_deg = $&pmn"
  destroy $pv
  destroy
end
.endc
.end
