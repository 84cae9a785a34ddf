* erdlo_sink: quasi-floating-gate discharge sink of erdlo (design review R2, R3).
* Pins: VOUT (regulator output), VSS, vqfg (bias: gate of a diode nfet W=100 L=0.5 at 2 Ib,
* made in erdlo_bias), enb (VBAT when disabled, 0 V when enabled), qrst (VBAT-level, high while
* EN is low and until VOUT regulates, again whenever FB falls below ~0.99 VREF), ena (VBAT when
* enabled, 0 V when disabled).
*
* How it works: the sink Ms idles in weak inversion with its gate g at the DC level of vqfg.
* Cs couples VOUT steps onto g, so an overshoot of VOUT turns Ms on exponentially and empties
* the output. A pseudo-resistor (Ma, Mb) sets g's DC level from vqfg without loading the
* coupling, the switch Msw puts g back on vqfg through Rs while qrst is high, so that the charge a
* start puts on g (VOUT 0 -> 1.8 V through Cs) is not kept (R2), and Mr holds g's DC level at
* vqfg in operation. Mpd empties VOUT in shutdown.
*
* Figures (benches/blocks/out_sink_step.sp, out_sink_start.sp, out_sink_off.sp, vqfg from 2 Ib):
*                               tt 27 C 3.0 V   ss -40 C 2.1 V   ff 120 C 3.6 V
*   idle at 1.8 V                 16.4 uA         14.8 uA          18.8 uA
*   peak on +0.2 / 0.3 / 0.5 V    0.44/1.05/5.04  0.86/2.91/10.3   0.25/0.55/2.80 mA
*   coupling 2 to 3 us into +0.2 V  0.53          0.89             0.47
*   idle 20 us after a reset start 16.4 uA        15.4 uA          18.9 uA
*   shutdown, 50 pF to 10 %       3.1 us          5.3 us           3.3 us
*   lowest g in shutdown          -493 mV         -364 mV          -446 mV
* The idle is the regulator's minimum load (iq at tt 39.1 to 40.1 uA, sign-off run at 27ccee6): its gm
* through Cs damps the output pole with no load (light_load.sp). Mr1/Mr2 take part of the
* coupling back within microseconds at tt and ff (VBAT on their gates), and Rs lets g dip below
* VSS when Mpd empties VOUT in shutdown (its junctions clamp it); the load steps still recover in
* 0.15 to 3.09 us with 0.26 to 0.44 V of overshoot over all 24 corners (loadstep, sign-off run
* at 27ccee6). The first cut (Ib/10, switch alone, no DC path) idled at 0.8 to 1.2 uA with
* coupling 0.93 and shutdown g at -11 mV, and let the regulator oscillate at no load with 50 pF
* (doc/failures.md).

.subckt erdlo_sink VOUT VSS vqfg enb qrst ena

* --- Sink --------------------------------------------------------------------------------------
* L = 0.5 um (fastest, most current per gate rise). Width first set for an idle <= 1 uA at tt,
* 27 C, with vqfg at Ib/10 (the idle is now set by vqfg at 2 Ib, 16.4 uA; the width also sets the
* coupling, Cs against the gate capacitance): four 100 um fingers, each a copy of the vqfg replica's W=100 L=0.5, so the ratio is 4
* and the idle 0.4 uA by mirror; at VDS = 1.8 V (the replica sits at VDS = VGS = 0.47 V) DIBL
* lifts it 2.4x, to 0.95 uA (out_sink_step.sp, tt). W = 1000 by the replica ratio alone idled
* at 2.4 uA. Needs a gate rise of 0.76 V (ss, -40 C), 0.91 V (tt) and 1.12 V (ff, 120 C) above
* idle for 20 mA (a DC sweep of the gate, tt and corners): 50 uA/um is strong inversion, not the
* weak-inversion e^9.9 of R3.
XMs   VOUT g    VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 W=400 L=0.5 nf=4 ad=58 as=58 pd=401.16 ps=401.16

