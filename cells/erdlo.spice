* REGULATOR WITH THE GATE NET CUT
* The pass gate net is cut into VGA (the amplifier's output) and VGB (the far end of the gate
* strap), so that the stability bench can break the loop at VG. erdlo joins the two.

.subckt erdlo_loop VBAT VSS VOUT VREF EN VGA VGB

* BIAS
xbias VBAT VSS EN fb_b vref_b vbn vbp vcp vcn vqfg ena enb qrst vrs enea erdlo_bias
* bias line wire loads
Cw_vbn  vbn  VSS 15f
Cw_vbp  vbp  VBAT 15f
Cw_vcp  vcp  VBAT 15f
Cw_vcn  vcn  VSS 15f
Cw_vqfg vqfg VSS 20f
Cw_ena  ena  VSS 10f
Cw_enb  enb  VSS 10f
Cw_enea enea VSS 10f
Cw_qrst qrst VSS 10f
* FB and VREF straps
Rw_fbb  fb   fb_b   5
Rw_refb VREF vref_b 5
Cw_fbb  fb_b VSS 10f

* ERROR AMPLIFIER
* drawn: its wiring comes with its extracted netlist
xea VBAT VSS vrs fb VGA VOUT vbn vbp vcp vcn enea erdlo_ea

* GATE DRIVE
* the transient pull-up of VG; on the amplifier's side of the gate strap
xdrive VBAT VSS vout_d vg_d vbn vbp enb erdlo_drive
* sense and gate straps
Rw_dsen VOUT   vout_d 0.5
Cw_dsen vout_d VSS    20f
Rw_dvg  VGA    vg_d   5
Cw_dvg  vg_d   VSS    20f

* PASS DEVICE
xpass vbat_p vg_p vout_p erdlo_pass
* gate, source and drain straps
Rw_vg   VGB    vg_p   30
Cw_vg   vg_p   VSS    200f
Rw_src  VBAT   vbat_p 0.1
Rw_drn  vout_p VOUT   0.1
Cw_drn  vout_p VSS    150f

* DIVIDER
* drawn: its wiring comes with its extracted netlist
xdiv VOUT fb VSS erdlo_div

* SINK
xsink vout_k VSS vqfg enb qrst ena erdlo_sink
* drain strap
Rw_sink VOUT vout_k 0.5
Cw_sink vout_k VSS 30f

.ends erdlo_loop

.subckt erdlo VBAT VSS VOUT VREF EN
x1 VBAT VSS VOUT VREF EN vg vg erdlo_loop

.ends erdlo
