* erdlo_ea: error amplifier of erdlo. NMOS-input folded cascode, 5 V devices, one stage, cascode
* (indirect) compensation, and a VOUT-coupled transient pull-down of OUT.
* Pins: VBAT VSS, VREF (1.2 V through 10 kOhm), FB (divider tap), OUT (= VG, the pass gate),
* VOUT (regulator output, bottom plate of Cc), vbn vbp vcp vcn (bias replicas of erdlo_bias),
* ena (VBAT = on, 0 V = shutdown).
*
* Currents at Ib = 1 uA: tail 6 uA; folded PMOS sources 5 uA a side, so 2 uA a side in the PMOS
* cascodes and the NMOS cascode mirror; 9.8 uA from VBAT in the amplifier, plus 1.4 uA in the
* pull-down's replica and sensor. Transient pull-down of OUT (design review R5): below 1 nA on OUT
* at idle (ff 120 C 3.6 V), 0.39 to 0.66 mA peak on a 0.1 -> 20 mA step (loadstep, sign-off run
* at 27ccee6).
*
* Loop sign: FB drives M1 (drain f1, the mirror-diode side), VREF drives M2 (drain f2, the output
* side). VOUT up -> FB up -> more current in M1, less in the mirror diode and its copy, less in M2
* -> OUT up -> the pass PMOS closes -> VOUT down: negative feedback. Cc from VOUT into f2 feeds
* back with the same sign as the pass device's own Cgd.
*
* Compensation, and what it needs from the divider: the folding node f2 is low-impedance only up
* to gm_c/(Cc + Cf2), gm_c = 28 uS (2 uA cascode), no more than the loop's input transconductance
* (2/3 x 45 uS). At 0.1 mA with 50 pF the inner loop VG -> pass -> VOUT -> Cc -> f2 -> VG then
* crosses unity above that corner and rings: PM 3 to 15 deg at VG for any Cc from 0.5 to 8 pF
* with the divider's Cff alone (ea_loop.sp with cb = 0, tt and ss). The cure that keeps the
* budget's currents is to shrink the pair's share at high frequency: erdlo_div carries Cff = 1 pF
* across R_top and Cb = 6 pF from FB to VSS (a doublet at 0.2/1 MHz, FB
* attenuated to 0.13 x VOUT above it). Cc = 1.15 pF first gave PM >= 66 deg over 0.1 to 20 mA, 0 and
* 50 pF, tt/ss/ff (ea_loop.sp); no load then needed 2.3 pF (see Cc below). Its cost: FB lags VOUT
* by ~0.75 us in large signals, a start-up overshoot to 2.9 V with VREF on the pair at once; the
* VREF pin of this cell therefore takes erdlo_bias's soft-started vrs, and its ena that block's
* enea (ena held low until the bias runs, so MSo keeps OUT at VBAT in a fast supply ramp).
*
* Nodes: tail (pair sources), f1/f2 (folding nodes), c1 (mirror gate = diode-side cascode drain),
* n3/n4 (mirror drains), qr/gq/dq (pull-down path: replica, sensor gate, mirror gate).
* Benches: benches/blocks/ea_dc.sp, ea_gain.sp, ea_loop.sp, ea_step.sp, ea_enable.sp at
* tt 27 C 3.0 V, ss -40 C 2.1 V and ff 120 C 3.6 V.

.subckt erdlo_ea VBAT VSS VREF FB OUT VOUT vbn vbp vcp vcn ena

* --- Input pair: sizes fixed by the error budget (line 1) -----------------------------------------
* WL = 240 um2 a side, sigma(Vos) = 11.6/sqrt(240) = 0.75 mV, x1.5 = 1.1 mV at VOUT; L = 6 um
* keeps flicker noise low at 10 kHz. Two units a side, drawn common-centroid later (ABBA).
* At 3 uA a side: gm = 45.6 uS a side at tt (gm/ID = 15), 56 uS at ss -40 C, 36 uS at ff 120 C.
XM1a f1 FB   tail VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=6 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1b f1 FB   tail VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=6 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2a f2 VREF tail VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=6 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2b f2 VREF tail VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=6 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* --- Tail: 6 uA = six vbn units (W=16 L=4 per Ib) ----------------------------------------------
* Weak inversion, Vdsat 0.06 to 0.1 V: the tail node sits at 1.2 V - Vgs(M1) = 0.18 V at ss,
* -40 C, 2.1 V (0.25 V tt). Six instances, each the replica's exact copy.
XMt1 tail vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMt2 tail vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMt3 tail vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMt4 tail vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMt5 tail vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMt6 tail vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* --- Folded PMOS sources: 5 uA a side = five vbp units (W=4 L=8 per Ib) -------------------------
* Strong inversion (Vsg - |Vth| = 0.35 V, gm/ID = 5.4) so that their mismatch refers to the input
* by gm_p/gm_in = 27/45.6 = 0.59: five units of 32 um2 a side give 12/sqrt(160) = 0.95 mV a side,
* 1.34 mV for the pair, x0.59 x1.5 = 1.19 mV at VOUT (budget line 2, 1.2 mV). One instance a unit,
* so each draws its own mismatch. Vsd = 0.34 V over a Vdsat of 0.25 V at ss, -40 C, 2.1 V.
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

