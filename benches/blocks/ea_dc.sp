* erdlo_ea block bench: DC operating point in the regulator loop
*
* Run as ea_loop.sp (three levels below the project root, kit.spice there). Same fixture as
* ea_loop.sp (EA, erdlo_pass, erdlo_div, VREF 1.2 V through 10 kOhm, Ib = 1 uA into the bias
* replicas); the EA's supply pin is fed through Vea so that its own current is seen.
* Prints, at 0, 0.1 and 20 mA: vout_v, offset_mv (VOUT - 1.5 VREF, systematic: no mismatch here),
* vg_v (the pass gate), iea_ua (the amplifier's supply current, pull-down path included),
* ipd_na (the R5 pull-down path's idle current on OUT), vf2_v (output-side folding node),
* ims_ua (the pull-down sensor MS's idle current, which the 2 uA dead-zone sink must swallow) and
* vdq_mv (the dead-zone node: a few mV while the sensor's idle stays inside the dead zone).
* Then, at no load: vg_max_v and ipass_max_ua, the amplifier's highest output (VOUT held at
* ~1.91 V through Rhold, so FB stays above VREF) and the pass current there (design review R4);
* and the shutdown state (ena = 0, Ib = 0 so the replicas sit at their off levels): iea_off_na,
* vg_off_v.

.param vdd=3.0
.include kit.spice
.include ../../../cells/erdlo_ea.spice
.include ../../../cells/erdlo_pass.spice
.include ../../../cells/erdlo_div.spice
.param ib=1u

Vbat vbat 0 {vdd}
Vea vbat vbat_ea 0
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

Xea vbat_ea 0 vref fb vga vout vbn vbp vcp vcn ena erdlo_ea
Cw_vga vga 0 30f
Rw_vg vga vg_p 30
Cw_vg vg_p 0 200f
Xpass vbat vg_p vout erdlo_pass
Xdiv vout fb 0 erdlo_div
Iload vout 0 0
* holds VOUT above its set point for the vg_max_v run only (1 TOhm otherwise)
Vhold hold 0 1.95
Rhold hold vout 1e12

.control
set num_threads=1
save v(vout) v(vga) v(vref) v(xea.f2) v(xea.dq) i(vea) i(vbat) i(vhold) @m.xea.xmo.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xea.xms.msky130_fd_pr__pfet_g5v0d10v5[id]
foreach il 0 1e-4 2e-2
  alter @iload[dc]=$il
  op
  let vout_v = v(vout)
  let offset_mv = 1000*(v(vout) - 1.5*v(vref))
  let vg_v = v(vga)
  let iea_ua = 1e6*i(vea)
  let ipd_na = 1e9*@m.xea.xmo.msky130_fd_pr__nfet_g5v0d10v5[id]
  let vf2_v = v(xea.f2)
  let ims_ua = 1e6*@m.xea.xms.msky130_fd_pr__pfet_g5v0d10v5[id]
  let vdq_mv = 1000*v(xea.dq)
  echo "load_a = $il"
  print vout_v offset_mv vg_v iea_ua ipd_na vf2_v ims_ua vdq_mv
end
alter @iload[dc]=0
alter rhold 10k
op
let vg_max_v = v(vga)
* pass current = supply current less the amplifier's and the four 1 uA replica branches
let ipass_max_ua = 1e6*(-i(vbat) - i(vea)) - 4*1e6*@ibn[dc]
print vg_max_v ipass_max_ua
alter rhold 1e12
alter @vena[dc]=0
alter @ibn[dc]=0
alter @ibp[dc]=0
alter @icn[dc]=0
alter @icp[dc]=0
op
let iea_off_na = 1e9*i(vea)
let vg_off_v = v(vga)
print iea_off_na vg_off_v
.endc
.end
