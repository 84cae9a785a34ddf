erdlo_bias soft-start: vrs ramp, bypass, enea and shutdown
* Run from build/blocks/CORNER/, where kit.spice sets the corner, temperature and vdd (make blocks).
.include kit.spice
.include ../../../cells/erdlo_bias.spice

* SOURCES
VBAT vbat 0 {vdd}
* EN rises at 5 us and falls at 200 us
VEN en_s 0 pwl(0 0 5u 0 6u {vdd} 200u {vdd} 201u 0)
REN en_s en 1k
VREF vref_s 0 1.2
RREF vref_s vref 10k
* FB follows vrs through 100 kOhm, as the closed loop would, so that qrst can release.
EFB fb_s 0 vrs 0 1
RFB fb_s fb 100k
* 0.1 uA out of vrs from 150 us reads the bypass's resistance
Iout vrs 0 pwl(0 0 150u 0 150.1u 0.1u 200u 0.1u 200.1u 0)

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
CEA enea 0 0.3p
CRS vrs 0 50f

.control
set num_threads=1
save en vrs qrst enea vbat vref
tran 20n 240u 0 50n
let half = v(vbat)/2
* delays from EN's half crossing
meas tran t_en when v(en)=half rise=1
meas tran t_ea when v(enea)=half rise=1
let t_enea_us = (t_ea - t_en)*1e6
meas tran t_98 when v(vrs)=1.176 rise=1
let t_vrs98_us = (t_98 - t_en)*1e6
meas tran t_q when v(qrst)=half fall=1 from=7u
let t_qrst_us = (t_q - t_en)*1e6
meas tran vrs_end_v find v(vrs) at=149u
* bypass resistance, VREF pin to vrs
meas tran vrs_ld find v(vrs) at=199u
meas tran vref_ld find v(vref) at=199u
let r_byp_kohm = (vref_ld - vrs_ld)/0.1e-6/1e3
* shutdown
meas tran vrs_off_v find v(vrs) at=240u
meas tran vref_off find v(vref) at=240u
let i_vref_off_na = (1.2 - vref_off)/10e3*1e9
echo "soft-start results (erdlo_bias, bias_softstart_tb)"
print t_enea_us t_vrs98_us t_qrst_us vrs_end_v r_byp_kohm vrs_off_v i_vref_off_na
.endc
.end
