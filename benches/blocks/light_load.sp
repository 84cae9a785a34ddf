* erdlo light-load stability: whole regulator, loop broken at VG (Middlebrook double injection)
*
* Run from a folder three levels below the project root (build/blocks/tt/) with kit.spice there:
* the kit's .lib section of the corner and, where wanted, its .param vdd and .temp, e.g.
*   .lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff / .param vdd=3.6 / .temp 120
* (vdd defaults to 3.0 V, temp to 27 C and cload to 50 pF, the hard case at light load).
*
* DUT: the top level's erdlo_loop (all five cells and the wire loads), VREF 1.2 V through 10 kOhm,
* EN through 1 kOhm, a DC load current and {cload}. Same break and formula as benches/stability.sp:
* T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(vga)/v(vgb) with a 1 V series injection, Ti = i/(1 - i)
* with a 1 A shunt injection. Operating point: a transient power-up alone (optran 0 0 0: VBAT and
* the load ramped over 100 us, 300 us in all), as Newton with gmin stepping lands on a point with
* VOUT below ground at -40 C, 2.1 V (doc/failures.md); the sink's gate has a DC path (Mr1, Mr2), so the
* power-up's end is the settled state.
* Prints, for loads 0, 10 uA, 30 uA, 0.1 mA, 1 mA and 20 mA: vout_v, vg_v, the sink's gate and vqfg
* (vsinkg_v, vqfg_v), loop_db, ugf_hz and pm_deg at the first and the last unity crossing
* (pm1_deg, pmn_deg).

.param vdd=3.0 cload=50p
.include kit.spice
.include ../../../cells/erdlo_bias.spice
.include ../../../cells/erdlo_ea.spice
.include ../../../cells/erdlo_pass.spice
.include ../../../cells/erdlo_div.spice
.include ../../../cells/erdlo_sink.spice
.include ../../../cells/erdlo.spice

VBAT vbat 0 {vdd}
REN vbat en 1k
VREF ref_src 0 1.2
RREF ref_src vref 10k
Iload vout 0 0
CL vout 0 {cload}
Vinj vgb vga dc 0 ac 0
Iinj 0 vgb dc 0 ac 0
xdut vbat 0 vout vref en vga vgb erdlo_loop

.control
set num_threads=1
optran 0 0 0 100n 300u 100u
foreach il 0 10u 30u 0.1m 1m 20m
  alter @iload[dc] = $il
  op
  let vo = v(vout)
  let vgo = v(vga)
  let vgs = v(xdut.xsink.g)
  let vqf = v(xdut.vqfg)
  echo "load_a = $il vout_v = $&vo vg_v = $&vgo vsinkg_v = $&vgs vqfg_v = $&vqf"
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
