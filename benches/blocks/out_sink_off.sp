erdlo_sink block bench: shutdown pull-down empties 50 pF
* The corner (models, temperature, vdd = VBAT) comes from kit.spice in the run folder.
* Enabled until 5 us: vqfg from an ideal 2 uA source (2 Ib) into the W=100 L=0.5 replica, qrst = enb = 0,
* VOUT held at 1.8 V through a bench switch (the regulator). At 5 us the switch opens, enb and
* qrst rise to vdd (100 ns edges), the 2 uA stops and a bench switch pulls vqfg to VSS, as
* erdlo_bias does in shutdown. VOUT carries 50 pF and nothing else of the regulator.
* Prints: t_off_us (from 5 us to VOUT below 0.18 V, 10 %), vout_50us_mv (VOUT 50 us after the
* edge), g_min_mv (lowest gate voltage of the sink: how far Cs drags g below VSS).
.include kit.spice
.include ../../../cells/erdlo_sink.spice

.model swm sw vt=0.5 vh=0.1 ron=1 roff=1e12
Vctl ctl  0 pwl(0 1 5u 1 5.01u 0)
Vctn ctn  0 pwl(0 0 5u 0 5.01u 1)
Iq   0 vqfg pwl(0 2u 5u 2u 5.1u 0)
XMr  vqfg vqfg 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=100 L=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
Sq   vqfg 0 ctn 0 swm
Venb enb  0 pwl(0 0 5u 0 5.1u {vdd})
Vq   qrst 0 pwl(0 0 5u 0 5.1u {vdd})
Vena ena  0 pwl(0 {vdd} 5u {vdd} 5.1u 0)
Vsrc src  0 1.8
Sout src  vout ctl 0 swm
Cl   vout 0 50p
xdut vout 0 vqfg enb qrst ena erdlo_sink

.control
set num_threads=1
save v(vout) v(xdut.g)
tran 10n 60u
meas tran tx   when v(vout)=0.18 fall=1
meas tran v50  find v(vout) at=55u
meas tran gmin min v(xdut.g)
let t_off_us     = (tx-5u)*1e6
let vout_50us_mv = v50*1e3
let g_min_mv     = gmin*1e3
echo "t_off_us = $&t_off_us"
echo "vout_50us_mv = $&vout_50us_mv"
echo "g_min_mv = $&g_min_mv"
.endc
.end
