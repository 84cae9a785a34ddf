* erdlo_bias: bias, enable and power-good block of erdlo (SKY130, 5 V devices)
*
* Ports: VBAT VSS EN FB VREF vbn vbp vcp vcn vqfg ena enb qrst vrs enea
*   vbn  gate of a diode nfet W=16 L=4 carrying Ib (source VSS)
*   vbp  gate of a diode pfet W=4 L=8 carrying Ib (source and bulk VBAT)
*   vcn  gate of a diode nfet W=2 L=8 carrying Ib (NMOS cascode gates)
*   vcp  gate of a diode pfet W=2 L=8 carrying Ib (PMOS cascode gates)
*   vqfg gate of a diode nfet W=100 L=0.5 (one finger) carrying 2 Ib
*   ena/enb  VBAT-level enable and its complement (from EN via a Schmitt)
*   qrst high while EN is low; low once FB has stayed above about
*        0.99*VREF for about 4 us; high again within about 1 us of FB
*        falling below that threshold.
*   vrs  soft-started reference for the amplifier: 0 V until the bias runs,
*        then VREF x (1 - exp(-t/9.6 us)); tied to VREF by a transmission
*        gate once qrst has fallen (no resistor noise in operation).
*   enea the amplifier's enable: ena, held low until vbn is up, so that the
*        amplifier keeps the pass gate at VBAT until it can regulate.
* Ib = 1 uA at tt, 27 C (0.81 uA at ss, -40 C; 1.22 uA at ff, 120 C): a
* beta multiplier where Ib*R equals dVgs of a 1:4 nfet pair in moderate
* inversion (PTAT-like), less the body effect of the 4x side.
*
* Topology
*   Core  Two branches, each VBAT - pfet unit - pfet cascode (vcp) - nfet
*         cascode (vcn) - nfet unit - VSS; branch B has the 4x nfet and R.
*         Wide-swing (low-voltage) connection: vbp is taken from the cascode
*         drain of branch B, vbn from that of branch A, so the units run at
*         the Vds of every vcp/vcn-cascoded copy in the other blocks and
*         no branch holds a diode stack. Against a true diode replica vbn
*         reads 1 to 1.6 mV high and vbp 2 to 3.5 mV low (bias_tb).
*   vcn   uncascoded vbp unit into the nfet diode W=2 L=8; vcp: cascoded
*         vbn unit out of the pfet diode W=2 L=8; vqfg: two vbp units in
*         parallel (2 Ib) into the nfet diode W=100 L=0.5.
*   Start-up  a weak always-on pull-up (eight pfets W=0.42 L=20 in series,
*         gate vcn) lifts node x while vbn is dead; x pulls vbp and vcp to
*         ground and every pfet copy turns on; once vbn is up, MSD (one vbn
*         unit) holds x at ground and the pull-up's gate (vcn) has risen, so
*         the branch draws 37 nA at tt, 3 V (92 nA at ff, 120 C, 3.6 V).
*   EN    Schmitt inverter (VBAT-referred), two inverters to ena, enb;
*         enb/ena switches clamp every output to its off level.
*   qrst  nfet-input comparator, FB side 4 units against VREF side 3 units:
*         threshold = VREF - n*UT*ln(4/3), about 1% below VREF; second
*         stage and inverter give cmp; pgb = NAND(cmp, ena, bias alive);
*         pgb low lets 0.96 MOhm charge 3.9 pF from VBAT (RC timer, delay
*         about 1.1 RC, nearly independent of VBAT and temperature);
*         pgb high discharges it at once. A Schmitt inverter on the timer
*         node, buffered, is qrst.
* Bulks: nfets to VSS; pfets to VBAT except the PMOS cascodes and the vqfg
* stack (own n-well, bulk to source).
* Benches: benches/blocks/bias_tb.sp (DC: Ib, replicas, supply, headroom,
* shutdown), bias_pg_tb.sp (qrst), bias_start_tb.sp (start-up).

.subckt erdlo_bias VBAT VSS EN FB VREF vbn vbp vcp vcn vqfg ena enb qrst vrs enea

