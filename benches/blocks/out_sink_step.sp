erdlo_sink: idle current and sink current on VOUT steps
* Run from build/blocks/CORNER/, where kit.spice sets the corner, temperature and vdd (make blocks).
.include kit.spice
.include ../../../cells/erdlo_sink.spice

* SOURCES
* vqfg from 2 Ib into the replica
Iq   0 vqfg 2u
XMr  vqfg vqfg 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=100 L=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58
* qrst falls at 1 us
Vq   qrst 0 pwl(0 {vdd} 1u {vdd} 1.1u 0)
Venb enb  0 0
Vena ena  0 {vdd}
* steps of 0.2, 0.3 and 0.5 V, then a ramp to 3.6 V for the rise at 20 mA
Vsrc src  0 pwl(0 1.8  5u 1.8  5.1u 2.0  8u 2.0  8.1u 1.8
+                     12u 1.8 12.1u 2.1 15u 2.1 15.1u 1.8
+                     19u 1.8 19.1u 2.3 22u 2.3 22.1u 1.8
+                     26u 1.8 34u 3.6 34.1u 1.8)
Rsrc src vout 1

* BLOCK
xdut vout 0 vqfg enb qrst ena erdlo_sink

.control
set num_threads=1
save v(vout) v(xdut.g) v(vqfg) i(vsrc)
tran 5n 36u
let isnk = -i(vsrc)
let dg = v(xdut.g) - v(vqfg)
* idle, peaks, and the gate's coupling
meas tran idle    avg isnk from=3.5u to=4.5u
meas tran i02     max isnk from=5u  to=8u
meas tran i03     max isnk from=12u to=15u
meas tran i05     max isnk from=19u to=22u
meas tran idle2   avg isnk from=24.5u to=25.5u
meas tran g0      avg v(xdut.g) from=3.5u to=4.5u
meas tran g02     avg v(xdut.g) from=7u to=8u
meas tran dgq     avg dg from=3.5u to=4.5u
meas tran vo20    find v(vout) when isnk=20m rise=1 from=26u
meas tran vg20    find v(xdut.g) when isnk=20m rise=1 from=26u
let idle_ua     = idle*1e6
let ipk_02_ma   = i02*1e3
let ipk_03_ma   = i03*1e3
let ipk_05_ma   = i05*1e3
let k_02        = (g02-g0)/0.2
let dvout_20ma_v = vo20-1.8
let k_20ma      = (vg20-g0)/(vo20-1.8)
let idle_end_ua = idle2*1e6
let dg_qrst_mv  = dgq*1e3
echo "idle_ua = $&idle_ua"
echo "ipk_02_ma = $&ipk_02_ma"
echo "ipk_03_ma = $&ipk_03_ma"
echo "ipk_05_ma = $&ipk_05_ma"
echo "k_02 = $&k_02"
echo "dvout_20ma_v = $&dvout_20ma_v"
echo "k_20ma = $&k_20ma"
echo "idle_end_ua = $&idle_end_ua"
echo "dg_qrst_mv = $&dg_qrst_mv"
.endc
.end
