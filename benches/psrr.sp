erdlo psrr: supply rejection at 1 kHz, 20 mA
* psrr_db = -20 log10 |v(vout)/v(vbat)| at 1 kHz, AC of 1 V on VBAT (EN tied to VBAT).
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
VBAT vbat 0 dc {vdd} ac 1
REN vbat en 1k
VREF ref_src 0 1.2
RREF ref_src vref 10k
Vgnd vss 0 0
Iload vout 0 20m
CL vout 0 {cload}
xdut vbat vss vout vref en erdlo

.control
set num_threads=1
optran 1 1 1 100n 100u 0
save v(vout) v(xdut.vg)
op
let vo = v(vout)
let vgo = v(xdut.vg)
echo "vout_op_v = $&vo"
echo "vg_op_v = $&vgo"
ac dec 10 100 10k
meas ac vout_db find vdb(vout) at=1e3
let psrr = -vout_db
echo "psrr_db = $&psrr"
.endc
.end
