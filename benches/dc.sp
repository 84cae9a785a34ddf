erdlo dc: settled output over load 0 to 20 mA at VBAT = vdd, then over VBAT 2.1 to 3.6 V at 20 mA
* Figures (benches/post.py dc): vout_min and vout_max over the load plateaus (V); load_reg, the
* output's spread over 0 to 20 mA per mA (mV/mA); line_reg, its spread over 2.1 to 3.6 V per volt
* at 20 mA (mV/V). Both are magnitudes (max - min), whatever the sign or shape of the curve.
* isup_ua: the supply current settled at no load (a self-biased circuit in a wrong state shows).
*
* Why a staircase in a transient and not .op/.dc: the regulator's DC operating point fails in
* ngspice at ss, -40 C, 2.1 V (Newton, gmin and source stepping all fail on the self-biased bias
* with its hysteretic EN and power-good logic), and the transient op that ngspice then falls back
* to leaves a path-dependent state; a .dc sweep from it jumped to a non-converged solution between
* 0.1 and 0.2 mA (doc/failures.md). Here the circuit powers up as it does in use, and every
* figure is the mean of VOUT over the last 2 us of a 15 us plateau, by which time the loop
* (recovery about 1 us, loadstep bench) has settled to well under 10 uV.
.include cells/erdlo.spice
* timeline: VBAT ramps in 5 us with EN, no load until 100 us (the start-up limit: the soft-start
* and power-good release take up to 56 us, and the first plateau must read the settled output),
* then seven load plateaus of 15 us, then six VBAT plateaus of 15 us at 20 mA
.param tp=15u
.param t0=100u
.param tl={t0+7*tp}
VBAT vbat 0 pwl(0 0 5u {vdd} {tl} {vdd} {tl+2u} 2.1 {tl+tp} 2.1 {tl+tp+2u} 2.4 {tl+2*tp} 2.4
+ {tl+2*tp+2u} 2.7 {tl+3*tp} 2.7 {tl+3*tp+2u} 3.0 {tl+4*tp} 3.0 {tl+4*tp+2u} 3.3 {tl+5*tp} 3.3
+ {tl+5*tp+2u} 3.6 {tl+6*tp} 3.6)
* EN tied to VBAT through 1 kOhm, so that the line steps move both
REN vbat en 1k
VREF ref_src 0 1.2
RREF ref_src vref 10k
Vgnd vss 0 0
* load: 0, 0.1, 1, 5, 10, 15, 20 mA with 1 us edges, measured by Vil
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
