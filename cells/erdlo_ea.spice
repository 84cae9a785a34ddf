.subckt erdlo_ea VBAT VSS VREF FB OUT VOUT vbn vbp vcp vcn ena

* INPUT PAIR
* 240 um2 a side for 0.75 mV sigma (budget line 1), two units a side for a common-centroid ABBA;
* L = 6 um for low flicker noise at 10 kHz. FB on M1 (mirror side), VREF on M2 (output side).
XM1a f1 FB   tail VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=6 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1b f1 FB   tail VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=6 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2a f2 VREF tail VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=6 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2b f2 VREF tail VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=6 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* row ends, so that the outer units of the pair have a neighbour as the inner ones do
XMdl VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=6 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMdr VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=6 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* TAIL
* 6 uA from six copies of the vbn unit (W=16 L=4 per Ib); Vdsat 0.06 to 0.1 V under a tail node
* of 0.18 V at ss, -40 C, 2.1 V
XMt1 tail vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMt2 tail vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMt3 tail vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMt4 tail vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMt5 tail vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMt6 tail vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* FOLDED SOURCES
* 5 uA a side from five vbp units (W=4 L=8 per Ib), one instance a unit so each draws its own
* mismatch. Strong inversion (gm/ID = 5.4) refers them to the input by 0.59: 1.19 mV at VOUT
* (budget line 2).
XMp1a f1 vbp VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp1b f1 vbp VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp1c f1 vbp VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp1d f1 vbp VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp1e f1 vbp VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp2a f2 vbp VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp2b f2 vbp VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp2c f2 vbp VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp2d f2 vbp VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp2e f2 vbp VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS CASCODES
* 2 uA each at W/L = 10 (gm/ID = 14, gm = 28 uS) so that f1 and f2 sit over the sources' Vdsat
* at every corner; L = 2 for the amplifier's 76 to 83 dB (ea_gain.sp). Bulk on the source: body
* bias would lift |Vth| and squeeze the sources at ss.
XMc1 c1  vcp f1 f1 sky130_fd_pr__pfet_g5v0d10v5 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMc2 OUT vcp f2 f2 sky130_fd_pr__pfet_g5v0d10v5 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* NMOS MIRROR
* 80 um2 a side at W/L = 1.25, strong inversion: 0.78 mV at VOUT (budget line 3); two units a side
* for a common-centroid ABBA
XMn1a n3 c1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMn1b n3 c1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMn2a n4 c1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMn2b n4 c1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* wide-swing cascodes, W/L = 8 in weak inversion, so OUT swings down to about 0.3 V
XMn3 c1  vcn n3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMn4 OUT vcn n4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* COMPENSATION
* Cascode compensation split between the two cascodes' sources. Cc into n4 answers a fall of VOUT
* with any current and a rise with at most XMn4's 2 uA, Cc into f2 the other way round, so each
* direction has an unbounded share. n4 is tied to VSS, so VBAT steps move only the f2 share.
* 0.8 pF into f2, the share that pulls OUT up when VOUT rises (20 -> 0.1 mA step)
XCcp f2 VOUT sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
* 2.6 pF into n4: the share that pulls OUT down when VOUT falls, and most of the loop's Cc
XCcn n4 VOUT sky130_fd_pr__cap_mim_m3_1 w=35.91 l=35.91
* 1.4 pF from VBAT into n4 pulls OUT up while VBAT rises: it supplies what the f2 share and the
* pass device's gate-drain capacitance draw from OUT on a supply step
XCline n4 VBAT sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3

* TRANSIENT PULL-DOWN OF OUT
* Cq couples VOUT onto the sensor's gate gq, which rests just under conduction at the replica's
* level. A fall of VOUT turns MS on, its current above the 2 uA dead zone is mirrored x6 onto OUT,
* and MSL bounds it, so that VG follows a 100 ns load edge instead of running ahead of it. At idle
* MD and MO sit at VGS ~ 0, so the path has no small-signal gain.
* replica bias, one vbn unit (1 uA)
XMQb qr  vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* replica diode, W/L = 300 so that 1 uA is weak inversion
XMQr qr  qr  VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=300 L=1 nf=15 ad=43.5 as=43.5 pd=304.35 ps=304.35
* Rq = 7.4 kOhm of res_high_po (325 ohm/sq body, 0.7 kOhm of heads). gq lags a rise of VBAT by
* Rq x Cq times its slope, and a 1.5 V/us supply step once fired the path through the whole rise
* at 30 kOhm (doc/failures.md). Cq still couples a fast fall of VOUT at once.
XRq qr  gq  VSS sky130_fd_pr__res_high_po w=0.35 l=7.2
* Cq = 3.0 pF, about 7x MS's gate (coupling 0.87); top plate on gq
XCq gq VOUT sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
* sensor, 0.4 of the replica: idles near 0.4 uA, a fifth of the dead zone; L = 1 against DIBL
XMS  dq  gq  sl   VBAT sky130_fd_pr__pfet_g5v0d10v5 W=120 L=1 nf=6 ad=17.4 as=17.4 pd=121.74 ps=121.74
* current limit, 8 vbp units' worth (W/L = 4 against the unit's 0.5); off until the bias runs
XMSL sl  vbp VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dead-zone sink, two vbn units (2 uA)
XMQo1 dq vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMQo2 dq vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* x6 mirror; small MO keeps dq's charge low, L = 1 for 0.58 nA of leakage on OUT at ff, 120 C
XMD dq dq VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO OUT dq VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=1 nf=6 ad=1.74 as=1.74 pd=13.74 ps=13.74
* holds gq at VBAT in shutdown while VOUT falls to 0; minimum size
XMSq gq ena VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SHUTDOWN
* OUT to VBAT, closes the pass device (3 to 5 pF on VG) well within 1 us
XMSo OUT ena VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* f1 and f2 to VBAT so that the folding nodes do not float; minimum size
XMS1 f1 ena VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 f2 ena VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends erdlo_ea
