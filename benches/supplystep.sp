erdlo supplystep: VBAT 3.6 -> 2.1 -> 3.6 V in 1 us, then a dip to 1.5 V for 5 us and back, at {iload} and {cload}
* VBAT follows its own sequence here, so the corner's vdd is not used.
.include cells/erdlo.spice
.param iload=20m cload=0

* SOURCES
* start at 3.6 V; steps at 130 and 151 us; the dip falls at 190 us, holds 1.5 V from 191 to 196 us
* and is back at 3.6 V at 197 us
VBAT vbat 0 pwl(0 0 1u 3.6 130u 3.6 131u 2.1 150u 2.1 151u 3.6 190u 3.6 191u 1.5 196u 1.5 197u 3.6
+ 230u 3.6)
* EN rides on VBAT, as in a system that ties it there
VEN en_src 0 pwl(0 0 1u 0 2u 3.6 130u 3.6 131u 2.1 150u 2.1 151u 3.6 190u 3.6 191u 1.5 196u 1.5
+ 197u 3.6 230u 3.6)
REN en_src en 1k
VREF ref_src 0 1.2
RREF ref_src vref 10k
Vgnd vss 0 0
Iload vout 0 pwl(0 0 100u 0 101u {iload})
CL vout 0 {cload}

* REGULATOR
xdut vbat vss vout vref en erdlo

* ANALYSIS
.tran 10n 230u 0 50n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vbat) v(vout)
run
wrdata supplystep.dat v(vbat) v(vout)
.endc
.end
