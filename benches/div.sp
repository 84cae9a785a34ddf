erdlo div: output that the divider ratio sets, VOUT driven at 1.8 V
* FB is loaded by the amplifier's input pair and the power-good comparator, both biased as in use.
* The figure is read after a 100 us power-up, because the self-biased loads have no dependable
* Newton operating point at every corner and ngspice's transient fallback would hide that.
.include cells/erdlo_div.spice
.include cells/erdlo_bias.spice
.include cells/erdlo_ea.spice
VBAT vbat 0 pwl(0 0 5u {vdd})
REN vbat en 1k
VREF ref_src 0 1.2
RREF ref_src vref 10k
VOUT vout 0 1.8
xdiv vout fb 0 erdlo_div
xbias vbat 0 en fb vref vbn vbp vcp vcn vqfg ena enb qrst vrs enea erdlo_bias
xea vbat 0 vrs fb vg vout vbn vbp vcp vcn enea erdlo_ea

.control
set num_threads=1
save v(vout) v(fb)
tran 0.1u 100u 0 1u
let last = length(time) - 1
let vset = 1.2 * v(vout)[last] / v(fb)[last]
echo "vout_set = $&vset"
.endc
.end