*** Core: branch B (resistor side) ***
* vbp unit (W=4 L=8, Vov about 0.39 V at Ib, strong inversion for the EA's
* folded sources); its gate is taken from the cascode drain (wide swing),
* so it runs at the same Vsd as every vcp-cascoded copy (0.38 to 0.67 V).
XMPb pb1 vbp VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS cascode on vcp, bulk to source: W/L = 32 gives Vsg near |Vth|, so
* the unit below keeps >= 0.38 V (bias_tb, ss, -40 C, 2.1 V).
XMPCb vbp vcp pb1 pb1 sky130_fd_pr__pfet_g5v0d10v5 W=32 L=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* NMOS cascode on vcn: W/L = 32 keeps Vgs + body effect below vcn - 0.3 V,
* so MNb keeps >= 150 mV over its resistor (bias_tb, ss, -40 C, 2.1 V).
XMNCb vbp vcn nb1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=32 L=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* K = 4 vbn units: dVgs(1:4) 60 to 100 mV at 1 uA, -40 to 120 C.
XMNb nb1 vbn nr VSS sky130_fd_pr__nfet_g5v0d10v5 W=64 L=4 nf=4 ad=9.28 as=9.28 pd=65.16 ps=65.16
* R = 4 x 13.4 kOhm (w=1 l=40) = 53.6 kOhm: Ib*R = 53 mV sets Ib = 1.0 uA
* at tt, 27 C (bias_tb).
XR1 nr r1 VSS sky130_fd_pr__res_high_po w=1 l=40
XR2 r1 r2 VSS sky130_fd_pr__res_high_po w=1 l=40
XR3 r2 r3 VSS sky130_fd_pr__res_high_po w=1 l=40
XR4 r3 VSS VSS sky130_fd_pr__res_high_po w=1 l=40

*** Core: branch A (vbn side) ***
* vbp unit copy carrying Ib.
XMPa pa1 vbp VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS cascode, same reason as MPCb.
XMPCa vbn vcp pa1 pa1 sky130_fd_pr__pfet_g5v0d10v5 W=32 L=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* NMOS cascode, same reason as MNCb; MNa then runs at the Vds of every
* vcn-cascoded copy (0.2 to 0.4 V): copies match, vbn within 2 mV of a diode.
XMNCa vbn vcn na1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=32 L=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* vbn unit W=16 L=4, moderate inversion (Vdsat about 0.1 V).
XMNa na1 vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

*** vcn: Ib into the nfet diode W=2 L=8 ***
* vbp unit copy, not cascoded: vcn then depends on vbp alone, which removes
* the false operating point of cross-coupled cascode biases (vcn waiting for
* vcp and vcp for vcn); its Vsd of 1 to 2.6 V gives 1.6 to 2.4% more than Ib,
* vcn 2 to 5 mV above its replica (bias_tb).
XMP3 vcn vbp VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vcn replica itself: W/L = 1/4 places vcn about 0.27 V above vbn.
XMN3 vcn vcn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

*** vcp: Ib out of the pfet diode W=2 L=8 ***
* vcp replica itself: W/L = 1/4 places vcp about 0.14 V below vbp.
XMP4 vcp vcp VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS cascode on vcn, same reason as MNCb.
XMNC4 vcp vcn n41 VSS sky130_fd_pr__nfet_g5v0d10v5 W=32 L=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* vbn unit copy.
XMN4 n41 vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

*** vqfg: 2 Ib into the nfet diode W=100 L=0.5 ***
* Two vbp units in parallel, one instance a unit: 2 Ib (2 uA at tt) sets the sink's idle at
* 16.4 uA at tt (four fingers each a copy of the replica, DIBL at VDS = 1.8 V; iq bench), a
* minimum load whose gm through Cs damps the output with no load (erdlo_sink.spice,
* doc/failures.md). Ib grows with temperature (0.81 to 1.22 uA), and so does this minimum load,
* where the pass device leaks most.
XMQ1 vqfg vbp VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQ2 vqfg vbp VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vqfg replica itself: one 100 um finger like each finger of the sink's
* device, W=100 L=0.5, deep weak inversion (nf changes vqfg < 0.3 mV).
XMQD vqfg vqfg VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=100 L=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58

