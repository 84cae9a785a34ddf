.subckt erdlo_bias VBAT VSS EN FB VREF vbn vbp vcp vcn vqfg ena enb qrst vrs enea

* CORE, RESISTOR BRANCH
* vbp unit, strong inversion
* vbp from the cascode drain
XMPb pb1 vbp VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS cascode, Vsg near |Vth|
XMPCb vbp vcp pb1 pb1 sky130_fd_pr__pfet_g5v0d10v5 W=32 L=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* NMOS cascode, W/L = 32
XMNCb vbp vcn nb1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=32 L=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* K = 4 vbn units
XMNb nb1 vbn nr VSS sky130_fd_pr__nfet_g5v0d10v5 W=64 L=4 nf=4 ad=9.28 as=9.28 pd=65.16 ps=65.16
* R = 53.6 kOhm, Ib = 1 uA
XR1 nr r1 VSS sky130_fd_pr__res_high_po w=1 l=40
XR2 r1 r2 VSS sky130_fd_pr__res_high_po w=1 l=40
XR3 r2 r3 VSS sky130_fd_pr__res_high_po w=1 l=40
XR4 r3 VSS VSS sky130_fd_pr__res_high_po w=1 l=40

* CORE, VBN BRANCH
* vbp unit copy
XMPa pa1 vbp VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS cascode
XMPCa vbn vcp pa1 pa1 sky130_fd_pr__pfet_g5v0d10v5 W=32 L=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* NMOS cascode
* vbn from the cascode drain
XMNCa vbn vcn na1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=32 L=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* vbn unit, moderate inversion
XMNa na1 vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* VCN REPLICA
* This vbp copy is not cascoded, so vcn depends on vbp alone. Cross-coupled cascode biases
* (vcn waiting for vcp, and vcp for vcn) have a false operating point.
XMP3 vcn vbp VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vcn diode, W/L = 1/4
XMN3 vcn vcn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VCP REPLICA
* vcp diode, W/L = 1/4
XMP4 vcp vcp VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS cascode
XMNC4 vcp vcn n41 VSS sky130_fd_pr__nfet_g5v0d10v5 W=32 L=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* vbn unit copy
XMN4 n41 vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* VQFG REPLICA
* two vbp units, 2 Ib
* 2 Ib sets the sink's idle, which is the regulator's minimum load and grows with temperature.
XMQ1 vqfg vbp VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQ2 vqfg vbp VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one finger like the sink's
XMQD vqfg vqfg VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=100 L=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58

