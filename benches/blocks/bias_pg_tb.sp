erdlo_bias power-good: qrst threshold, release and assert
* Run from build/blocks/CORNER/, where kit.spice sets the corner, temperature and vdd (make blocks).
.include kit.spice
.include ../../../cells/erdlo_bias.spice

* SOURCES
VBAT vbat 0 {vdd}
VEN en_s 0 {vdd}
REN en_s en 1k
VREF vref_s 0 1.2
RREF vref_s vref 10k
* FB through the divider's 100 kOhm: slow ramps up (20 to 420 us) and down (440 to 840 us) for the
* thresholds, then steps for the release (860 us), a 150 mV overshoot (880 us), an assert (920 us)
* and a second release (940 us)
VFB fb_s 0 PWL(0 1.15 20u 1.15 20.1u 1.17 420u 1.21 440u 1.21 840u 1.17 840.1u 1.15
+ 860u 1.15 860.1u 1.2 880u 1.2 880.1u 1.35 900u 1.35 900.1u 1.2 920u 1.2 920.1u 1.17
+ 940u 1.17 940.1u 1.2 960u 1.2)
RFB fb_s fb 100k

* BLOCK
XB vbat 0 en fb vref vbn vbp vcp vcn vqfg ena enb qrst vrs enea erdlo_bias
* next-stage gate loads, estimated
CBN vbn 0 2p
CBP vbp vbat 2p
CCN vcn 0 0.5p
CCP vcp vbat 0.5p
CQF vqfg 0 0.2p
CENA ena 0 0.3p
CENB enb 0 0.3p
CQR qrst 0 0.2p

.control
set num_threads=1
save fb vref qrst xb.cmp xb.tn vbat
tran 20n 960u 0 50n
let half = v(vbat)/2
* thresholds on the slow ramps
meas tran fb_cmp_up find v(fb) when v(xb.cmp)=half rise=1 from=20u to=420u
meas tran t_cmp_up when v(xb.cmp)=half rise=1 from=20u to=420u
meas tran t_q_up when v(qrst)=half fall=1 from=20u to=440u
meas tran fb_q_up find v(fb) when v(qrst)=half fall=1 from=20u to=440u
meas tran fb_cmp_dn find v(fb) when v(xb.cmp)=half fall=1 from=440u to=840u
meas tran fb_q_dn find v(fb) when v(qrst)=half rise=1 from=440u to=840u
meas tran vref_v find v(vref) at=400u
let thr_up_ratio = fb_cmp_up/vref_v
let thr_dn_ratio = fb_cmp_dn/vref_v
let thr_up_pct = 100*(1-thr_up_ratio)
let thr_q_ratio = fb_q_up/vref_v
let t_release_ramp_us = (t_q_up - t_cmp_up)*1e6
* delays after the steps
meas tran t_rel when v(qrst)=half fall=1 from=860u to=880u
let t_release_us = (t_rel - 860.05e-6)*1e6
* the overshoot must not assert qrst
meas tran qrst_max_ov max v(qrst) from=880u to=920u
meas tran t_as when v(qrst)=half rise=1 from=920u to=940u
let t_assert_us = (t_as - 920.05e-6)*1e6
meas tran t_rel2 when v(qrst)=half fall=1 from=940u to=960u
let t_release2_us = (t_rel2 - 940.05e-6)*1e6
echo "power-good results (erdlo_bias, bias_pg_tb)"
print thr_up_ratio thr_dn_ratio thr_up_pct thr_q_ratio t_release_ramp_us
print t_release_us t_assert_us t_release2_us qrst_max_ov
.endc
.end
