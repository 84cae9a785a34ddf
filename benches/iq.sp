erdlo iq: quiescent current at no load after a start from EN
* The current is read from a transient after a full start, never from .op, which would set the
* sink's floating gate by hand.
.include cells/erdlo.spice

* SOURCES
VBAT vbat 0 {vdd}
* enabled at 5 us
VEN en_src 0 pwl(0 0 5u 0 6u {vdd})
REN en_src en 1k
VREF ref_src 0 1.2
RREF ref_src vref 10k
Vgnd vss 0 0

* REGULATOR
xdut vbat vss vout vref en erdlo

* ANALYSIS
.tran 0.1u 200u 0 1u

.control
set num_threads=1
save vbat#branch v(vout)
run
meas tran ibat avg i(vbat) from=150u to=200u
meas tran vo avg v(vout) from=150u to=200u
let iq = -ibat*1e6
echo "iq_ua = $&iq"
echo "vout_iq_v = $&vo"
.endc
.end