*** Start-up ***
* Enable of the pull-up: cuts it in shutdown (< 50 nA budget).
XMSE s0 enb VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Weak pull-up of x, eight W=0.42 L=20 in series (L = 160 um): with vcn at
* 0 V it gives 50 nA (ss, 2.1 V) or more; running, vcn lowers its drive to
* tens of nA (bias_tb prints i_startup).
XMSL1 s1 vcn s0 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSL2 s2 vcn s1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSL3 s3 vcn s2 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSL4 s4 vcn s3 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSL5 s5 vcn s4 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSL6 s6 vcn s5 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSL7 s7 vcn s6 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSL8 x vcn s7 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Bias detector: one vbn unit sinks Ib, over 10x the pull-up, holding x
* within 5 mV of ground (bias_tb, vx).
XMSD x vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Injection: x high pulls vbp (all pfet copies on) and vcp (cascodes on);
* W=1 L=1 sinks tens of uA, start in about 7 us with 2 pF on vbn and vbp.
XMSI1 vbp x VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSI2 vcp x VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* x held low in shutdown.
XMSX x enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* xok = not x: high once the bias runs; gates power-good (pgb NAND).
XMXP xok x VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXN xok x VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

*** Power-down switches (L=1 for low off-leakage into the bias nodes) ***
XMDP1 vbp ena VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP2 vcp ena VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN1 vbn enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN2 vcn enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN3 vqfg enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

*** EN Schmitt inverter and enable buffers (no static current) ***
* Stack devices W=1 (n) / W=2 (p) at L=0.5: trip points near VBAT/2.
XME1 e1 EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XME2 es EN e1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Feedback devices: trips at 0.62 to 0.64*VBAT rising, 0.31 to 0.35*VBAT
* falling (bias_tb, three corners): EN through 1 kOhm with slow edges is safe.
XME3 VBAT es e1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XME4 e2 EN VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XME5 es EN e2 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XME6 VSS es e2 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ena buffer: drives the EA's and this block's switch gates (< 1 pF).
XMAP ena es VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAN ena es VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* enb buffer: same load.
XMBP enb ena VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBN enb ena VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

*** Power-good comparator ***
* Tail: one vbn unit, Ib; tail node FB - Vgs keeps 0.25 V at ss, -40 C.
XMCT ct vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Input units W=8 L=2 in weak inversion (Ib/7 each): the FB side has four,
* the VREF side three, so the trip is at FB = VREF - n*UT*ln(4/3): 1.2% below
* VREF at tt, 27 C (PTAT: 0.9% at -40 C, 1.6% at 120 C; bias_pg_tb).
* Unit sigma(Vth) = 2.9 mV, pair sigma 1.6 mV (0.13% of VREF).
XMCF1 nd FB ct VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCF2 nd FB ct VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCF3 nd FB ct VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCF4 nd FB ct VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCR1 no VREF ct VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCR2 no VREF ct VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCR3 no VREF ct VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Mirror load: vbp-size units, referred offset gm_p/gm_n*2.1 mV = 0.5 mV.
XMCL1 nd nd VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCL2 no nd VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Second stage: pfet on when FB is low; its sink is one vbn unit (Ib only
* while FB is low); no current while FB is good (no at VBAT).
XMC2P o2 no VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2N o2 vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* o2 held low in shutdown (no floating gate on the next inverter).
XMC2D o2 enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cmp = not o2: high when FB is above the threshold.
XMKP cmp o2 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKN cmp o2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pgb = NAND(cmp, ena, xok): high (timer reset) when FB is low, when
* disabled, or while the bias is not running.
XMGP1 pgb cmp VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGP2 pgb ena VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGP3 pgb xok VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGN1 pgb cmp g1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGN2 g1 ena g2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGN3 g2 xok VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

