erdlo_bias start-up: VBAT ramps of 1 us and 1 ms, then an EN restart
* Run from build/blocks/CORNER/, where kit.spice sets the corner, temperature and vdd (make blocks).
.include kit.spice
.include ../../../cells/erdlo_bias.spice

* TIMELINE
.param tramp=1u
.param toff={tramp+40u}
.param ton={toff+30u}
.param tend={ton+40u}

* SOURCES
VBAT vbat 0 PWL(0 0 {tramp} {vdd})
* EN follows VBAT, falls at toff and rises again at ton
VEN en_s 0 PWL(0 0 {tramp} {vdd} {toff} {vdd} {toff+50n} 0 {ton} 0 {ton+50n} {vdd})
REN en_s en 1k
VREF vref_s 0 1.2
RREF vref_s vref 10k
* FB rests at 0 V, so qrst must stay high.
VFB fb_s 0 0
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
save vbat vbn vbp vcn vcp vqfg ena enb qrst @m.xb.xmpb.msky130_fd_pr__pfet_g5v0d10v5[id]
foreach tr 1u 1m
  alterparam tramp=$tr
  reset
  if $tr = 1u
    tran 10n 111u 0 20n
  else
    tran 10n 1.11m 0 50n
  end
  let tramp_v = $tr
  let toff_v = tramp_v + 40u
  let ton_v = toff_v + 30u
  linearize
  let n = length(time)
  let ii = vector(n)
  let tramp_v = $tr
  let toff_v = tramp_v + 40u
  let ton_v = toff_v + 30u
  let dp = v(vbat) - v(vbp)
  let dc = v(vbat) - v(vcp)
* settled values, 1 us before toff and at the end
  let i1 = floor((toff_v - 1u)/10n)
  let i2 = n - 100
* VBAT crossing 2.1 V (2.0995 V, because the ss ramp ends at 2.1 V)
  let above = v(vbat) gt 2.0995
  let i21 = n - vecmax(above*(n - ii))
  let t21 = time[i21]
* Start-up time is the last time any bias output is outside 5 mV of its settled value. It is
* negative where the bias had settled before VBAT reached 2.1 V.
  let w1 = time lt toff_v
  let e1 = (abs(v(vbn)-v(vbn)[i1]) gt 5m) + (abs(v(vcn)-v(vcn)[i1]) gt 5m)
  let e1 = e1 + (abs(v(vqfg)-v(vqfg)[i1]) gt 5m) + (abs(dp-dp[i1]) gt 5m) + (abs(dc-dc[i1]) gt 5m)
  let last1 = vecmax((e1 gt 0)*w1*ii)
  let t_start_ramp_us = (time[last1+1] - t21)*1e6
* restart window
  let w2 = time gt ton_v
  let e2 = (abs(v(vbn)-v(vbn)[i2]) gt 5m) + (abs(v(vcn)-v(vcn)[i2]) gt 5m)
  let e2 = e2 + (abs(v(vqfg)-v(vqfg)[i2]) gt 5m) + (abs(dp-dp[i2]) gt 5m) + (abs(dc-dc[i2]) gt 5m)
  let last2 = vecmax((e2 gt 0)*w2*ii)
  let t_start_en_us = (time[last2+1] - ton_v)*1e6
* outputs after each start and with EN low
  let vbn_ramp = v(vbn)[i1]
  let vbn_en = v(vbn)[i2]
  let i3 = floor((ton_v - 1u)/10n)
  let vbn_off = v(vbn)[i3]
  let vbp_off = dp[i3]
  let ena_off = v(ena)[i3]
  let enb_off = v(enb)[i3]
* qrst relative to VBAT after the ramp
  let qrst_min_rel = vecmin(v(qrst)/(v(vbat)+1u)*(time gt tramp_v) + 10*(time le tramp_v))
  echo "start-up results (erdlo_bias, bias_start_tb), tramp = $tr"
  print tramp_v t21 t_start_ramp_us t_start_en_us
  print vbn_ramp vbn_en
  print vbn_off vbp_off ena_off enb_off qrst_min_rel
end
.endc
.end
