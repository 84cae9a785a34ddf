erdlo_bias EN trip points in a slow triangle
* Run from build/blocks/CORNER/, where kit.spice sets the corner, temperature and vdd (make blocks).
* A transient, because the DC sweeps of bias_tb do not follow the Schmitt's hysteresis.
.include kit.spice
.include ../../../cells/erdlo_bias.spice

* SOURCES
* EN up to vdd in 1 ms and down again
VBAT vbat 0 {vdd}
VEN en_s 0 pwl(0 0 1m {vdd} 2m 0)
REN en_s en 1k
VREF vref_s 0 1.2
RREF vref_s vref 10k
VFB fb_s 0 1.2
RFB fb_s fb 100k

* BLOCK
XB vbat 0 en fb vref vbn vbp vcp vcn vqfg ena enb qrst vrs enea erdlo_bias

.control
set num_threads=1
save en ena vbat
tran 1u 2m 0 1u
let half = v(vbat)[0]/2
meas tran en_up find v(en) when v(ena)=half rise=1
meas tran en_dn find v(en) when v(ena)=half fall=1
let en_up_rel = en_up/v(vbat)[0]
let en_dn_rel = en_dn/v(vbat)[0]
echo "en_up_rel = $&en_up_rel"
echo "en_dn_rel = $&en_dn_rel"
.endc
.end
