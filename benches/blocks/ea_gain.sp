* erdlo_ea block bench: amplifier DC gain at its regulator operating point
*
* Run as ea_loop.sp (three levels below the project root, kit.spice there). Same fixture as
* ea_loop.sp (EA, erdlo_pass, erdlo_div with the proposed Cb, VREF through 10 kOhm, Ib = 1 uA
* into the bias replicas).
* The loop is closed at DC through Lbrk (divider tap fbd to the EA's FB pin), so the operating
* point is the regulator's; at 1 mHz Lbrk opens the loop and Cinj drives FB, while OUT stays
* loaded by the pass gate and VOUT moves freely (Cc and Cgd act as they do in the loop).
* gain_db = |v(OUT)/v(FB)| at 1 mHz, printed at 0, 0.1 and 20 mA.

.param vdd=3.0
.include kit.spice
.include ../../../cells/erdlo_ea.spice
.include ../../../cells/erdlo_pass.spice
.include ../../../cells/erdlo_div.spice
.param ib=1u cb=6p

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
Xdiv vout fbd 0 erdlo_div
* Cb: proposed addition to erdlo_div (MIM, FB to VSS), see ea_loop.sp
Cb fbd 0 {cb}
* DC loop closure, AC drive
Lbrk fbd fb 1e12
Cinj fb inj 1
Vinj inj 0 dc 0 ac 1
Iload vout 0 0
Cl vout 0 50p

.control
set num_threads=1
foreach il 0 1e-4 2e-2
  alter @iload[dc]=$il
  ac lin 1 1e-3 1e-3
  let gain_db = db(v(vga)/v(fb))
  echo "load_a = $il"
  print gain_db
  destroy
end
.endc
.end
