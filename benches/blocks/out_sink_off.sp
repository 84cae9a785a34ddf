erdlo_sink: shutdown pull-down empties 50 pF
* Run from build/blocks/CORNER/, where kit.spice sets the corner, temperature and vdd (make blocks).
.include kit.spice
.include ../../../cells/erdlo_sink.spice

* SOURCES
* A bench switch holds VOUT at 1.8 V until 5 us, then opens, and vqfg is pulled to VSS, as
* erdlo_bias does in shutdown.
.model swm sw vt=0.5 vh=0.1 ron=1 roff=1e12
Vctl ctl  0 pwl(0 1 5u 1 5.01u 0)
Vctn ctn  0 pwl(0 0 5u 0 5.01u 1)
* vqfg from 2 Ib into the replica
Iq   0 vqfg pwl(0 2u 5u 2u 5.1u 0)
XMr  vqfg vqfg 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=100 L=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
Sq   vqfg 0 ctn 0 swm
* shutdown at 5 us, 100 ns edges
Venb enb  0 pwl(0 0 5u 0 5.1u {vdd})
Vq   qrst 0 pwl(0 0 5u 0 5.1u {vdd})
Vena ena  0 pwl(0 {vdd} 5u {vdd} 5.1u 0)
* regulator stand-in
Vsrc src  0 1.8
Sout src  vout ctl 0 swm

* LOAD
Cl   vout 0 50p

* BLOCK
xdut vout 0 vqfg enb qrst ena erdlo_sink

.control
set num_threads=1
save v(vout) v(xdut.g)
tran 10n 60u
* VOUT to 10 %, and the lowest gate voltage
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
