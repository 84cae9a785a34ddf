erdlo dc: settled output over load 0 to 20 mA at VBAT = vdd, then over VBAT 2.1 to 3.6 V at 20 mA
* A staircase in a transient, not .op or .dc, because the regulator's DC operating point fails at
* ss, -40 C, 2.1 V and a sweep from ngspice's transient fallback jumps between states. Each figure is
* the mean of VOUT over a plateau's last 2 us (benches/post.py dc).
.include cells/erdlo.spice
* VBAT ramps in 5 us and the first load comes at 100 us, the start-up limit, so that the no-load
* plateau reads the settled output
.param tp=15u
.param t0=100u
.param tl={t0+7*tp}
VBAT vbat 0 pwl(0 0 5u {vdd} {tl} {vdd} {tl+2u} 2.1 {tl+tp} 2.1 {tl+tp+2u} 2.4 {tl+2*tp} 2.4
+ {tl+2*tp+2u} 2.7 {tl+3*tp} 2.7 {tl+3*tp+2u} 3.0 {tl+4*tp} 3.0 {tl+4*tp+2u} 3.3 {tl+5*tp} 3.3
+ {tl+5*tp+2u} 3.6 {tl+6*tp} 3.6)
REN vbat en 1k
VREF ref_src 0 1.2
RREF ref_src vref 10k
Vgnd vss 0 0
* LOAD 0 TO 20 MA
Vil vout vl 0
Iload vl 0 pwl(0 0 {t0} 0 {t0+1u} 0.1m {t0+tp} 0.1m {t0+tp+1u} 1m {t0+2*tp} 1m {t0+2*tp+1u} 5m
+ {t0+3*tp} 5m {t0+3*tp+1u} 10m {t0+4*tp} 10m {t0+4*tp+1u} 15m {t0+5*tp} 15m {t0+5*tp+1u} 20m)
xdut vbat vss vout vref en erdlo
.tran 0.1u {tl+6*tp} 0 0.5u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vbat) v(vout) vil#branch vbat#branch
run
wrdata dc.dat v(vbat) v(vout) i(vil) i(vbat)
.endc
.end
