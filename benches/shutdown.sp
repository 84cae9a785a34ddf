erdlo shutdown: supply current with EN low, after a power-up with EN low and after a run
* The figures (ishdn_ua, once for each shutdown) come from benches/post.py shutdown.
.include cells/erdlo.spice

* TIMELINE
* EN is held low through the ramp, rises at 200 us and falls 150 us later. The record ends 470 us
* after the fall, because a floating node that a run left high takes hundreds of microseconds to
* leak to its shutdown level at 120 C.
.param tramp=1e-6 cload=50p
.param ten1=200u ten0={ten1+150u} tend={ten0+470u}

* SOURCES
VBAT vbat 0 pwl(0 0 {tramp} {vdd})
VEN en_src 0 pwl(0 0 {ten1} 0 {ten1+1u} {vdd} {ten0} {vdd} {ten0+1u} 0)
REN en_src en 1k
VREF ref_src 0 1.2
RREF ref_src vref 10k
Vgnd vss 0 0

* LOAD
CL vout 0 {cload}

* REGULATOR
xdut vbat vss vout vref en erdlo

* ANALYSIS
.tran 0.1u {tend} 0 1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vbat) v(en_src) v(vout) vbat#branch ven#branch vref#branch
run
wrdata shutdown.dat v(vbat) v(en_src) v(vout) i(vbat) i(ven) i(vref)
.endc
.end
