erdlo powerup: VBAT ramp with EN following, no load then 20 mA, EN off and on again
* Figures (benches/post.py powerup): vout_err_mv, the largest |VOUT - 1.8 V| over the settled
* windows (100 us after each start, 50 us after each load edge, ripple included); t_start_us, from
* VBAT crossing 2.1 V and from the restart's EN edge to the last entry into 1.8 V +/- 2% that holds
* to the end of that no-load phase (none printed if there is no such entry); ignd_ua, the ground
* current over the 10 us before each load edge (a sink left on after a start shows here, R2);
* vout_peak_v, the highest VOUT of each start (from the record's start, and from the restart's EN
* edge, to the start of the next load edge): the start-up overshoot, which no locked row judges.
.include cells/erdlo.spice
.param tramp=1e-6 cload=0
* timeline: t21 is VBAT crossing 2.1 V
.param t21={tramp*2.1/vdd}
* the load comes 150 us after VBAT crosses 2.1 V, and never before the ramp's end plus 20 us, so that
* the EN restart falls after the ramp at every input (at 3.6 V a 1 ms ramp crosses 2.1 V at 583 us)
.param ton1={max(t21+150u, tramp+20u)} toff1={ton1+100u} ten0={toff1+30u} ten1={ten0+50u}
.param ton2={ten1+150u} tend={ton2+100u}

VBAT vbat 0 pwl(0 0 {tramp} {vdd})
* EN follows VBAT, then falls and rises again with 1 us edges, through 1 kOhm
VEN en_src 0 pwl(0 0 {tramp} {vdd} {ten0} {vdd} {ten0+1u} 0 {ten1} 0 {ten1+1u} {vdd})
REN en_src en 1k
* 1.2 V reference through its 10 kOhm
VREF ref_src 0 1.2
RREF ref_src vref 10k
Vgnd vss 0 0
* load: 20 mA with 1 us edges, measured by Vil
Vil vout vl 0
Iload vl 0 pwl(0 0 {ton1} 0 {ton1+1u} 20m {toff1} 20m {toff1+1u} 0 {ton2} 0 {ton2+1u} 20m)
CL vout 0 {cload}
xdut vbat vss vout vref en erdlo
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
