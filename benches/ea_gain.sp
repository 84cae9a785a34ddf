erdlo ea_gain: error amplifier DC gain at its regulator operating point, at 0, 0.1 and 20 mA
* The loop stays closed for DC; an AC voltage of 1 V at 1 mHz is injected in series at VG (between
* the amplifier's output VGA and the pass gate strap VGB, as in the stability bench). The amplifier
* sees its own operating point and its pass-gate load, and its gain is read where it is defined:
* gain_db = |v(VGA) / (v(vref_a) - v(fb_a))|, its output over the voltage between the input pair's
* gates. The input's common-mode part (half of FB's swing) and the current that Cc feeds into the
* folding node (2 pi x 1 mHz x 2.3 pF) are many decades below and do not show. One gain_db per load;
* the lowest is the figure: the gain at full load counts (doc/design_review.rst, case 4).
* Operating point: ngspice's own sequence, Newton, then gmin and source stepping, and a transient
* power-up only as the last resort (optran 1 1 1: VBAT and the load stepped on, 100 us in all;
* with ngspice's supply ramp, 40 us, the next analysis's operating point was solved with the
* sources at half value, VBAT = 1.05 V, at -40 C and 2.1 V: doc/failures.md). A transient-only
* operating point (optran 0 0 0) left the regulator off its settled state
* (VG 2.998 V against 2.955 V at tt, 120 C, 3.6 V, 0.1 mA; doc/failures.md); the Newton points
* matched 1 to 3 ms transient power-ups at tt 120 C 3.6 V, ss -40 C 2.1 V and tt -40 C 3.6 V within
* 0.1 mV. The log prints VOUT and VG there (vout_op_v, vg_op_v) so that a wrong state shows.
.include cells/erdlo.spice
VBAT vbat 0 {vdd}
REN vbat en 1k
VREF ref_src 0 1.2
RREF ref_src vref 10k
Vgnd vss 0 0
Iload vout 0 0
Vinj vgb vga dc 0 ac 1
xdut vbat vss vout vref en vga vgb erdlo_loop

.control
set num_threads=1
save v(vga) v(vgb) v(xdut.vref_a) v(xdut.fb_a) v(vout)
* Each ac analysis solves its own operating point; vout_op_v and vg_op_v come from the op before
* it by the same method. A loop that is not closed at the AC point (|v(vgb)| of the 1 V injection
* above 0.01: the pass side does not follow) means a false operating point, and prints nan.
optran 1 1 1 100n 100u 0
foreach val 0.1m 20m 0
  if $val eq 0
    * No load: at ss, -40 C the Newton solve lands on a false point (VOUT 1.86 V, VG at VBAT, the
    * pass off); the transient point (VG 1.1575 V) agrees with a 1 ms power-up (1.1576 V).
    optran 0 0 0 100n 100u 0
  end
  alter iload dc = $val
  op
  let vo = v(vout)
  let vgo = v(vga)
  echo "vout_op_v = $&vo"
  echo "vg_op_v = $&vgo"
  ac lin 1 1m 1m
  let vb = mag(v(vgb))
  let g = db(mag(v(vga)/(v(xdut.vref_a) - v(xdut.fb_a))))
  if vb > 0.01
    echo "ea_gain: loop open at the AC operating point, |v(vgb)| = $&vb"
    echo "gain_db = nan"
  else
    echo "gain_db = $&g"
  end
end
.endc
.end
