erdlo_sink: its own admittance at VOUT, idle and at 1 mA
* Run from build/blocks/CORNER/, where kit.spice sets the corner, temperature and vdd (make blocks).
* Re(Y) >= 0 at every frequency means the sink is passive at VOUT and adds nothing to the
* regulator's loop beyond the plant that the stability bench sees from VG.
.include kit.spice
.include ../../../cells/erdlo_sink.spice
* gmin = 1e-18, because the default 1e-12 S outweighs the gate's DC path when cold.
.option gmin=1e-18

* SOURCES
Vo   vout 0 dc 1.8 ac 1
* current sense in the VSS pin
Vz   z    0 0
* enabled and released
Venb enb  0 0
Vqr  qrst 0 0
Vena ena  0 {vdd}
* idle bias, the replica at 2 Ib
Iq   0 vqfgi 2u
XMr  vqfgi vqfgi 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=100 L=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
* 1 mA bias, a source set by the sweep below
Vqv  vqfgv 0 0.6

* BLOCKS
xi   vout z vqfgi enb qrst ena erdlo_sink
Vz2  z2   0 0
xv   vout z2 vqfgv enb qrst ena erdlo_sink

.control
set num_threads=1
* vqfg for 1 mA in the second copy
dc Vqv 0.4 1.6 0.005
meas dc vq1 when i(Vz2)=1m cross=last
echo "vqfg_1ma_v = $&vq1"
alter Vqv dc = $&vq1
op
let id_idle_ua = i(Vz)*1e6
let id_1ma_ua = i(Vz2)*1e6
echo "id_idle_ua = $&id_idle_ua"
echo "id_1ma_ua = $&id_1ma_ua"
* admittance, the current into each copy's VSS pin
ac dec 20 10 1g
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
