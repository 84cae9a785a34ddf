erdlo_sink block bench: start with the gate reset (design review R2)
* The corner (models, temperature, vdd = VBAT) comes from kit.spice in the run folder.
* vqfg: an ideal 2 uA source (2 Ib) into the W=100 L=0.5 diode replica (the bias block's output).
* enb falls at 1 us; VOUT is driven through 1 ohm from 0 V, ramps to 1.8 V from 2 to 12 us while
* qrst is high; qrst falls at 20 us (100 ns edges). A second copy (xnr, own source and replica)
* has qrst held low from the start, the case R2 warns of: its gate keeps the start's charge.
* Prints: ipk_ramp_ua (largest sink current during the ramp, 2 to 20 us), dvqfg_max_mv (largest
* rise of vqfg as the reset switch passes Cs x dVOUT/dt into the replica), dg_end_mv (g - vqfg
* just before the qrst fall), idle_ua (I(VOUT) averaged 39.5 to 40.5 us, 20 us after the qrst
* fall; must be near the step bench's idle), idle_noreset_ma (the copy without reset, same time).
.include kit.spice
.include ../../../cells/erdlo_sink.spice

Iq   0 vqfg 2u
XMr  vqfg vqfg 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=100 L=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
Venb enb  0 pwl(0 {vdd} 1u {vdd} 1.1u 0)
Vena ena  0 pwl(0 0 1u 0 1.1u {vdd})
Vq   qrst 0 pwl(0 {vdd} 20u {vdd} 20.1u 0)
Vsrc src  0 pwl(0 0 2u 0 12u 1.8)
Rsrc src  vout 1
xdut vout 0 vqfg enb qrst ena erdlo_sink

* the same start without the reset (qrst low throughout)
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
meas tran ipk   max isnk from=2u to=20u
meas tran vq0   avg v(vqfg) from=1.5u to=1.9u
meas tran vqmax max v(vqfg) from=2u to=20u
meas tran dge   avg dg from=19u to=19.9u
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
