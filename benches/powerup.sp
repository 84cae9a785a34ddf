erdlo powerup: VBAT ramp and EN restart, no load then 20 mA
* The figures (vout_err_mv, t_start_us, ignd_ua, vout_peak_v) come from benches/post.py powerup.
.include cells/erdlo.spice

* TIMELINE
.param tramp=1e-6 cload=0
.param t21={tramp*2.1/vdd}
* The load waits for the ramp's end plus 20 us, so that the EN restart falls after a 1 ms ramp at
* 3.6 V too.
.param ton1={max(t21+150u, tramp+20u)} toff1={ton1+100u} ten0={toff1+30u} ten1={ten0+50u}
.param ton2={ten1+150u} tend={ton2+100u}

* SOURCES
VBAT vbat 0 pwl(0 0 {tramp} {vdd})
* EN follows VBAT, then falls and rises again with 1 us edges
VEN en_src 0 pwl(0 0 {tramp} {vdd} {ten0} {vdd} {ten0+1u} 0 {ten1} 0 {ten1+1u} {vdd})
REN en_src en 1k
VREF ref_src 0 1.2
RREF ref_src vref 10k
Vgnd vss 0 0

* LOAD
Vil vout vl 0
Iload vl 0 pwl(0 0 {ton1} 0 {ton1+1u} 20m {toff1} 20m {toff1+1u} 0 {ton2} 0 {ton2+1u} 20m)
CL vout 0 {cload}

* REGULATOR
xdut vbat vss vout vref en erdlo

* ANALYSIS
.tran 0.1u {tend} 0 1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vbat) v(en_src) v(vout) vil#branch vgnd#branch
run
wrdata powerup.dat v(vbat) v(en_src) v(vout) i(vil) i(vgnd)
.endc
.end