*** Release timer: RC from VBAT, fast reset ***
* Charge switch (on while pgb is low); its 10 kOhm is negligible.
XMTP tr pgb VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* R = 7 x 137.5 kOhm (w=0.35 l=137) = 0.96 MOhm; with 3.9 pF (RC = 3.7 us)
* and the Schmitt's upper trip near 0.65*VBAT the release takes 4.2-4.4 us
* after FB crosses the threshold (bias_pg_tb, all three corners).
XRT1 tr t1 VSS sky130_fd_pr__res_high_po w=0.35 l=137
XRT2 t1 t2 VSS sky130_fd_pr__res_high_po w=0.35 l=137
XRT3 t2 t3 VSS sky130_fd_pr__res_high_po w=0.35 l=137
XRT4 t3 t4 VSS sky130_fd_pr__res_high_po w=0.35 l=137
XRT5 t4 t5 VSS sky130_fd_pr__res_high_po w=0.35 l=137
XRT6 t5 t6 VSS sky130_fd_pr__res_high_po w=0.35 l=137
XRT7 t6 tn VSS sky130_fd_pr__res_high_po w=0.35 l=137
* C = 4 x 0.97 pF MIM (22 x 22 um each), top plate on the timer node.
XCT1 tn VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCT2 tn VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCT3 tn VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCT4 tn VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* Reset: empties 3.9 pF from 3.6 V in under 0.1 us (fast assert).
XMTN tn pgb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

*** Timer Schmitt inverter and qrst buffer ***
* Same cell as the EN Schmitt; input is the slow RC ramp.
XMH1 h1 tn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH2 hs tn h1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH3 VBAT hs h1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH4 h2 tn VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH5 hs tn h2 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH6 VSS hs h2 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Two inverters: qrst = hs, buffered for the sink's switch gates.
XMQAP qa hs VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQAN qa hs VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQBP qrst qa VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQBN qrst qa VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

