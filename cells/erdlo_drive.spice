.subckt erdlo_drive VBAT VSS VOUT VG vbn vbp enb

* TRANSIENT PULL-UP OF VG
* The mirror image of the amplifier's pull-down. Cu couples VOUT onto the sensor's gate gu, which
* rests just under conduction at the replica's level. A rise of VOUT turns MUs on; its current
* above the 1 uA dead zone is mirrored x10 onto VG, bounded by MUl, so that VG closes the pass
* device within a load release. At idle MUd and MUo sit at VSG ~ 0: no small-signal gain, and
* about 1 uA in all.
* replica bias, half a vbp unit (0.5 uA)
XMUb qu  vbp VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* replica diode, W/L = 100 so that 0.5 uA is weak inversion
XMUr qu  qu  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=100 L=1 nf=5 ad=14.5 as=14.5 pd=101.45 ps=101.45
* Ru = 56 kOhm of res_high_po; with the replica's 1/gm, gu relaxes in about 0.5 us, so that it still
* fires on the recovery from an undershoot, when qu has been dragged down with gu
XRu qu  gu  VSS sky130_fd_pr__res_high_po w=0.35 l=60
* Cu = 3.0 pF, about 10x MUs's gate; top plate on gu
XCu gu VOUT sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
* sensor, 0.8 of the replica: idles at 0.5 uA (its drain at VBAT), under the dead zone by 1.8x;
* L = 1 as the replica, against DIBL with VBAT on its drain
XMUs du  gu  su   VSS sky130_fd_pr__nfet_g5v0d10v5 W=80 L=1 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16
* current limit, eight vbn units at the unit's L, so that the bound holds over corners: 80 uA on VG
XMUl su  vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=128 L=4 nf=8 ad=18.56 as=18.56 pd=130.32 ps=130.32
* dead-zone source, one vbp unit (1 uA)
XMUz du  vbp VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* x10 mirror. du rests at VBAT and must fall about 0.8 V before MUo conducts: about 40 ns at the
* sensor's current, the path's delay. L = 0.5 keeps du's charge small; MUo's off leakage onto VG is
* 0.15 nA at rest.
XMUd du  du  VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMUo VG  du  VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=80 L=0.5 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32
* holds gu at VSS in shutdown, so that VOUT's fall and rise at EN do not fire the path
XMUq gu  enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends erdlo_drive
