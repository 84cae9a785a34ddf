erdlo linestep: VBAT steps of 0.6 V in 1 us, 3.0 <-> 3.6 V and 2.7 <-> 2.1 V, at {iload} and {cload}
* VBAT follows its own sequence here, so the corner's vdd is not used.
.include cells/erdlo.spice
.param iload=20m cload=0

* start at 3.0 V, steps at 130 and 155 us, a slow ramp to 2.7 V (not judged), steps at 215 and 240 us
VBAT vbat 0 pwl(0 3.0 130u 3.0 131u 3.6 155u 3.6 156u 3.0 180u 3.0 195u 2.7 215u 2.7 216u 2.1
+ 240u 2.1 241u 2.7 265u 2.7)
* EN rises at 1 us, then rides on VBAT
VEN en_src 0 pwl(0 0 1u 0 2u 3.0 130u 3.0 131u 3.6 155u 3.6 156u 3.0 180u 3.0 195u 2.7 215u 2.7
+ 216u 2.1 240u 2.1 241u 2.7 265u 2.7)
REN en_src en 1k
VREF ref_src 0 1.2
RREF ref_src vref 10k
Vgnd vss 0 0
Iload vout 0 pwl(0 0 100u 0 101u {iload})
CL vout 0 {cload}
xdut vbat vss vout vref en erdlo
.tran 10n 265u 0 50n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vbat) v(vout)
run
wrdata linestep.dat v(vbat) v(vout)
.endc
.end