*** Soft-start of the amplifier's reference: vrs follows VREF through R x C ***
* Without it the amplifier starts with FB = 0 against VREF = 1.2 V, drives the pass device fully
* on, and VOUT rises at volts per microsecond while FB lags it by ~0.75 us (erdlo_div's Cb): VOUT
* peaked at 2.05 V (ss) to 3.32 V (ff) at every start (signoff sim powerup --corner tt,ss,ff).
* vrs rises as 1.2 V x (1 - exp(-t/RC)) from the moment the bias runs (bdead falls, below). The
* input pair (nfet, Vgs ~ 0.8 V) only wakes when vrs nears its threshold, so the loop captures
* VOUT at a low target (about 1.4 V at tt, -40 C) and then tracks a ramp whose slope is at most
* 0.6 V/RC at VOUT: VOUT passes its final value by little more than that slope times FB's lag.
* Result (signoff sim powerup --corner tt,ss,ff; -40/120 C, 0/50 pF, 1 us and 1 ms ramps):
* vout_peak_v 1.811 to 1.826 V at every start, t_start_us 31.5 to 56.0. Block bench
* (bias_softstart_tb, tt / ss -40 C 2.1 V / ff 120 C 3.6 V): vrs at 0.98 VREF 40.1 / 39.3 / 43.5 us
* after EN, qrst falls at 50.2 / 51.3 / 51.5 us.
* Series cut: off in shutdown (gate enb high), so VREF carries no current through R into the
* empty capacitor; on it passes 1.2 V at Vsg = 1.2 V whatever VBAT. Own n-well tied to the VREF
* side (no body effect). W/L = 8: a few tens of kOhm at most against R's 1.9 MOhm.
XMSS1 rs0 enb VREF VREF sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* R = 14 x 137.5 kOhm (w=0.35 l=137, the timer's unit) = 1.93 MOhm; with C = 5 pF, RC = 9.6 us:
* vrs reaches 0.98 x VREF (the start band) in 3.9 RC = 38 us, inside the 100 us start-up limit
* with the bias's own start (~7 us) and res/cap at their high corners. Seven units (RC = 4.8 us)
* started in 16 to 30 us, but the pair then wakes on a steeper ramp when cold: VOUT peaked at
* 1.95 V (tt, -40 C, 0 pF) and 1.93 V (ss) (signoff sim powerup --corner tt,ss,ff).
XRS1  rs0  rs1  VSS sky130_fd_pr__res_high_po w=0.35 l=137
XRS2  rs1  rs2  VSS sky130_fd_pr__res_high_po w=0.35 l=137
XRS3  rs2  rs3  VSS sky130_fd_pr__res_high_po w=0.35 l=137
XRS4  rs3  rs4  VSS sky130_fd_pr__res_high_po w=0.35 l=137
XRS5  rs4  rs5  VSS sky130_fd_pr__res_high_po w=0.35 l=137
XRS6  rs5  rs6  VSS sky130_fd_pr__res_high_po w=0.35 l=137
XRS7  rs6  rs7  VSS sky130_fd_pr__res_high_po w=0.35 l=137
XRS8  rs7  rs8  VSS sky130_fd_pr__res_high_po w=0.35 l=137
XRS9  rs8  rs9  VSS sky130_fd_pr__res_high_po w=0.35 l=137
XRS10 rs9  rs10 VSS sky130_fd_pr__res_high_po w=0.35 l=137
XRS11 rs10 rs11 VSS sky130_fd_pr__res_high_po w=0.35 l=137
XRS12 rs11 rs12 VSS sky130_fd_pr__res_high_po w=0.35 l=137
XRS13 rs12 rs13 VSS sky130_fd_pr__res_high_po w=0.35 l=137
XRS14 rs13 vrs  VSS sky130_fd_pr__res_high_po w=0.35 l=137
* C = 2 fF/um2 x (49.85 + 0.15)^2 um2 = 5.0 pF MIM, top plate on vrs.
XCS vrs VSS sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
* Empties C while disabled (5 pF from 1.2 V in well under 1 us), so every enable starts at 0 V.
XMSS2 vrs enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Holds vrs at 0 V while the bias is not running (bdead high): VREF may be up before VBAT, when
* enb cannot be high yet and the series cut (gate enb = 0 then) conducts; against R the device
* sinks only 0.6 uA. The ramp thus starts when the bias runs. (Gated from x it emptied 1.26 V
* only to 0.25 V in a 1 us supply ramp at ff, 120 C: x rises late and briefly.)
XMSS3 vrs bdead VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

*** enea: the amplifier's enable, ena held back until the bias runs ***
* In a 1 us supply ramp the pass gate, released by the amplifier's OUT-to-VBAT switch at ena,
* lagged VBAT (2.44 V at 3.6 V) before the bias had started, and VOUT followed VBAT to 2.4 V
* (powerup, ff, 120 C, 0 pF). enea = NOR(enb, bdead) keeps that switch on until vbn is up.
* bdead: pulled up by four W=0.42 L=20 pfets in series (gates on VSS, ~0.1 pF of channel that
* couples it to VBAT in a fast ramp); pulled down by two vbn units (2 Ib) once the bias runs. No
* current in shutdown (vbn at 0, bdead at VBAT). Costs 0.1 / 0.5 uA of iq at 2.1 / 3.6 V (tt). With
* the gates on vcn (as the start-up's pull-up) it cost 0.2 uA less, but bdead fell with vcn during
* a 1 us supply ramp and VOUT peaked at 1.96 V (powerup, ff, 120 C, 0 pF).
XMDA1 bd1 VSS VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDA2 bd2 VSS bd1  VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDA3 bd3 VSS bd2  VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDA4 bdead VSS bd3 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDB1 bdead vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMDB2 bdead vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* NOR(enb, bdead), minimum logic sizes: drives only the amplifier's four switch gates.
XMEA1 ea1  bdead VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEA2 enea enb   ea1  VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEA3 enea bdead VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEA4 enea enb   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Bypass once power-good has released (qrst low, qa high): R's 4kT x 1.9 MOhm = 177 nV/rtHz
* would exceed the amplifier's 150 nV/rtHz input budget at 10 kHz. Transmission gate: the nfet
* alone has 0.9 V of gate drive at 2.1 V; the pfet (own n-well on VREF, no body effect) has 1.2 V
* at any VBAT. W = 16 / 32: 0.25 kOhm at tt, 3.0 V; 3.3 kOhm at ss, -40 C, 2.1 V; 0.2 kOhm at
* ff, 120 C, 3.6 V (bias_softstart_tb), 7 nV/rtHz at most beside VREF's own 10 kOhm (13 nV/rtHz);
* W = 4 / 8 left 1 to 13 kOhm. The charge of the closing gate and the last 1 % of the ramp make a
* step of about 12 mV at VOUT, inside the start band.
* qrst rising again later (FB dipping on a load step) only opens the bypass: vrs stays at VREF.
XMSB1 VREF qa   vrs VSS  sky130_fd_pr__nfet_g5v0d10v5 W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16
XMSB2 VREF qrst vrs VREF sky130_fd_pr__pfet_g5v0d10v5 W=32 L=0.5 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48

.ends erdlo_bias
