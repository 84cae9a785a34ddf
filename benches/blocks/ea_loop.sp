* erdlo_ea block bench: regulator loop gain broken at VG (Middlebrook double injection)
*
* Run from a folder three levels below the project root (build/run/ea/) with kit.spice there:
* the kit's .lib section of the corner and, for ss and ff, its .param vdd and .temp, e.g.
*   .lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss / .param vdd=2.1 / .temp -40
* (vdd defaults to 3.0 V and temp to 27 C, so make blocks' tt kit.spice works as it is).
*
* DUT: erdlo_ea + erdlo_pass + erdlo_div (with its Cff = 1 pF and Cb = 6 pF from FB to VSS)
* + VREF 1.2 V through 10 kOhm + load current + {cl} + the top level's gate-line wire
* load. Bias is emulated: ideal Ib = 1 uA into each replica device of the bias interface.
* The loop is cut between the EA output (vga) and the pass gate line (vgb): a 0 V source vz in
* series and a current source iz into vgb. T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(vga)/v(vgb)
* with vz = 1, Ti = -i_ab/(i_ab + iz) with iz = 1, i_ab = -i(vz).
* Prints loopgain_db (at 10 Hz), ugf_hz and pm_deg at 0.1, 1 and 20 mA, each with 0 and 50 pF.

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
* reference through its 10 kOhm
Vref ref 0 1.2
Rref ref vref 10k

Xea vbat 0 vref fb vga vout vbn vbp vcp vcn ena erdlo_ea
* loop break at VG
Vz vgb vga dc 0 ac 1
Iz 0 vgb dc 0 ac 0
* gate line wire load as estimated at the top level (cells/erdlo.spice)
Cw_vga vga 0 30f
Rw_vg vgb vg_p 30
Cw_vg vg_p 0 200f
* pass device
Xpass vbat vg_p vout erdlo_pass
* divider, load
Xdiv vout fb 0 erdlo_div
* extra FB-to-VSS capacitance beyond erdlo_div's own Cb = 6 pF (none by default; the divider
* carries Cb since it was adopted, and a 6 pF default here counted it twice)
Cb fb 0 {cb}
Iload vout 0 1e-4
Cl vout 0 1p

.control
set num_threads=1
set loads = ( 1e-4 1e-3 2e-2 )
set caps = ( 1e-18 50e-12 )
foreach c $caps
  foreach il $loads
    alter @iload[dc]=$il
    alter cl $c
    alter @vz[acmag]=1
    alter @iz[acmag]=0
    ac dec 20 10 1e9
    let tv = -v(vga)/v(vgb)
    set pv = $curplot
    alter @vz[acmag]=0
    alter @iz[acmag]=1
    ac dec 20 10 1e9
    let ti = i(vz)/(1 - i(vz))
    let tvv = {$pv}.tv
    let t = (tvv*ti - 1)/(tvv + ti + 2)
    let tdb = db(t)
    let tph = 180/PI*cph(t)
    let t0 = tdb[0]
    meas ac ugfm when tdb=0
    meas ac phum find tph at=ugfm
    let pm = 180 + phum
    echo "load_a = $il cl_f = $c loopgain_db = $&t0 ugf_hz = $&ugfm pm_deg = $&pm"
    destroy $pv
    destroy
  end
end
.endc
.end
