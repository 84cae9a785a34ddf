erdlo noise: the error amplifier's admittances at FB, VOUT and OUT, at the pass device's VG
* The amplifier is fed by its own bias block as the top level wires them, because the bias lines'
* impedance shapes the loop near its unity-gain frequency. VOUT is held at the blocks' VOUT, and
* OUT at the gate voltage that carries the load (point.inc). A servo sets FB so that OUT's source
* carries no DC current, as the pass gate draws none, and is open above a millihertz. Each AC
* run drives one port and writes the currents into all three. The servo's reach is fb_span
* either side of vrs, so that FB cannot fall to where the bias's power-good input resets vrs, and
* its gain is fb_gain volts per ampere.
.include kit.inc
.include point.inc
Vbat vbat 0 {vbat_op}
REN vbat en 1k
VREF ref_src 0 1.2
RREF ref_src vref 10k
Vout vout 0 dc {vout_op} ac 0
Vg out 0 dc {vg_op} ac 0

* BIAS AND AMPLIFIER
xbias vbat 0 en fb vref vbn vbp vcp vcn vqfg ena enb qrst vrs enea erdlo_bias
Cw_vbn  vbn  0    15f
Cw_vbp  vbp  vbat 15f
Cw_vcp  vcp  vbat 15f
Cw_vcn  vcn  0    15f
Cw_vqfg vqfg 0    20f
Cw_enea enea 0    10f
xea vbat 0 vrs fb out vout vbn vbp vcp vcn enea erdlo_ea

* FB SERVO
Bfb fbs 0 V = {fb_op} - {fb_span} * tanh({fb_gain} * i(Vg))
Lfb fbs fbn 1e6
Cfb fbn 0 1
Vfb fb fbn dc 0 ac 0

* Through a steep servo, Newton and gmin stepping from the regulator's nodesets fell into the
* bias's reset state (vrs at 0.25 V at ss, -40 C). So the bench runs this deck twice: with
* fb_gain = 0 (FB held at fb_op), then with the servo on, from the first run's every node.
.option noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print all > ea_loop_op.txt

alter @vfb[acmag] = 1
ac dec 20 10 100meg
let ifr = -real(i(vfb))
let ifi = -imag(i(vfb))
let ivr = -real(i(vout))
let ivi = -imag(i(vout))
let igr = -real(i(vg))
let igi = -imag(i(vg))
wrdata ea_y_fb.dat ifr ifi ivr ivi igr igi

alter @vfb[acmag] = 0
alter @vout[acmag] = 1
ac dec 20 10 100meg
let ifr = -real(i(vfb))
let ifi = -imag(i(vfb))
let ivr = -real(i(vout))
let ivi = -imag(i(vout))
let igr = -real(i(vg))
let igi = -imag(i(vg))
wrdata ea_y_vout.dat ifr ifi ivr ivi igr igi

alter @vout[acmag] = 0
alter @vg[acmag] = 1
ac dec 20 10 100meg
let ifr = -real(i(vfb))
let ifi = -imag(i(vfb))
let ivr = -real(i(vout))
let ivi = -imag(i(vout))
let igr = -real(i(vg))
let igi = -imag(i(vg))
wrdata ea_y_out.dat ifr ifi ivr ivi igr igi
.endc
.end