* --- PMOS cascodes on vcp, 2 uA each ------------------------------------------------------------
* W/L = 10: moderate inversion (gm/ID = 14, gm_c = 28 uS), Vsg near |Vth|, so f1/f2 sit 0.34 V
* (ss) to 0.47 V (ff) below VBAT, over the sources' Vdsat at every corner. Bulk tied to the source
* (own n-well): 0.4 V of body bias would lift |Vth| and squeeze the sources at ss. L = 2 for the
* output resistance (EA gain 76 to 83 dB, ea_gain.sp). Wider devices gain little: gm/ID is
* already near its weak-inversion limit and f2 moves down with Vsg.
XMc1 c1  vcp f1 f1 sky130_fd_pr__pfet_g5v0d10v5 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMc2 OUT vcp f2 f2 sky130_fd_pr__pfet_g5v0d10v5 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* --- Wide-swing NMOS cascode mirror, 2 uA a side -------------------------------------------------
* Mirror devices W=10 L=8 (WL = 80 um2 >= 30): W/L = 1.25 keeps them in strong inversion
* (gm_n = 18 uS, Vdsat 0.13 to 0.2 V, under the 0.16 to 0.23 V that the cascodes leave);
* gm_n/gm_in = 0.40, sigma = 0.40 x 11.6/sqrt(80) x 1.5 = 0.78 mV at VOUT (budget line 3, 0.9 mV).
XMn1 n3 c1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMn2 n4 c1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Cascodes on vcn: W/L = 8, weak inversion, Vgs ~ Vth, so n3/n4 sit 0.16 to 0.23 V up and OUT
* swings down to ~0.3 V (VG = 0.58 V at 20 mA, ss -40 C 2.1 V). L = 2 for output resistance.
XMn3 c1  vcn n3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMn4 OUT vcn n4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* --- Compensation: Cc from VOUT into the output-side folding node f2 -----------------------------
* 34 x 34 um = 2.3 pF, with erdlo_div's Cff = 1 pF and Cb = 6 pF. At no load the crossing
* (0.5 to 0.6 MHz) falls between Cb's pole (0.21 MHz) and zero (1.06 MHz); a larger Cc moves the
* zero gm_in x beta / Cc below it: PM at no load, 50 pF, tt -40 C 3.6 V, with the sink's gate at
* vqfg, 22 / 31 / 42 / 46 / 51 / 57 deg for 18 / 24 / 30 / 32 / 34 / 36 um, while 0.1 mA fell
* from 85 to 50 deg (benches/blocks/light_load.sp; doc/failures.md). Was 24 x 24 um (1.15 pF).
* Top plate (c0) on f2, bottom plate (c1, the larger substrate parasitic) on VOUT.
XCc f2 VOUT sky130_fd_pr__cap_mim_m3_1 w=23.83 l=23.83
XCcn n4 VOUT sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCx n4 VBAT sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24

