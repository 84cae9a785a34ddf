erdlo_sink block bench: the sink's own admittance at VOUT, idle and conducting 1 mA
* The corner (models, temperature, vdd = VBAT) comes from kit.spice in the run folder.
* The sink has no amplifier of its own: its gate g is coupled to VOUT by Cs and held at vqfg's DC
* level by the pseudo-resistor and Mr1/Mr2, so the path VOUT -> Cs -> g -> Ms -> VOUT is one device's local
* feedback, a self-admittance Y = I(VOUT)/V(VOUT). Where Re(Y) >= 0 at every frequency the block
* is passive at VOUT: it cannot oscillate on its own with any passive load, and all that it adds
* to the regulator's loop is in the plant that the stability bench sees from VG.
* VOUT is an AC source at 1.8 V; qrst = enb = 0, ena = vdd (enabled, released). Two operating points:
*   idle: vqfg from 2 uA into the W=100 L=0.5 replica, as erdlo_bias makes it;
*   1 mA: vqfg from a voltage source set (by a DC sweep) where Ms draws 1 mA, an overshoot's state.
* gmin = 1e-18: ngspice's default 1e-12 S would outweigh the gate's DC path (Mr1/Mr2, L = 20, and
* the pseudo-resistor) cold and move g's DC level.
* Figures (make blocks-style kit.spice, corner as named):
*                        tt 27 C 3.0 V   ss -40 C 2.1 V   ff 120 C 3.6 V
*   id idle              16.4 uA         14.8 uA          18.9 uA
*   Re(Y) min, idle      7.5 uS          7.1 uS           8.2 uS   (284 / 326 / 253 uS at 1 MHz)
*   vqfg for 1 mA        0.869 V         (not reached)    0.720 V
*   Re(Y) min, 1 mA      334 uS          -                317 uS   (12.8 / 10.2 mS at 1 MHz)
* At ss, -40 C the operating point after vqfg is set again lands at 14.7 uA, not 1 mA: cold, the
* gate's DC path is too weak for the solve to follow vqfg (id_1ma_ua shows it).
.include kit.spice
.include ../../../cells/erdlo_sink.spice
.option gmin=1e-18

Vo   vout 0 dc 1.8 ac 1
Vz   z    0 0
Venb enb  0 0
Vqr  qrst 0 0
Vena ena  0 {vdd}
* idle bias: the replica of erdlo_bias at 2 Ib
Iq   0 vqfgi 2u
XMr  vqfgi vqfgi 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=100 L=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
* 1 mA bias: a voltage source, value set below
Vqv  vqfgv 0 0.6
xi   vout z vqfgi enb qrst ena erdlo_sink
Vz2  z2   0 0
xv   vout z2 vqfgv enb qrst ena erdlo_sink

.control
set num_threads=1
* find vqfg for 1 mA in the second copy
dc Vqv 0.4 1.6 0.005
meas dc vq1 when i(Vz2)=1m cross=last
echo "vqfg_1ma_v = $&vq1"
alter Vqv dc = $&vq1
op
let id_idle_ua = i(Vz)*1e6
let id_1ma_ua = i(Vz2)*1e6
echo "id_idle_ua = $&id_idle_ua"
echo "id_1ma_ua = $&id_1ma_ua"
ac dec 20 10 1g
* current into each sink copy from VOUT = the current that leaves its VSS pin through Vz (into its + node)
let yi = i(Vz)
let yv = i(Vz2)
let rei = real(yi)*1e6
let rev = real(yv)*1e6
meas ac re_min_idle_us min rei
meas ac re_min_1ma_us min rev
meas ac re_1meg_idle_us find rei at=1meg
meas ac re_1meg_1ma_us find rev at=1meg
echo "re_min_idle_us = $&re_min_idle_us"
echo "re_min_1ma_us = $&re_min_1ma_us"
echo "re_1meg_idle_us = $&re_1meg_idle_us"
echo "re_1meg_1ma_us = $&re_1meg_1ma_us"
.endc
.end
