.subckt erdlo_sink VOUT VSS vqfg enb qrst ena

* SINK DEVICE
* four replica fingers, L = 0.5
* Its idle (11 to 27 uA over the corners, 17.0 at tt) is the regulator's minimum load, and its gm
* through Cs damps the output pole at light load. One finger less costs about 6 deg of phase
* margin at no load and 0.1 V more of VOUT's peak on a 1 us supply ramp.
XMs   VOUT g    VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 W=400 L=0.5 nf=4 ad=58 as=58 pd=401.16 ps=401.16

* COUPLING CAPACITOR
* 5 pF, 9x the gate
* top plate on g
XCs   g    VOUT sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* PSEUDO-RESISTOR
* back-to-back nfet diodes
* nfets, because a pfet's p+/n-well diode would clamp g on a 1.2 V rise
* shared drain, least leakage on g
XMa   g    g    pm   VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb   vqfg vqfg pm   VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET SWITCH
* The reset reaches g through Rs = 300 kOhm (Cs x Rs = 1.5 us), so that g still follows VOUT at
* the loop's crossing while qrst is high. A direct switch took the sink's damping away.
XRs   g    gs   VSS sky130_fd_pr__res_high_po w=0.35 l=300
* minimum width, least leakage
XMsw  gs   qrst vqfg VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DC PATH
* The pseudo-resistor passes only femtoamperes near zero bias, so Rdc holds g at vqfg after qrst
* falls. It is a resistor, because while VBAT is below about 1.9 V (a slow ramp at ss, -40 C) the
* reset switch and any device gated from VBAT are nearly off, and g followed VOUT up.
* The cell's ena pin is not used inside.
* 2 MOhm, Cs x Rdc = 10 us: g keeps a VOUT step's rise for a few us
XRdc  g    vqfg VSS sky130_fd_pr__res_high_po w=0.35 l=2150

* SHUTDOWN PULL-DOWN
* weak pull-down, W/L = 1/4
XMpd  VOUT enb  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends erdlo_sink
