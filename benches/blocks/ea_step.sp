* erdlo_ea block bench: load steps 0.1 -> 20 -> 0.1 mA with 100 ns edges, no sink
*
* Run as ea_loop.sp (three levels below the project root, kit.spice there, with the corner's
* .lib, .param vdd and .temp). Same fixture as ea_loop.sp (EA, erdlo_pass, erdlo_div, which
* carries Cb = 6 pF itself, VREF 1.2 V through 10 kOhm, Ib = 1 uA into the bias replicas).
* erdlo_sink is not in: the 20 -> 0.1 mA overshoot is the amplifier's and the pass device's alone.
* Up-step at 2 us, 20 us plateau, down-step at 22 us, 20 us plateau; run at 0 and 50 pF.
* Prints undershoot_mv, t_rec_up_us, overshoot_mv, t_rec_dn_us (edge start to the last entry
* within 18 mV of the value at the plateau's end) and ipd_peak_ua, the peak current of the R5
* pull-down path (MO) on OUT, and ipd_idle_na, its current on OUT before the up step.

.param vdd=3.0
.include kit.spice
.include ../../../cells/erdlo_ea.spice
.include ../../../cells/erdlo_pass.spice
.include ../../../cells/erdlo_div.spice
.param ib=1u cb=0

Vbat vbat 0 {vdd}
* bias emulation: the interface's replica devices fed by ideal Ib
Ibn vbat vbn {ib}
XRbn vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Ibp vbp 0 {ib}
XRbp vbp vbp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Icn vbat vcn {ib}
XRcn vcn vcn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Icp vcp 0 {ib}
XRcp vcp vcp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vena ena 0 {vdd}
Vref ref 0 1.2
Rref ref vref 10k

Xea vbat 0 vref fb vga vout vbn vbp vcp vcn ena erdlo_ea
Cw_vga vga 0 30f
Rw_vg vga vg_p 30
Cw_vg vg_p 0 200f
Xpass vbat vg_p vout erdlo_pass
Xdiv vout fb 0 erdlo_div
* extra FB-to-VSS capacitance beyond erdlo_div's own Cb (none by default)
Cb fb 0 {cb}
Iload vout 0 dc 1e-4 pwl(0 1e-4 2u 1e-4 2.1u 2e-2 22u 2e-2 22.1u 1e-4 42u 1e-4)
Cl vout 0 1e-18

.control
set num_threads=1
save v(vout) v(vga) @m.xea.xmo.msky130_fd_pr__nfet_g5v0d10v5[id]
foreach c 1e-18 50e-12
  alter cl $c
  tran 2n 42u 0 5n
  let vo = v(vout)
  let ipd = @m.xea.xmo.msky130_fd_pr__nfet_g5v0d10v5[id]
  meas tran v0 find vo at=1.99u
  meas tran v1 find vo at=21.99u
  meas tran v2 find vo at=41.99u
  meas tran vmin1 min vo from=2u to=22u
  meas tran vmax2 max vo from=22u to=42u
  meas tran ipk max ipd from=2u to=22u
  meas tran ipi avg ipd from=1u to=1.99u
  let undershoot_mv = 1000*(v0 - vmin1)
  let overshoot_mv = 1000*(vmax2 - v2)
  let ipd_peak_ua = 1e6*ipk
  let ipd_idle_na = 1e9*ipi
  * last entry into the +/-18 mV band: last crossing of either edge (a missed meas keeps the
  * preset edge time, which means the band was never left)
  let hi1 = v1 + 0.018
  let lo1 = v1 - 0.018
  let hi2 = v2 + 0.018
  let lo2 = v2 - 0.018
  let ta = 2u
  let tb = 2u
  let tc = 22u
  let td = 22u
  meas tran ta when vo=hi1 cross=last from=2u to=22u
  meas tran tb when vo=lo1 cross=last from=2u to=22u
  meas tran tc when vo=hi2 cross=last from=22u to=42u
  meas tran td when vo=lo2 cross=last from=22u to=42u
  let t_rec_up_us = 1e6*(vecmax(ta) - 2u)
  let t_rec_dn_us = 1e6*(vecmax(tc) - 22u)
  if tb > ta
    let t_rec_up_us = 1e6*(tb - 2u)
  end
  if td > tc
    let t_rec_dn_us = 1e6*(td - 22u)
  end
  echo "cl_f = $c"
  print undershoot_mv t_rec_up_us overshoot_mv t_rec_dn_us ipd_peak_ua ipd_idle_na
  destroy
end
.endc
.end
