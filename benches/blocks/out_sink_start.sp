erdlo_sink: start with the gate reset, and without it
* Run from build/blocks/CORNER/, where kit.spice sets the corner, temperature and vdd (make blocks).
.include kit.spice
.include ../../../cells/erdlo_sink.spice

* SOURCES
* vqfg from 2 Ib into the replica
Iq   0 vqfg 2u
XMr  vqfg vqfg 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=100 L=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
* enabled at 1 us, qrst falls at 20 us
Venb enb  0 pwl(0 {vdd} 1u {vdd} 1.1u 0)
Vena ena  0 pwl(0 0 1u 0 1.1u {vdd})
Vq   qrst 0 pwl(0 {vdd} 20u {vdd} 20.1u 0)
* VOUT ramps to 1.8 V from 2 to 12 us
Vsrc src  0 pwl(0 0 2u 0 12u 1.8)
Rsrc src  vout 1

* BLOCK
xdut vout 0 vqfg enb qrst ena erdlo_sink

* COPY WITHOUT RESET
* qrst held low throughout, so the gate keeps the start's charge unless its DC path removes it
Iq2  0 vqfg2 2u
XMr2 vqfg2 vqfg2 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=100 L=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
Vsrc2 src2 0 pwl(0 0 2u 0 12u 1.8)
Rsrc2 src2 vout2 1
xnr  vout2 0 vqfg2 enb 0 ena erdlo_sink

.control
set num_threads=1
save v(vout) v(xdut.g) v(vqfg) i(vsrc) i(vsrc2)
tran 5n 42u
let isnk = -i(vsrc)
let dg   = v(xdut.g) - v(vqfg)
* peak during the ramp, vqfg's rise, g against vqfg before the qrst fall
meas tran ipk   max isnk from=2u to=20u
meas tran vq0   avg v(vqfg) from=1.5u to=1.9u
meas tran vqmax max v(vqfg) from=2u to=20u
meas tran dge   avg dg from=19u to=19.9u
* idle 20 us after the qrst fall
meas tran idle  avg isnk from=39.5u to=40.5u
let inr = -i(vsrc2)
meas tran idnr  avg inr from=39.5u to=40.5u
let ipk_ramp_ua     = ipk*1e6
let dvqfg_max_mv    = (vqmax-vq0)*1e3
let dg_end_mv       = dge*1e3
let idle_ua         = idle*1e6
let idle_noreset_ma = idnr*1e3
echo "ipk_ramp_ua = $&ipk_ramp_ua"
echo "dvqfg_max_mv = $&dvqfg_max_mv"
echo "dg_end_mv = $&dg_end_mv"
echo "idle_ua = $&idle_ua"
echo "idle_noreset_ma = $&idle_noreset_ma"
.endc
.end
