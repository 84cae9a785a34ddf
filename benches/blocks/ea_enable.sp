* erdlo_ea block bench: enable, shutdown and re-enable in the regulator loop (transient)
*
* Run as ea_loop.sp (three levels below the project root, kit.spice there). Same fixture as
* ea_loop.sp (EA, erdlo_pass, erdlo_div with its Cb, VREF 1.2 V through 10 kOhm) with
* 0.1 mA and 50 pF of load.
* The bias block is emulated as it behaves on EN: each replica's Ib ramps 0 -> 1 uA in 2 us and
* ena follows at 3 us with a 20 ns edge; off at 40 us (Ib and ena drop), Ib again from 60 us and
* ena at 63 us, so a start from the state that the first run left behind is seen too.
* Prints for each start t_start_us (ena edge to the last entry into 1.8 V +/- 2%), vout_pk_v
* (highest VOUT after the edge) and vout_end_v; vg_off_v (OUT while disabled). The shutdown
* current is ea_dc.sp's (there the replicas sit at their off levels; here they only float down).

.param vdd=3.0
.include kit.spice
.include ../../../cells/erdlo_ea.spice
.include ../../../cells/erdlo_pass.spice
.include ../../../cells/erdlo_div.spice
.param ib=1u cb=0

Vbat vbat 0 {vdd}
* bias emulation on EN: Ib ramps with EN, replicas as in the interface
Ibn vbat vbn dc 0 pwl(0 0 1u 0 3u {ib} 40u {ib} 40.1u 0 60u 0 62u {ib})
XRbn vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Ibp vbp 0 dc 0 pwl(0 0 1u 0 3u {ib} 40u {ib} 40.1u 0 60u 0 62u {ib})
XRbp vbp vbp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Icn vbat vcn dc 0 pwl(0 0 1u 0 3u {ib} 40u {ib} 40.1u 0 60u 0 62u {ib})
XRcn vcn vcn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Icp vcp 0 dc 0 pwl(0 0 1u 0 3u {ib} 40u {ib} 40.1u 0 60u 0 62u {ib})
XRcp vcp vcp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vena ena 0 dc 0 pwl(0 0 3u 0 3.02u {vdd} 40u {vdd} 40.02u 0 63u 0 63.02u {vdd})
Vref ref 0 1.2
Rref ref vref 10k

Xea vbat 0 vref fb vga vout vbn vbp vcp vcn ena erdlo_ea
Cw_vga vga 0 30f
Rw_vg vga vg_p 30
Cw_vg vg_p 0 200f
Xpass vbat vg_p vout erdlo_pass
Xdiv vout fb 0 erdlo_div
* extra FB-to-VSS capacitance beyond erdlo_div's own Cb = 6 pF (none by default; this bench added
* 6 pF here before Cb moved into erdlo_div, so its earlier figures saw 12 pF)
Cb fb 0 {cb}
* load: 0.1 mA while the regulator is on (a resistor, so that VOUT can fall to 0 when off)
Rload vout 0 18k
Cl vout 0 50p

.control
set num_threads=1
save v(vout) v(vga)
tran 5n 100u 0 20n uic
let vo = v(vout)
let hi = 1.836
let lo = 1.764
meas tran pk1 max vo from=3u to=40u
meas tran pk2 max vo from=63u to=100u
meas tran e1 find vo at=39.9u
meas tran e2 find vo at=99.9u
meas tran goff find v(vga) at=59.9u
* last entry into the band (a missed meas keeps the preset edge time)
let a1 = 3u
let b1 = 3u
let a2 = 63u
let b2 = 63u
meas tran a1 when vo=hi cross=last from=3u to=40u
meas tran b1 when vo=lo cross=last from=3u to=40u
meas tran a2 when vo=hi cross=last from=63u to=100u
meas tran b2 when vo=lo cross=last from=63u to=100u
let t_start1_us = 1e6*(a1 - 3u)
if b1 > a1
  let t_start1_us = 1e6*(b1 - 3u)
end
let t_start2_us = 1e6*(a2 - 63u)
if b2 > a2
  let t_start2_us = 1e6*(b2 - 63u)
end
let vout_pk1_v = pk1
let vout_pk2_v = pk2
let vout_end1_v = e1
let vout_end2_v = e2
let vg_off_v = goff
print t_start1_us vout_pk1_v vout_end1_v t_start2_us vout_pk2_v vout_end2_v vg_off_v
.endc
.end