* --- Coupling capacitor -------------------------------------------------------------------------
* Cs = 2 fF/um2 x (49.85 + 0.15)^2 um2 = 5.0 pF, about 9x the sink's gate capacitance at 20 mA
* (Cox W L = 0.59 pF plus overlaps): coupling 0.92 over the whole rise to 20 mA and 0.93 at
* idle (out_sink_step.sp, tt); 3 pF gave 0.88 and 8 pF 0.95 over the rise, so 5 pF is where area
* stops paying (2500 um2 of MIM, drawn over the sink). Top plate (c0) on g, so the bottom plate's substrate capacitance sits on VOUT.
XCs   g    VOUT sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* --- Pseudo-resistor, vqfg to g ------------------------------------------------------------------
* Two back-to-back diode-connected nfets (bulk VSS, no well of their own): for either sign of
* g - vqfg one of them conducts as a diode and the other sits at VGS = 0, so g is held at DC
* yet floats for microseconds; nothing clamps g on a rise of 1.2 V (a pfet's p+/n-well diode
* would). Two fingers of 1 um with the drain in the middle: L = 0.5 and half the junction per
* width give the most restoring current per picoampere of junction leakage on g; at 120 C the
* junctions on g set its long-run level 61 mV (ss) and 9 mV (ff) below vqfg (a DC point with
* gmin = 1e-18); with W=1 L=1 devices and a 4 um switch it was 222 mV and 72 mV.
XMa   g    g    pm   VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Mb: the mirror image of Ma, from vqfg to the middle node pm.
XMb   vqfg vqfg pm   VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- Reset switch (R2), through a series resistor -------------------------------------------------
* Rs, res_high_po w = 0.35 um, l = 300 um (about 300 kOhm): while qrst is high, g reaches vqfg
* through Rs, so Cs x Rs = 1.5 us (a 0.1 MHz corner) and g still follows VOUT at the loop's
* 0.5 to 5 MHz crossing. With the switch alone g was tied to vqfg (a few kOhm, 2 MHz corner): a
* start whose ringing dipped FB below the power-good threshold held qrst high, the sink's damping
* vanished and the ringing kept qrst high, a limit cycle of 1.66 to 2.03 V at no load and 50 pF
* (doc/failures.md). 3 tau = 4.5 us, inside qrst's 4 us hold after FB is good plus the start.
XRs   g    gs   VSS sky130_fd_pr__res_high_po w=0.35 l=300
* Msw: minimum width at L = 0.5 (1 um): least junction leakage and charge injection; on at ss,
* -40 C, 2.1 V with VGS = 1.4 V, its resistance small against Rs.
XMsw  gs   qrst vqfg VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- DC path, vqfg to g -------------------------------------------------------------------------
* The back-to-back diodes pass femtoamperes near zero bias, so after qrst falls g kept whatever
* VOUT's last settling put on Cs: -39 mV, 0.66 V below vqfg with the sink off, after a start at
* tt, 3.6 V (iq bench, Rs in place, no DC path). Mr1/Mr2, gates on ena (VBAT), return g to vqfg
* after qrst falls and hold it against leakage. Gated from VOUT (VGS = 1.02 V, below threshold at
* ss, -40 C) one device left g at 1.17 V, 6.8 mA in the sink, after a 1 ms VBAT ramp, where the
* reset switch had not conducted (doc/failures.md). Two in series, minimum width at the longest
* binned L (20 um): tens to hundreds of nS, Cs x R from microseconds (ff, 3.6 V) to tens of
* microseconds (ss, -40 C, 2.1 V).
XMr1  g    ena  rm   VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Mr2: the second half of the stack, identical.
XMr2  rm   ena  vqfg VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- Shutdown pull-down --------------------------------------------------------------------------
* W/L = 1/4: tens of uA at 2.1 V of gate drive, so 50 pF empties to 10 % in 3.3 to 9.5 us (well
* under 100 us, out_sink_off.sp) without an edge so fast that Cs drags g far below VSS (-11 mV
* at worst); off when enabled (VGS = 0, L = 4 um: inside the idle figures above).
XMpd  VOUT enb  VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends erdlo_sink
