erdlo stability: loop gain broken at VG by Middlebrook's double injection, at 0.1, 1 and 20 mA
* The top level's erdlo_loop has the pass gate net cut into VGA (amplifier output) and VGB (gate
* strap); every loop of the regulator crosses VG. Vinj (series voltage) and Iinj (shunt current)
* inject in turn; benches/post.py stability forms T = (Tv*Ti - 1)/(Tv + Ti + 2) and prints pm_deg,
* the smallest phase margin over the unity-gain crossings, for each load.
* Operating point: ngspice's own sequence, Newton, then gmin and source stepping, and a transient
* power-up only as the last resort (optran 1 1 1: VBAT and the load stepped on, 100 us in all;
* with ngspice's supply ramp, 40 us, the next analysis's operating point was solved with the
* sources at half value, VBAT = 1.05 V, at -40 C and 2.1 V: doc/failures.md). A transient-only
* operating point (optran 0 0 0) left the regulator off its settled state
* (VG 2.998 V against 2.955 V at tt, 120 C, 3.6 V, 0.1 mA; doc/failures.md); the Newton points
* matched 1 to 3 ms transient power-ups at tt 120 C 3.6 V, ss -40 C 2.1 V and tt -40 C 3.6 V within
* 0.1 mV. The log prints VOUT and VG there (vout_op_v, vg_op_v) so that a wrong state shows.
.include cells/erdlo.spice
.param cload=0
VBAT vbat 0 {vdd}
REN vbat en 1k
VREF ref_src 0 1.2
RREF ref_src vref 10k
Vgnd vss 0 0
Iload vout 0 0.1m
CL vout 0 {cload}
Vinj vgb vga dc 0 ac 0
Iinj 0 vgb dc 0 ac 0
xdut vbat vss vout vref en vga vgb erdlo_loop

.control
set num_threads=1
optran 1 1 1 100n 100u 0
set wr_singlescale
set wr_vecnames
save v(vga) v(vgb) vinj#branch v(vout)
foreach val 0.1m 1m 20m
  alter iload dc = $val
  op
  let vo = v(vout)
  let vgo = v(vga)
  echo "vout_op_v = $&vo"
  echo "vg_op_v = $&vgo"
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 20 10 1g
  let vxr = real(v(vga))
  let vxi = imag(v(vga))
  let vyr = real(v(vgb))
  let vyi = imag(v(vgb))
  wrdata stab_{$val}_v.dat vxr vxi vyr vyi
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 10 1g
  let ixr = real(i(vinj))
  let ixi = imag(i(vinj))
  wrdata stab_{$val}_i.dat ixr ixi
end
.endc
.end