* START-UP
* pull-up enable
XMSE s0 enb VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak pull-up of x
* The pull-up's gates are on vcn, so its drive falls once the bias runs.
XMSL1 s1 vcn s0 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSL2 s2 vcn s1 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSL3 s3 vcn s2 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSL4 s4 vcn s3 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSL5 s5 vcn s4 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSL6 s6 vcn s5 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSL7 s7 vcn s6 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSL8 x vcn s7 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bias detector
XMSD x vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* injection into vbp and vcp
XMSI1 vbp x VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSI2 vcp x VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* x low in shutdown
XMSX x enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* xok = not x
XMXP xok x VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXN xok x VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER-DOWN SWITCHES
* L = 1, low off-leakage
XMDP1 vbp ena VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP2 vcp ena VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN1 vbn enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN2 vcn enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN3 vqfg enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* EN SCHMITT INVERTER
* input stack
XME1 e1 EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XME2 es EN e1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* feedback devices, trips 0.61 to 0.64 and 0.31 to 0.35 x VBAT
XME3 VBAT es e1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XME4 e2 EN VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XME5 es EN e2 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XME6 VSS es e2 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ENABLE BUFFERS
* ena
XMAP ena es VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAN ena es VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* enb
XMBP enb ena VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBN enb ena VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* POWER-GOOD COMPARATOR
* tail, one vbn unit
XMCT ct vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* four units on FB, three on VREF
* The 4:3 ratio in weak inversion puts the trip n UT ln(4/3) below VREF, about 1.2 % at tt, 27 C,
* and the pair's sigma of 1.6 mV is small against it.
XMCF1 nd FB ct VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCF2 nd FB ct VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCF3 nd FB ct VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCF4 nd FB ct VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCR1 no VREF ct VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCR2 no VREF ct VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCR3 no VREF ct VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mirror load
XMCL1 nd nd VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCL2 no nd VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* second stage
XMC2P o2 no VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2N o2 vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* o2 high in shutdown
* With the tail off, XMCR1 to XMCR3 (gates on VREF) tie no to ct, which leaks low, so XMC2P is on.
* o2 is held at VBAT, where XMC2P carries nothing and cmp reads not good when EN rises.
XMC2D o2 ena VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cmp = not o2
XMKP cmp o2 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKN cmp o2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pgb = NAND(cmp, ena, xok)
XMGP1 pgb cmp VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGP2 pgb ena VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGP3 pgb xok VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGN1 pgb cmp g1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGN2 g1 ena g2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGN3 g2 xok VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RELEASE TIMER
* The release comes about 4.3 us after FB is good (RC = 3.7 us to the Schmitt's upper trip).
* charge switch
XMTP tr pgb VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* R = 0.96 MOhm
XRT1 tr t1 VSS sky130_fd_pr__res_high_po w=0.35 l=137
XRT2 t1 t2 VSS sky130_fd_pr__res_high_po w=0.35 l=137
XRT3 t2 t3 VSS sky130_fd_pr__res_high_po w=0.35 l=137
XRT4 t3 t4 VSS sky130_fd_pr__res_high_po w=0.35 l=137
XRT5 t4 t5 VSS sky130_fd_pr__res_high_po w=0.35 l=137
XRT6 t5 t6 VSS sky130_fd_pr__res_high_po w=0.35 l=137
XRT7 t6 tn VSS sky130_fd_pr__res_high_po w=0.35 l=137
* C = 3.9 pF
XCT1 tn VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCT2 tn VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCT3 tn VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCT4 tn VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* fast reset
XMTN tn pgb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TIMER SCHMITT INVERTER
* same sizes as EN Schmitt
XMH1 h1 tn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH2 hs tn h1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH3 VBAT hs h1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH4 h2 tn VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH5 hs tn h2 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH6 VSS hs h2 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* qrst buffer
XMQAP qa hs VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQAN qa hs VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQBP qrst qa VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQBN qrst qa VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SOFT-START OF VRS
* vrs follows VREF through R x C once the bias runs. The input pair wakes only near its threshold,
* so the loop captures VOUT low and then tracks the ramp. Without it VOUT overshot to 2 to 3.3 V
* at every start, because FB lags VOUT through erdlo_div's Cb.
* series cut, own n-well on VREF
XMSS1 rs0 enb VREF VREF sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* R = 1.93 MOhm, RC = 9.6 us
* A shorter RC makes VOUT overshoot when cold.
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
* C = 5.0 pF
XCS vrs VSS sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
* empties C in shutdown
XMSS2 vrs enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Holds vrs at 0 V until the bias runs, because VREF may be up before VBAT.
XMSS3 vrs bdead VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ENEA, THE AMPLIFIER'S ENABLE
* enea = NOR(enb, bdead) holds the pass gate at VBAT until vbn is up. In a 1 us supply ramp the
* gate otherwise lagged VBAT before the bias had started, and VOUT followed VBAT.
* bdead pull-up
* The pull-up's gates are on VSS, not vcn, because bdead must not fall with vcn in a fast ramp.
XMDA1 bd1 VSS VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDA2 bd2 VSS bd1  VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDA3 bd3 VSS bd2  VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDA4 bdead VSS bd3 VBAT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bdead pull-down, two vbn units
XMDB1 bdead vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMDB2 bdead vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* NOR, minimum sizes
XMEA1 ea1  bdead VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEA2 enea enb   ea1  VBAT sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMEA3 enea bdead VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEA4 enea enb   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VRS BYPASS
* A transmission gate ties vrs to VREF once power-good has released, because R's thermal noise
* (177 nV/rtHz) would exceed the amplifier's input budget. qrst rising later only opens it.
* at most 3.3 kOhm, pfet well on VREF
XMSB1 VREF qa   vrs VSS  sky130_fd_pr__nfet_g5v0d10v5 W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16
XMSB2 VREF qrst vrs VREF sky130_fd_pr__pfet_g5v0d10v5 W=32 L=0.5 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48

.ends erdlo_bias
