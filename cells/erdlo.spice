* erdlo: capacitor-less 1.8 V low-dropout regulator, top level.
* Pins: VBAT (2.1 to 3.6 V), VSS, VOUT (1.8 V, 0 to 20 mA, 0 to 50 pF), VREF (1.2 V, gate load only),
* EN (0 or VBAT; low = shutdown).
*
* The five leaf blocks are cells/erdlo_{bias,ea,pass,div,sink}.spice; signoff supplies them.
* This file is not a listed cell: each bench .includes it.
*
* erdlo_loop is the whole regulator with the pass device's gate net cut in two ports, VGA (the
* amplifier's output) and VGB (the far end of the gate strap), so that the stability bench can
* break the loop there (every loop of the regulator crosses VG). erdlo joins the two.
*
* Wire loads are estimates, plain R and C, one commented group a block. A block's group goes once
* its drawn, extracted netlist is simulated in its place.

.subckt erdlo_loop VBAT VSS VOUT VREF EN VGA VGB

* --- erdlo_bias: reference, enables, power-good ---------------------------------------------
xbias VBAT VSS EN fb_b vref_b vbn vbp vcp vcn vqfg ena enb qrst vrs enea erdlo_bias
* wire loads, bias: each bias line runs about 150 um on metal 1/2 to its block (~0.1 fF/um)
Cw_vbn  vbn  VSS 15f
Cw_vbp  vbp  VBAT 15f
Cw_vcp  vcp  VBAT 15f
Cw_vcn  vcn  VSS 15f
Cw_vqfg vqfg VSS 20f
Cw_ena  ena  VSS 10f
Cw_enb  enb  VSS 10f
Cw_enea enea VSS 10f
Cw_qrst qrst VSS 10f
* FB and VREF reach the power-good comparator over ~100 um
Rw_fbb  fb   fb_b   5
Rw_refb VREF vref_b 5
Cw_fbb  fb_b VSS 10f

* --- erdlo_ea: error amplifier with Cc ----------------------------------------------------------
xea VBAT VSS vref_a fb_a VGA vout_s vbn vbp vcp vcn enea erdlo_ea
* wire loads, EA: the soft-started reference vrs (from erdlo_bias) and FB to the input pair
* (~100 um each), OUT to the pass array edge
Rw_refa vrs vref_a 5
Cw_refa vref_a VSS 10f
Rw_fba  fb   fb_a   5
Cw_fba  fb_a VSS 10f
Cw_vga  VGA  VSS 30f
* Cc's bottom connects to VOUT at the pin through a short strap
Rw_cc   VOUT vout_s 2

* --- erdlo_pass: pass device (stays schematic) --------------------------------------------------
xpass vbat_p vg_p vout_p erdlo_pass
* wire loads, pass: gate strap along a ~3 mm wide array (poly fingers fed from metal 2 both sides),
* source and drain straps of wide metal 3/4 to the pins (20 mA x 0.1 ohm = 2 mV of dropout each)
Rw_vg   VGB    vg_p   30
Cw_vg   vg_p   VSS    200f
Rw_src  VBAT   vbat_p 0.1
Rw_drn  vout_p VOUT   0.1
Cw_drn  vout_p VSS    150f

* --- erdlo_div: feedback divider, Kelvin sense at the VOUT pin ----------------------------------
xdiv vout_d fb VSS erdlo_div
* wire loads, divider: sense line from the pin (~200 um), FB node to the EA and comparator
Rw_sense VOUT vout_d 5
Cw_sense vout_d VSS 20f
Cw_fb    fb     VSS 20f

* --- erdlo_sink: quasi-floating-gate discharge sink ---------------------------------------------
xsink vout_k VSS vqfg enb qrst ena erdlo_sink
* wire loads, sink: drain strap to the VOUT pin
Rw_sink VOUT vout_k 0.5
Cw_sink vout_k VSS 30f

.ends erdlo_loop

.subckt erdlo VBAT VSS VOUT VREF EN
x1 VBAT VSS VOUT VREF EN vg vg erdlo_loop
.ends erdlo