* --- Transient pull-down of OUT (design review R5): VOUT-coupled sensor with a dead zone --------
* Cq couples VOUT onto the gate gq of the sensor MS, which idles just under conduction: gq rests at
* the gate of the replica diode MQr (1 uA from one vbn unit), fed through Rq. MS is 0.4 of MQr, so
* it idles at about 0.4 uA, which the dead-zone sink MQo (two vbn units, 2 uA) swallows: dq sits
* at a few mV, MD and MO are at VGS ~ 0, nothing of the sensor's idle lands on OUT, and the path
* has no small-signal gain (the loop's phase margin does not see it). When VOUT falls, gq falls
* with it; MS's current above 2 uA runs into MD and MO copies it x6 onto OUT, 0.39 to 0.66 mA peak
* (loadstep, all corners, sign-off run at 27ccee6). It answers falls of VOUT only. MS draws
* through MSL, a vbp-biased limiter, so the path is off until the bias is up.
* Rq x Cq = 150 ns: the path is a differentiator. A long time constant (10 MOhm, 20 us) made it
* read VOUT's slow return from the start-up overshoot, and its return after the sink has emptied a
* down-step overshoot, as falls: it fired and pumped VOUT back up, a relaxation oscillation at ff
* (doc/failures.md). At 150 ns only fast falls (a load edge) fire it.
* Idle current on OUT (MO's drain before the up step, loadstep): 0.58 nA at ff 120 C 3.6 V
* (0.02 mV at VOUT through I/gm_in), 3 fA at ss -40 C 2.1 V.
* Result (signoff run -j 2 signoff/erdlo.toml at 27ccee6, loadstep over tt/ss/ff x 2.1/3.6 V x
* -40/120 C x 0/50 pF, with the sink at 2 Ib and the soft-start in place): undershoot 318 to 608 mV
* (was 1152 to 1518 mV with the f2 sensor, first whole sign-off run), worst at 120 C and 0 pF;
* recovery 0.15 to 3.09 us; 0.39 to 0.66 mA peak; overshoot 260 to 441 mV (doc/failures.md).
* The undershoot is set by the path's delay: VOUT reaches its minimum 5 ns (0 pF) to 15 ns (50 pF)
* into the edge, after only 1 to 3 mA of the step, because the ~6 pF on VOUT (0 pF load) falls
* ~0.4 V before MS has lifted dq by a threshold; more mirror gain (x12, x24) only pulls later.
* MQb: replica bias, one vbn unit (1 uA).
XMQb qr  vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* MQr: replica diode, W/L = 300 so that 1 uA is weak inversion (gq rests just under conduction).
XMQr qr  qr  VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=300 L=1 nf=15 ad=43.5 as=43.5 pd=304.35 ps=304.35
* Rq: DC feed of gq from qr, 50 kOhm of res_high_po (w = 0.35, weff = 0.326 um: body 325 ohm/sq x
* (49.2 + 0.247) / 0.326 = 49.3 kOhm, heads 0.7 kOhm). Not res_xhigh_po: its body resistance is an
* expression of its own voltage, and on a short unit it let the powerup bench's solution jump gq
* to 38 V within one time step (doc/failures.md).
XRq qr  gq  VSS sky130_fd_pr__res_high_po w=0.35 l=29.14
* Cq: 2 fF/um2 x (38.6 + 0.15)^2 um2 = 3.0 pF, about 7x MS's gate (coupling ~0.87); top plate
* (c0) on gq, bottom plate on VOUT.
XCq gq VOUT sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
* MS: sensor, W/L = 120 (0.4 of the replica): idles near 0.4 uA, a fifth of the dead zone; wide
* so that a fall of ~0.1 V already gives tens of uA. L = 1 limits its idle rise with VSD (DIBL).
XMS  dq  gq  sl   VBAT sky130_fd_pr__pfet_g5v0d10v5 W=120 L=1 nf=6 ad=17.4 as=17.4 pd=121.74 ps=121.74
* MSL: MS's source from vbp, W/L = 200 against the vbp unit's 0.5 (a few hundred uA at most, a
* triode switch at idle), off while the bias is not up (vbp at VBAT), when the dead zone (vbn) is
* not there either: without it MS pulled VG down during the supply ramp before the bias had
* started (dq at 0.85 V; powerup, tt -40 C, 1 us ramp, 50 pF). W/L = 40 held MS to ~60 uA and
* cost 100 to 130 mV of undershoot; W/L = 200 costs 35 to 37 mV (ss -40 C 2.1 V 0 pF: 390 -> 427).
XMSL sl  vbp VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 nf=1 ad=29 as=29 pd=202.9 ps=202.9
* MQo1/MQo2: dead-zone sink, two vbn units (2 uA): MS's current below it never reaches MD.
XMQo1 dq vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMQo2 dq vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* MD/MO: x6 NMOS mirror, L = 1. Small MO keeps dq's capacitance low: dq must rise ~1 V (ss,
* -40 C) before MO conducts, and that charge is most of the path's delay. (x12 at W=24, or x24,
* pulled harder but later: larger undershoot. L = 1, not 0.5: 0.58 nA rather than 12.7 nA of
* leakage on OUT at ff 120 C 3.6 V.)
XMD dq dq VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO OUT dq VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=1 nf=6 ad=1.74 as=1.74 pd=13.74 ps=13.74
* MSq: holds gq at VBAT in shutdown, so MS stays off while VOUT falls to 0 and MSo holds OUT high
* (vbn, and with it the dead zone, is off then). Minimum size: it only holds a node.
XMSq gq ena VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- Shutdown (ena = 0): bias lines are at their off levels, nothing conducts -----------------
* OUT to VBAT: W=4 L=0.5 closes the pass device (3 to 5 pF on VG) well within 1 us; its off
* leakage at ff, 120 C is far below the mirror's 2 uA. Amplifier current off: 0.08 nA tt, 2.2 nA ff.
XMSo OUT ena VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* f1, f2 to VBAT: keeps both folding nodes defined (they would float with the sources,
* cascodes and pair all off). Minimum size: they only hold nodes.
XMS1 f1 ena VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 f2 ena VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends erdlo_ea
