erdlo iq_blocks: quiescent current of each block at no load, after a slow supply ramp and after an EN start
* The figures (one set after the ramp, one after the EN start) come from benches/post.py iq_blocks.
* The regulator is erdlo_loop of cells/erdlo.spice restated with a 0 V meter on each block's supply
* pin, because a subcircuit's pin current cannot be read in ngspice. tests/test_iq_blocks.py keeps
* the two netlists equal.

* TIMELINE
* The windows sit 145 to 195 us after each start, as in the iq bench.
.param tramp=1e-3
.param ten0={tramp+200u} ten1={ten0+100u} tend={ten1+200u}

* SOURCES
VBAT vbat 0 pwl(0 0 {tramp} {vdd})
* EN follows VBAT, then falls and rises again with 1 us edges
VEN en_src 0 pwl(0 0 {tramp} {vdd} {ten0} {vdd} {ten0+1u} 0 {ten1} 0 {ten1+1u} {vdd})
REN en_src en 1k
VREF ref_src 0 1.2
RREF ref_src vref 10k
Vgnd vss 0 0

* METERS
* supply side: bias, amplifier, gate drive and pass device; output side: divider and sink
Vm_bias vbat vbat_bias 0
Vm_ea   vbat vbat_ea   0
Vm_drive vbat vbat_drive 0
Vm_pass vbat vbat_pass 0
Vm_div  vout vout_div  0
Vm_sink vout vout_sink 0

* BIAS
xbias vbat_bias vss en fb_b vref_b vbn vbp vcp vcn vqfg ena enb qrst vrs enea erdlo_bias
Cw_vbn  vbn  vss 15f
Cw_vbp  vbp  vbat 15f
Cw_vcp  vcp  vbat 15f
Cw_vcn  vcn  vss 15f
Cw_vqfg vqfg vss 20f
Cw_ena  ena  vss 10f
Cw_enb  enb  vss 10f
Cw_enea enea vss 10f
Cw_qrst qrst vss 10f
Rw_fbb  fb   fb_b   5
Rw_refb vref vref_b 5
Cw_fbb  fb_b vss 10f

* ERROR AMPLIFIER
xea vbat_ea vss vrs fb vg vout vbn vbp vcp vcn enea erdlo_ea

* GATE DRIVE
xdrive vbat_drive vss vout_d vg_d vbn vbp enb erdlo_drive
Rw_dsen vout   vout_d 0.5
Cw_dsen vout_d vss    20f
Rw_dvg  vg     vg_d   5
Cw_dvg  vg_d   vss    20f

* PASS DEVICE
xpass vbat_p vg_p vout_p erdlo_pass
Rw_vg   vg     vg_p   30
Cw_vg   vg_p   vss    200f
Rw_src  vbat_pass vbat_p 0.1
Rw_drn  vout_p vout   0.1
Cw_drn  vout_p vss    150f

* DIVIDER
xdiv vout_div fb vss erdlo_div

* SINK
xsink vout_k vss vqfg enb qrst ena erdlo_sink
Rw_sink vout_sink vout_k 0.5
Cw_sink vout_k vss 30f

* ANALYSIS
.tran 0.1u {tend} 0 1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vbat) v(en_src) v(vout) vbat#branch vm_bias#branch vm_ea#branch vm_pass#branch vm_div#branch
+ vm_sink#branch vm_drive#branch
run
wrdata iq_blocks.dat v(vbat) v(en_src) v(vout) i(vbat) i(vm_bias) i(vm_ea) i(vm_pass) i(vm_div) i(vm_sink)
+ i(vm_drive)
.endc
.end
