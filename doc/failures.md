# Design failures

We keep here each failure met while building erdlo: what we saw, its cause, and what we changed.
The newest note is last. Figures name the command that made them. Where a note gives no commit,
the run was made on the cells as they stood before the first landing (27ccee6).

## Pass device sized at the slow corner, then split for the model bins
We sized the pass device for 20 mA at VSD = 0.3 V (VBAT = 2.1 V, VOUT = 1.8 V) with VG = 0.5 V at
ss. benches/blocks/out_pass.sp gives 9.90 uA/um at -40 C against 10.98 uA/um at 120 C (26.0 and
28.9 mA at 2.1 V, at bf22117), so the cold
end sets the width: 20 mA / 9.90 uA/um = 2020 um, and 2626 um with 30 % added. The gate is about
2628 um x 0.5 um x 2.9 fF/um2 = 3.8 pF of channel, about 5 pF with overlaps in strong inversion,
which the amplifier must drive.

As one instance of W = 2628 um the device gave ngspice's "could not find a valid modelname". The
kit bins its model on the instance's total width, and the widest bin ends at 1010 um. We split it
into three equal instances of 876 um (44 fingers of 19.9 um, inside the 20 um to 1.01 mm bin for
L = 0.5 to 0.6 um), 2628 um in all (+30.1 %).

The upper bound was first half the minimum load with the first sink, (1 + 4) / 2 = 2.5 uA, at
the amplifier's highest VG. At ff, 120 C, 3.6 V the device passed 2.40 uA at VBAT - 0.35 V but
12.1 uA at VBAT - 0.45 V, so the bound held only if the amplifier reached VBAT - 0.35 V. The
sink's idle from 2 Ib later raised the minimum load to about 20 uA, and the amplifier reaches
3.49 V there, where the device carries 0.041 uA (design review, R4).

## Sink idled at 2.4 uA instead of 1 uA
We first sized the sink for an idle of at most 1 uA at tt, 27 C, with vqfg from Ib/10 into a
W = 100 um replica. A W = 1000 um sink idled at 2.4 uA (benches/blocks/out_sink_step.sp). Its
drain sits at 1.8 V against the replica's 0.47 V, and drain-induced barrier lowering at
L = 0.5 um lowers its threshold. We took W = 400 um as four 100 um fingers, each a copy of the
replica: 0.4 uA by the mirror ratio, 2.4 times that by DIBL, 0.95 uA.

A DC sweep of the gate then showed that 20 mA needs a gate rise of 0.76 V (ss, -40 C), 0.91 V (tt)
and 1.12 V (ff, 120 C) above idle. At 50 uA/um the device is in strong inversion, not on the
weak-inversion e^9.9 of the plan (design review, R3). The idle was raised later, to 15 to 19 uA,
for the light-load damping (below).

## Sink coupling capacitor
Cs is 5 pF, about 9 times the sink's gate capacitance at 20 mA (Cox W L = 0.59 pF plus overlaps).
On the first cut out_sink_step.sp at tt gave a coupling of 0.92 over the whole rise to 20 mA and
0.93 at idle. 3 pF gave 0.88 and 8 pF 0.95, so we kept 5 pF, where area stops paying (2500 um2
of MIM, drawn over the sink).

## Sink gate sagged at 120 C
With W = 1, L = 1 pseudo-resistor devices and a 4 um reset switch, the sink's gate sat 222 mV (ss)
and 72 mV (ff) below vqfg at 120 C, which cut the idle current about 100 times. The junction
leakage of the switch and pseudo-resistor drains on the gate outweighed the pseudo-resistor's own
conduction. We changed to two-finger pseudo-resistor devices at L = 0.5 with the drain in the
middle, and a 1 um switch: 61 mV and 9 mV (operating points with gmin set to 1e-18,
out_sink_off.sp).

## Block benches ran each analysis twice
Run times doubled. A `.dc` line in the deck plus `run` in `.control` runs the analysis twice in
batch mode. Each analysis now runs once, from `.control`.

## Divider mismatch bench not repeatable
The 40-sample divider run changed from run to run, because `set rndseed` inside `.control` comes
after the netlist's random draws. The deck now sets `.option seed=1` in the netlist.

## Settled windows saw the load edge
The first whole-regulator power-up at tt printed vout_err_mv = 1092 and start times of 150 us,
although VOUT sat at 1.8002 V (signoff sim powerup --corner tt). benches/post.py ended each settled
window at the middle of the next load edge, and with no output capacitor VOUT falls within
nanoseconds of the edge's start (0.1 mA drawn from about 4 pF for 5 ns is 0.13 V). A window now
ends where the load has moved 0.01 % of its step, and tests/test_post.py checks it.

## Load-step edges taken from the start-up's 0 to 0.1 mA ramp
loadstep printed t_rec_us = 30.7 on a 20 us plateau. The edge finder took the 0 to 0.1 mA ramp
after the start as the first up step. A step is now found at the middle of the load's range, and
its start from the load's own level 1 us before. The synthetic load-step case holds that ramp too.

## NMOS cascode mirror in triode
The amplifier's mirror, W = 6, L = 10 at 2 uA, sat at Vds = 0.19 V against a Vdsat of 0.23 V at tt
(benches/blocks/ea_dc.sp). W/L = 0.6 at 2 uA is too deep in strong inversion for the 0.3 V that
the vcn cascodes leave. We took W = 10, L = 8 (Vdsat 0.16 V), 80 um2, still inside budget line 3
(0.78 of 0.9 mV, against 0.79 mV for the first 60 um2).

## The amplifier's pull-down path leaked into the offset
At ff, 120 C the f2 sensor (W = 2, L = 1) leaked 34 nA onto OUT, +1.4 mV at VOUT (ea_dc.sp). This
is subthreshold leakage at Vsg = 0.5 V, multiplied by the x12 mirror. We took W = 1, L = 4
(4.6 nA, 0.2 mV).

## Divider FB pole below the loop's crossing
R_top || R_bot = 100 kOhm into the FB node's capacitance (97 fF of poly to substrate and about
0.4 pF of amplifier input) puts a pole at 3.0 MHz (benches/blocks/out_div.sp without C_ff, tt;
3.03 MHz at bf22117), below the 5 MHz that the loop needs. A feed-forward capacitor across the
top unit cancels it when R_top x C_ff = R_bot x C_FB, so C_ff = 2 x 0.5 pF = 1.0 pF. With it
alone |FB/VOUT| stayed within -0.12 / +0.01 dB and 0.45 deg from DC to 1 GHz (out_div.sp, tt).
Since Cb was added (next note), FB/VOUT falls to 0.2 of its DC value above the doublet (-14.0 dB
at 26 MHz, phase down to -41.9 deg at 0.48 MHz; out_div.sp, tt, at bf22117).

## Cascode compensation rang at 0.1 mA and 50 pF
With the divider's 1 pF feed-forward capacitor, no Cc from 0.5 to 8 pF gave more than 3 to 15
degrees at 0.1 mA and 50 pF. A transient with Cc = 4 pF rang at 3.3 MHz (ea_loop.sp, tt), and the
whole regulator's first stability run showed 6 degrees (signoff sim stability --corner tt). The
folding node f2 is low-impedance only up to gm_c/Cc, and its cascode at 2 uA has gm_c = 28 uS, no
more than the loop's input transconductance (2/3 x 45 uS).

We added a lag capacitor Cb = 6 pF from FB to VSS in erdlo_div. With C_ff it makes FB a
capacitive divider above the doublet (pole at 0.21 MHz, zero at 1.06 MHz), FB = 0.13 x VOUT
there, which keeps the outer loop's crossing below the Cc loop's. The margin at 0.1 mA, 50 pF
rose from 16 to 53 degrees at tt, -40 C, 3.6 V, and read 39.7 degrees at ff, 120 C, 3.6 V
(stability). The cost is a lag of FB behind VOUT of about 0.75 us (100 kOhm x 7.5 pF) while VOUT
rises at 3 V/us at start-up. VOUT then peaked at 2.67 V (tt, 1 us ramp) and 2.82 V (tt, 120 C) in
the first whole sign-off run (powerup). The soft-start notes below close that.

## AC operating points from a transient alone were off their settled state
stability at tt, 120 C, 3.6 V, 50 pF printed 28.9 degrees at 0.1 mA with VG = 2.998 V, where a
3 ms transient power-up of the same netlist settled at VG = 2.955 V (signoff sim stability; the
power-up was the bench's netlist with VBAT ramped over 40 us, in the same ngspice set-up).
`optran 0 0 0` skips Newton and takes the state of its fixed-step transient after 100 us as the
operating point. That state held the sink's quasi-floating gate at 0.196 V against 0.255 V, and
it is not a DC solution.

We changed to `optran 1 1 1`, ngspice's usual sequence (Newton, gmin stepping, source stepping)
with the transient as the last resort. Its points matched the settled power-ups within 0.1 mV at
tt 120 C 3.6 V, ss -40 C 2.1 V and tt -40 C 3.6 V, and the phase margin at tt, 120 C, 3.6 V,
0.1 mA, 50 pF reads 63.7 degrees. Every AC bench prints vout_op_v and vg_op_v.

## Amplifier gain read at a false operating point
With Newton first, ea_gain at ss printed -43.6 dB at no load, then VOUT = 0.51 V at 0.1 mA
(signoff sim ea_gain --corner ss). At ss, -40 C and no load Newton fails, and the `ac` that
follows solves its own operating point again from the last state and lands on a false one (VOUT
1.86 V with the pass device off). Later loads start from it.

The loaded points (0.1 and 20 mA) now come first, by Newton, and no load last, from the transient
point, which agrees with a 1 ms power-up (VG 1.1575 against 1.1576 V). The bench prints nan where
the injected loop is not closed at the AC point. The figures were 78.2, 75.3 and 78.2 dB.

## Power-up bench's EN restart fell inside a slow ramp
The first whole sign-off run (signoff run -j 2) gave no figure for the 1 ms ramps at ff, with
"unexpected sequence ... EN down []" from benches/post.py powerup. The timeline started 150 us
after VBAT crossed 2.1 V. At 3.6 V a 1 ms ramp crosses 2.1 V at 583 us, so the EN restart at
863 us came before the ramp's end and EN's PWL went back in time (at 3.0 V, 980 us against 1 ms).
The load step now comes at the later of that time and the ramp's end plus 20 us. ff and tt at
1 ms, -40 C then read 0.44 and 0.39 mV (signoff sim powerup --corner ff,tt --at tramp=1e-3).

## VG pull-down: f2 sensor too weak, then a VOUT-coupled sensor that remembered too long
The 0.1 -> 20 mA step undershot by 1223 to 1515 mV at every corner, and the f2 sensor (MT, W = 1,
L = 4) peaked at 13.5 to 14.7 uA (signoff sim loadstep, ss -40 C 2.1 V). MT idles 0.5 to 0.8 V
below its threshold, so f2 must collapse first, and its size was capped by its idle leakage.

Attempt 1 was MS, a PMOS whose gate gq is coupled to VOUT by Cq = 2 pF and DC-fed from a
weak-inversion replica diode through two triode PMOS (W = 0.42, L = 20, gates on VSS), into a dead
zone (a 2 uA sink that swallows MS's idle) and a x12 mirror onto OUT. The block bench (ea_step.sp,
ss -40 C 2.1 V) gave 522 mV at 0 pF and 484 mV at 50 pF with 255 to 372 uA of peak, and loadstep
at ss -40 C 2.1 V, 0 pF gave 709 mV. At ff 120 C 3.6 V without the sink (ea_step.sp, 50 pF) VOUT
never settled after the down step (t_rec_dn 20 us). The triode feed has about 1 MOhm at ff (tau
about 2 us), so gq followed the overshoot up and read VOUT's return as a fall, and each firing
pumped VOUT up again, a relaxation oscillation.

Attempt 2 was the same with a 10 MOhm res_xhigh_po feed (tau 20 us), MS W = 60 and replica
W = 240. loadstep at ss -40 C 2.1 V gave 419 / 334 mV at 0 / 50 pF, but at ff 120 C 3.6 V VOUT
oscillated by 0.3 V from start-up on and never recovered. With a long memory, VOUT's slow return
from the start-up overshoot (3.6 V, about 10 mV/us) is a standing "fall" of slope x tau = 0.2 V.
A 1 us feed still fired on the fast fall that the sink makes after a down step (1.6 V/us), in
ping-pong with the sink (t_rec 7.1 us at ff, 50 pF).

We took tau = Rq Cq = 150 ns, a differentiator, since only a load edge falls that fast. The
results stand in erdlo_ea's sizing comments.

## Stability bench operating points that are not solutions
With the VOUT-coupled pull-down in erdlo_ea, stability at ss -40 C 2.1 V (0 and 50 pF) printed
vout_op_v = -0.68 V at 1 and 20 mA and could not measure a crossing. ff -40 C 2.1 V, 50 pF printed
34 deg at 0.1 mA from a transient operating point (VOUT 1.79983 V) against 63.6 deg before
(signoff sim stability --corner tt,ss,ff). A copy of the bench's deck that prints VBAT shows
1.05 V at that point: ngspice's gmin stepping reported a half-way source-stepping state as
converged.

The bench's second and third `op` (after an `ac`, with only the load changed) are numerically
fragile at -40 C, 2.1 V. The same failure appears with the earlier erdlo_ea plus one dummy nfet
with all four terminals on VSS (its copy of the ss -40 C 2.1 V deck). It is not a circuit state.
A standalone op of the same netlist at 1 mA converges at 1.7996 V, and ea_loop.sp (ss and ff,
cb = 0) gives the loop the same margins with and without the pull-down (within 2 deg).

Which corners fail moves with any change of the netlist. With the final erdlo_ea (Rq in
res_high_po) it is ff -40 C 2.1 V (0 and 50 pF) instead. ss -40 C 2.1 V measures 75.5 / 65.2 deg
(0 / 50 pF, against 74.7 / 63.0 before the pull-down), while at tt -40 C 2.1 V, 50 pF every op
fell back to the transient (VOUT 1.7998 V at 0.1 mA against 1.80003 V by Newton before) and read
50.1 deg against 70.4. ea_loop.sp (cb = 0, ideal bias, tt/ss/ff and tt/ff at -40 C 2.1 V) gives
the final erdlo_ea 66.1 deg at least, within 2 deg of the earlier amplifier at every load and
capacitor. The cause was found later (operating points solved at half the supply, below), and
what remains is design review D4.

## VG pull-down active before the bias had started
In powerup at tt, -40 C, 1 us supply ramp, 50 pF, the pull-down's mirror gate dq sat at 0.85 V
during the ramp (VBAT 1.6 to 2.6 V, vbn 0.03 V) and MO held VG low. Later in that run the
simulation left the physical range (VOUT 3.47 V on a 3.0 V supply, 95 mA in VSS; signoff sim
powerup --corner tt). With vbn not yet up, the dead-zone sink and the replica current are both
zero, but MS still conducted from VBAT. MS now draws through MSL, a vbp-biased limiter (W = 200,
L = 1), which is off until the bias is up. The same case then peaks at 10.7 mA in VSS and VOUT at
VBAT, as before the pull-down was added. W = 40 was too tight (erdlo_ea's comments).

## Down-step overshoot depends on the sink gate's history
With the pull-down in place the 20 -> 0.1 mA overshoot rose from 522 to 827 mV (loadstep, tt
-40 C 3.6 V 0 pF), although the path is off on a rising VOUT. Disconnecting MO or Cq gave 600 mV.
The sink's quasi-floating gate g sat at -0.40 V before the up step (its DC level is vqfg, about
0.4 V), because the start-up overshoot's descent pushed it down and the pseudo-resistor does not
bring it back within 100 us. Without the pull-down the up step's collapse of VOUT to 0.37 V and its
recovery pushed g up to +0.34 V, which primed the sink for the down step. With it, VOUT stays
above 1.5 V and g stays low. The remedy belongs to erdlo_sink: g must be restored after the
start. The DC path of light-load attempt 3 (below) returns g to vqfg after qrst falls.

## Pull-down's feed resistor blew up the power-up transient
powerup at tt, 120 C, 1 us ramp, 0 pF printed vout_err_mv = 1098 (3.5 before). At the second load
step (480.7 us) the solution jumped within one time step to gq = 38 V, qr = -5.8 V, VOUT = 4.4 V on
a 3.0 V supply and -67 mA in VSS (signoff sim powerup --corner tt; the same deck with the kit's
spinit reproduces it). Rq was a 6.8 um res_xhigh_po, whose body resistance is an expression of the
voltage across it (large on a short unit), a nonlinearity that the time step did not follow. Rq is
now a res_high_po (linear model), w = 0.35, l = 49.2 (50 kOhm). The same case gives 3.53 mV, and
the load step is unchanged (ss -40 C 2.1 V: 427.5 / 355.5 mV at 0 / 50 pF).

## Light-load oscillation at 50 pF, attempt 1: more sink idle alone
With no load and 50 pF the regulator oscillated between 1.66 and 2.03 V after power-up (signoff
sim powerup, tt, -40 C, 3.0 V), and the loop at no load read -27 deg (tt, -40 C, 3.6 V,
benches/blocks/light_load.sp). The first sink (vqfg at Ib/10, the reset switch alone, no DC path)
idled at 0.8 to 1.2 uA.

We fed the vqfg replica with 2 Ib instead of Ib/10 (two vbp units in parallel), which raises the
sink's idle about 20 times. No AC figure changed, because the Newton operating point held the
sink's gate at 6 mV instead of vqfg (0.62 V). Its only DC path, the back-to-back diodes, passes
femtoamperes, less than gmin. With the gate held at vqfg by an ideal 1 GOhm in a copy of the
cell, the no-load margin rose from -20 to 31 deg (10 uA 38, 30 uA 51, 0.1 mA 85; light_load.sp,
tt, -40 C, 3.6 V, 50 pF), and the power-up still oscillated, 1.57 to 2.09 V (the powerup deck,
tt, -40 C, 3.0 V, 50 pF, with those cells). At no load the crossing (0.5 to 0.6 MHz) lies between
the divider's lag pole and zero (0.21 and 1.06 MHz), where the phase dips to -150 deg, and the
sink's gm alone does not move it out.

## Light-load oscillation, attempt 2: Cc retune, and what the power-up showed
We retuned Cc, a square MIM of 18 to 36 um a side (24 um is 1.15 pF and 34 um 2.33 pF), with the
sink's gate held at vqfg as above (light_load.sp, tt, -40 C, 3.6 V, 50 pF):

| Cc side (um) | 18 | 24 | 30 | 32 | 34 | 36 |
|---|---|---|---|---|---|---|
| PM at no load (deg) | 22 | 31 | 42 | 46 | 51 | 57 |
| PM at 0.1 mA (deg) | 53 | 85 | 63 | 57 | 53 | 50 |

Cb at 38 or 70 um did not help (34 and 27 deg at no load). With the real cell (gate at 6 mV in the
Newton point) the same Cc gave 38 deg at 0.1 mA, so whatever the bench sees of the sink decides
the Cc.

The power-up with Cc = 34 um (replica W = 5 instead of 100 for the idle, tt, -40 C, 3.6 V, 50 pF)
was clean after the VBAT start, but made a limit cycle of 1.66 to 1.96 V after the EN restart.
The node waveforms of that run show the cause. The restart's ringing dipped FB under the
power-good threshold, qrst rose, and the reset switch tied the sink's gate to vqfg through a few
kOhm, a 2 MHz corner with Cs. The sink's damping was gone while the ringing lasted, and the
ringing kept qrst high. After a start the gate also kept whatever VOUT's settling had put on Cs.
In the iq bench at tt, 3.6 V (Rs in place, no DC path) it sat at -39 mV, 0.66 V below vqfg, with
the sink off.

## Light-load oscillation, attempt 3 (taken): reset through 300 kOhm and a DC path for the gate
The reset switch now reaches the gate through Rs = 300 kOhm of res_high_po (Cs x Rs = 1.5 us, a
0.1 MHz corner), so the gate follows VOUT at the crossing while qrst is high. A long-channel device
Mr (W = 0.42, L = 20, gate on VOUT) returns the gate to vqfg after qrst falls. The idle comes from
2 Ib, and Cc = 34 um.

| Figure | Result | Before | Run |
|---|---|---|---|
| Power-up at no load, 50 pF, tt, -40 C | vout_err 0.17 mV (0.41 mV for the 1 ms ramp), start 17.4 to 17.6 us | oscillation | signoff sim powerup --corner tt --at cload=50e-12 --at temp=-40 |
| iq at tt, 2.1 / 3.6 V | 37.5 / 38.1 uA | 19 uA | signoff sim iq --corner tt |
| Recovery, tt/ss/ff, -40/120 C, 2.1/3.6 V, 50 pF | 1.5 to 3.6 us | | signoff sim loadstep |
| Undershoot at -40 C, 2.1 V | 1.16 to 1.50 V | 1.41 to 1.52 V | signoff sim loadstep |

The stability deck first could not measure tt and ss at -40 C, 2.1 V, because the sources were at
half value there (next note). After that fix the phase_margin row reads 47.6 to 113 deg at
50 pF. light_load.sp takes its point from a 300 us transient power-up alone, and it matches the
Newton figures within 0.2 deg at tt, -40 C, 3.6 V.

After a 1 ms VBAT ramp at ss, -40 C, 2.1 V the sink then carried 6.8 mA until the next load step
(ignd_ua 6731, signoff sim powerup --corner ss --at cload=0; 14 to 16 uA before). The regulator
comes up at VBAT = 1.55 V and VOUT tracks VBAT. qrst is high but equals VBAT, and Msw needs VBAT
above vqfg (0.78 V now, 0.62 V at Ib/10) plus its threshold with body effect, about 1.9 V, so g
followed VOUT to 1.47 V. qrst fell at VBAT = 1.90 V, before Msw had conducted, and Mr, gated from
VOUT (VGS 1.02 V, below threshold there), left g at 1.17 V 250 us later.

We gated the DC path from ena (VBAT) instead, as two devices in series (a new sink pin, ena).
ignd_ua then read 26 to 68 uA after that start, and every powerup run at 0 and 50 pF was met
(0.07 to 2.5 mV, start 3.9 to 16.5 us) except the four ff runs with the 1 ms ramp, which the deck
could not time (the restart note above). The cost is coupling: 2 to 3 us into a step it falls to
0.53 (tt) and 0.47 (ff), because the DC path takes part of it back. The load-step overshoot stayed
at 0.26 to 0.44 V (signoff sim loadstep, 50 pF). A further cost is in shutdown: Mpd empties 50 pF
to 10 % in 3.1 us (tt), 5.4 us (ss, -40 C, 2.1 V) and 3.3 us (ff, 120 C, 3.6 V), and g dips to
-493, -360 and -446 mV on the way (out_sink_off.sp at bf22117), against -11 mV with the switch
alone. The junctions on g clamp it, and every start resets it.

The phase margin of the taken design (light_load.sp, 50 pF, transient operating point), first
with one DC device gated from VOUT and then with the ena-gated pair that was kept:

| Corner | No load | 0.1 mA | 1 mA | 20 mA | No load, ena pair | 0.1 mA, ena pair | 1 mA, ena pair | 20 mA, ena pair |
|---|---|---|---|---|---|---|---|---|
| tt 27 C 3.0 V | 51.0 | 57.2 | 60.0 | 78.9 | 48.8 | 57.1 | 59.9 | 78.9 |
| tt -40 C 2.1 V | 51.4 | 57.7 | 66.4 | 112.9 | | | | |
| tt -40 C 3.6 V | 51.5 | 53.5 | 60.6 | 77.0 | | | | |
| tt 120 C 2.1 V | 46.0 | 68.2 | 65.6 | 64.2 | | | | |
| tt 120 C 3.6 V | 46.2 | 69.7 | 57.8 | 77.2 | 43.9 | 69.6 | 57.7 | 77.2 |
| ss -40 C 2.1 V | 51.6 | 55.2 | 64.2 | 114.0 | 50.2 | 54.6 | 64.1 | 113.9 |
| ss -40 C 3.6 V | 49.1 | 49.6 | 58.2 | 75.7 | 48.6 | 51.2 | 58.5 | 75.7 |
| ss 120 C 2.1 V | 46.2 | 63.7 | 63.9 | 62.9 | | | | |
| ss 120 C 3.6 V | 45.7 | 61.3 | 55.2 | 75.9 | 43.7 | 61.3 | 55.2 | 75.9 |
| ff -40 C 2.1 V | 51.4 | 60.8 | 68.8 | 112.3 | | | | |
| ff -40 C 3.6 V | 53.0 | 57.1 | 63.2 | 78.5 | | | | |
| ff 120 C 2.1 V | 46.4 | 76.5 | 67.9 | 65.7 | | | | |
| ff 120 C 3.6 V | 47.4 | 83.1 | 60.6 | 78.6 | 45.0 | 83.0 | 60.6 | 78.6 |

With 0 pF and no load the first DC path gave 79.3 deg (tt 27 C) and 66.3 deg (ff 120 C 3.6 V),
and the pair 77.3 deg (tt 27 C) and 68.2 deg (ss 120 C 3.6 V). The hot corners sit lowest with
no load, because the sink's gm per ampere falls with temperature. The pair conducts more at
3.6 V, and the coupling corner Cs x R moves up. Four devices in series gave 45.2 / 45.9 /
47.4 deg at no load at the three hot 3.6 V corners, but left 1.23 mA in the sink 150 us after the
slow start at ss, -40 C (68 uA with two), so we kept two. No load sits at 43.7 deg at worst,
outside the locked rows (0.1 to 20 mA), which read 47.6 deg at worst (signoff sim stability,
50 pF).

The sink's idle, now held by the pair in the DC staircase too, takes the pass device's leakage at
ff, 120 C: load_reg 0.046 mV/mA and VOUT at most 1.8014 V there, against 0.25 mV/mA and
1.8055 V (signoff sim dc --corner tt,ss,ff --samples 0).

## AC operating points at -40 C, 2.1 V solved at half the supply
The stability deck could not measure tt and ss at -40 C, 2.1 V with the light-load cells (loop gain
2e-4 to 0.03 at 10 Hz), and ea_gain at ss printed -83 to -44 dB with the first cells too (signoff
sim ea_gain, ss). Printing the nodes of that point showed EN, the pass device's source and ena at
1.05 V: VBAT was at half its value, and VOUT at -0.56 to -0.91 V under the ideal load. After
Newton, gmin and source stepping had failed, the transient fallback ramped the sources (optran's
40 us supply ramp), and the next analysis's operating point was then solved with the sources
still scaled.

We set optran's supply ramp to 0 (the fallback powers up from a step) in stability.sp,
ea_gain.sp and psrr.sp. Every stability point is then measured, 47.2 to 113 deg at 50 pF and 62.4
to 120 deg at 0 pF (signoff sim stability --corner tt,ss,ff --at cload=50e-12 and =0), with VOUT
at the points 1.7999 to 1.8011 V, and ea_gain at ss reads 75.3 to 78.3 dB.

## Start-up overshoot to 2.9 V, attempt 1: soft-start of the reference from the enable
VOUT peaked at 2.84 to 2.90 V about 3 us after every EN restart (tt, -40/27/120 C, 0/50 pF), and at
2.67 V (tt) to 2.82 V (tt, 120 C) after the 1 us supply ramp (signoff sim powerup --corner tt). No
locked row sees it. With VREF on the pair at once and FB at 0 V, the amplifier drives the pass
device fully on, and VOUT rises at volts per microsecond while FB lags it by about 0.75 us
(erdlo_div's 100 kOhm x 7.5 pF, which the phase margin needs).

We fed the amplifier's reference vrs from VREF through 1.93 MOhm x 5 pF (RC = 9.6 us) in
erdlo_bias, emptied by enb, with a series pfet cut in shutdown and a transmission gate across R
once qrst has fallen. The nfet pair only wakes near its threshold, so the loop captures VOUT at
1.2 to 1.4 V and then tracks the ramp. The EN restarts then peaked at 1.81 to 1.82 V, with a
start of 39 to 42 us, but the 1 us supply ramp still peaked at 2.74 V (tt), 2.81 / 2.84 V (-40 C,
0 / 50 pF) and 2.39 / 2.45 V (120 C) (signoff sim powerup --corner tt). The bench's VREF is up from
t = 0, when VBAT and enb are 0, so the series cut conducts and C starts full. The pass gate,
released by the amplifier's OUT switch at ena, also lagged VBAT while the bias had not started.

## Start-up overshoot, attempt 2: C also emptied by the bias start-up flag x
We added a W = 1 nfet from vrs to VSS gated by x (high while the bias has not started). Every start
at tt and ss then peaked at 1.81 to 1.83 V, but the 1 us supply ramp peaked at 1.94 V (tt, 120 C),
1.90 / 1.91 V (ff, -40 C, 0 / 50 pF) and 2.41 / 2.40 V (ff, 120 C) (vout_peak_v, signoff sim
powerup --corner tt,ss,ff). The node waveforms of ff, 120 C, 0 pF, 1 us ramp show the pass gate at
2.44 V with VBAT at 3.6 V 1 us into the ramp, before the bias ran, and VOUT following VBAT to
2.4 V. x, pulled up by 50 nA, rose only 1.4 us in and emptied vrs from 1.26 to 0.25 V alone.

## Start-up overshoot, attempt 3 (taken): the amplifier's enable waits for the bias
bdead, a node pulled up by four long pfets (gates on VSS) and down by two vbn units, is high until
vbn is up. It empties vrs, and enea = NOR(enb, bdead) is the amplifier's enable, so its OUT switch
holds the pass gate at VBAT until the amplifier can regulate. bdead costs 0.1 / 0.5 uA of iq at
2.1 / 3.6 V (tt). With the pull-up's gates on vcn, as in the bias start-up, it cost 0.2 uA less,
but bdead fell with vcn during a 1 us supply ramp and VOUT peaked at 1.96 V (powerup, ff, 120 C,
0 pF).

The bypass across R is a transmission gate, because the nfet alone has 0.9 V of gate drive at
2.1 V, while the pfet (own n-well on VREF) has 1.2 V at any VBAT. R's own noise, 177 nV/rtHz,
would exceed the amplifier's input budget at 10 kHz once qrst has released. W = 4 / 8 left 1 to
13 kOhm. W = 16 / 32 gives 0.25 kOhm at tt, 3.0 V, 3.3 kOhm at ss, -40 C, 2.1 V and 0.2 kOhm at
ff, 120 C, 3.6 V (benches/blocks/bias_softstart_tb.sp), at most 7 nV/rtHz beside VREF's own
10 kOhm (13 nV/rtHz). The closing gate's charge and the last 1 % of the ramp make a step of about
12 mV at VOUT, inside the start band. A shorter RC of 4.8 us (seven units) started in 16 to 30 us,
but the pair then woke on a steeper ramp when cold, and VOUT peaked at 1.95 V (tt, -40 C, 0 pF)
and 1.93 V (ss) (signoff sim powerup --corner tt,ss,ff).

| Figure | Taken design | Before | Run |
|---|---|---|---|
| vout_peak_v, every start | 1.811 to 1.826 V | 2.05 V (ss) to 3.32 V (ff), same run of the earlier cells | signoff sim powerup --corner tt,ss,ff (-40/120 C, 0/50 pF, 1 us and 1 ms ramps, each corner's own point) |
| t_start_us | 31.5 to 56.0 | 3.7 to 16.3 | same |
| vout_err_mv | 0.07 to 2.73 | | same |
| vrs at 0.98 VREF after EN, tt / ss -40 C 2.1 V / ff 120 C 3.6 V | 40.1 / 39.3 / 43.5 us | | bias_softstart_tb.sp |
| qrst falls after EN, same corners | 50.2 / 51.3 / 51.5 us | | bias_softstart_tb.sp |
| phase margin, ff, 120 C, 3.6 V, 50 pF | 68.4 deg | 68.9 deg | signoff sim stability |
| phase_margin, tt/ss/ff, -40/120 C, 2.1/3.6 V, 0/50 pF | 51.6 to 123.0 deg, each within 0.6 deg of before | | signoff sim stability --corner tt,ss,ff |
| iq, 2.1 / 3.6 V | 39.1 / 40.1 uA | 39.0 / 39.7 uA | signoff sim iq --corner tt |
| loadstep, tt/ss/ff | within 0.01 us and 1 mV of before, recovery at most 3.10 us | | signoff sim loadstep --corner tt,ss,ff |
| ea_gain at ss | 75.3 to 78.3 dB | | signoff sim ea_gain |
| psrr at tt | 62.1 dB at worst | | signoff sim psrr |

bias_softstart_tb.sp at tt, 27 C, 3.0 V at bf22117 gives 40.1 us to 0.98 VREF, 50.2 us to the
qrst fall and 0.25 kOhm of bypass, as above. dc load_reg and line_reg are as before, with the dc
bench's first load at 100 us (next note).

## The dc bench read the soft-start's tail
With the soft-start, dc at ss, 120 C, 2.1 V printed load_reg = 1.98 mV/mA and vout_min = 1.7606 V
(0.009 mV/mA and 1.8 V before; signoff sim dc --corner tt,ss,ff --samples 0). The deck's first
load came at 60 us, before the start (up to 56 us, then power-good's release) had ended, so the
no-load plateau read VOUT still on the ramp. A faster ramp (RC = 4.8 us) fixed the plateau but
peaked at 1.95 V when cold (attempt 3 above). We moved the first load to 100 us, the
start-up limit; the figures are those of before (load_reg at most 0.060 mV/mA, same run).

## Up-step peak to 2.5 V, attempt 1: a weaker limiter on the VG pull-down
Seen: on the 0.1 -> 20 mA step VOUT fell to 1.32 V and then peaked 705 mV above its value before
the step, at ss, 120 C, 3.6 V, 50 pF (upstep_peak_mv 204 to 705 over the 24 corners; signoff sim
signoff/erdlo.toml loadstep --corner tt,ss,ff at bf22117). Why: the pull-down (up to 0.48 mA on
OUT) took VG to its 20 mA level within 15 ns, while the load had reached 4 mA, and nothing pulled
VG back up faster than the amplifier's 5 uA. Tried: MSL at W = 40, 16 and 8 (L = 1). Result: at W
= 8 the peak on OUT fell to 66 to 128 uA, but ss, 120 C, 3.6 V, 50 pF still peaked 350 mV above
and the undershoot reached 886 mV. VOUT rang between 1.13 and 2.07 V within the edge: the path
keeps pulling for about 15 ns after VOUT has come back (dq empties through MD alone), and at
100 uA that leaves VG ~0.1 V past its level, which at 10 to 20 mA is several mA of surplus.

## Up-step peak, attempt 2: the limiter alone at W = 4
Tried: MSL at W = 4, L = 1 (8 vbp units' worth), everything else as at bf22117. Result: 31 to 74
uA peak on OUT, upstep_peak_mv 52 to 80 at every corner, recovery at most 3.04 us, but the
undershoot grew to 770 to 1168 mV (the loadstep deck at all 24 corners with this cell). The
limiter was kept; the undershoot came back down with the Cc split of the line-step notes below.

## Line steps, attempt 1: a MIM from VBAT to VG
Seen: 0.6 V steps of VBAT in 1 us (benches/linestep.sp) took VOUT 165 to 282 mV away at tt, in
both directions, at 0.1 and 20 mA (signoff sim signoff/erdlo.toml linestep --corner tt at
9ed01e2). Tried: 2, 3, 4 and 5 pF from VBAT to OUT. Result: no change (281 to 283 mV on the
3.0 -> 3.6 V step at 20 mA, 0 pF). Why: VG already follows VBAT through the pass device's own
gate-source capacitance (VSG moved by 4 mV during the step), so a capacitor between two nodes
that move together carries no current. The charge that is missing is drawn by Cc: its top plate
f2 rides on VBAT, so Cc x dVBAT/dt (1.4 uA) is taken from the output cascode, and the loop
supplies it only through a VOUT error, with FB at 0.13 of VOUT above erdlo_div's Cb doublet.

## Line steps, attempt 2: Cc into n4, where VBAT does not move it
Tried: Cc (2.3 pF) from VOUT into n4, the NMOS output cascode's source, which is tied to VSS,
and 1 pF from VBAT into n4 for the gate-drain share. Result: the falling steps fell to 21 to 24
mV but the rising steps stayed at 228 to 234 mV (tt). Why: the pull-down's sensor gate gq follows
VBAT through Rq, late by Rq x Cq x dVBAT/dt (50 kOhm x 3 pF x 0.6 V/us = 90 mV, more at ss),
which is beyond the dead zone, so the pull-down fired on every rising step. With MSL at W = 4
the rising steps read 22 to 47 mV at tt but 127 to 149 mV at ss, and n4 passes at most XMn4's
2 uA to pull OUT up when VOUT rises, so the 20 -> 0.1 mA overshoot grew from 438 to 612 mV (ss,
120 C, 3.6 V, 50 pF).

## Line steps, attempt 3: a shorter sensor time constant
Tried: Rq at 10 and 20 kOhm. Result: every line step within 40 mV at ss, but the up-step peak
grew to 108 to 126 mV at ff, 120 C, 3.6 V: the pulse ends before VG has reached its level and
the slow loop, which sees FB 0.75 us late, overshoots. Cc kept at f2 with 2.5 or 3.5 pF from
VBAT into n4 instead left the rising steps at 210 to 265 mV at ss: that current exceeds XMn4's
2 uA and cuts it off.

## Line steps and up-step peak, attempt 4 (taken): Cc split between f2 and n4
Fix: Cc in two parts, one into f2 (it pulls OUT up when VOUT rises, without limit) and one into
n4 (it pulls OUT down when VOUT falls, without limit, and sees no VBAT step), 1 pF from VBAT into
n4, Rq at 30 kOhm and MSL at W = 4. With 1.15 / 1.15 / 1.5 pF the up-step peak read 107 mV at ff,
120 C, 3.6 V, 0 pF; more into n4 lowered it (1.6 pF 99.5 mV, 2.0 pF 92.7 mV, 3.2 pF 74.6 mV) but
3.2 pF took the phase margin to 45.1 deg (ss, -40 C, 3.6 V, 50 pF, 0.1 mA), because the pole at
n4, gm of XMn4 over its capacitance, comes near the crossing. Taken: 0.8 pF into f2, 2.6 pF into
n4, 1.0 pF from VBAT. Figures (signoff sim signoff/erdlo.toml BENCH --corner tt,ss,ff at f451d0d):
upstep_peak_mv 46.1 to 88.7, recovery 1.21 to 3.35 us, undershoot_mv 318.7 to 623.0 (318 to 608
before), overshoot_mv 262.6 to 488.7 (260 to 441 before), 10 to 27 uA peak on OUT;
line_peak_mv 34.3 to 76.2 and line_rec_us 1.56 to 2.15 over the four steps at 0.1 and 20 mA, 0 and
50 pF; phase margin 52.4 to 121.2 deg at 0.1, 1 and 20 mA (51.6 to 123.0 before) and at least
49.7 deg at 0.2 and 0.5 mA (a copy of the stability deck with those loads); no load with 50 pF
57.9 to 66.1 deg (benches/blocks/light_load.sp at tt, ss, ff, 2.1 and 3.6 V, -40 and 120 C; 43.7
to 48.8 before). The undershoot stays larger than the first cut's because the pull-down is now
bounded, and the down step's overshoot is larger because only 0.8 pF of Cc pulls OUT up without
limit.

## Phase margin's minimum fell between the stability bench's loads
Seen: at ss, 120 C, 3.6 V, 50 pF the bench printed 56.9 deg at 0.1 mA, but 0.2 mA read 51.5 and
0.5 mA 53.4 deg; at ss, -40 C, 3.6 V, 0.2 mA read 51.0 against the printed 51.6. Why: the margin
is not monotonic in load, and at the slow corner with 50 pF its minimum lies between 0.1 and 1 mA.
Fix: the bench runs 0.1, 0.2, 0.5, 1 and 20 mA; the synthetic case puts the lowest margin
at 0.2 mA, so that a worst taken from the end loads alone fails its test. The same cases now read 56.9 /
51.5 / 53.4 deg and 51.6 / 51.0 deg at 0.1 / 0.2 (/ 0.5) mA (signoff sim signoff/erdlo.toml
stability --corner tt,ss,ff at b297ed3).

## AC operating points that only the transient fallback found
Seen: 17 of the whole run's stability, psrr and ea_gain operating points converged only by
ngspice's transient fallback, and at MOS ss with low res and cap, 3.6 V, -40 C the stability bench
failed with "timestep too small". Why: `optran 1 1 1` skips the plain Newton solve and goes to gmin
and source stepping, and the fallback's 100 us transient is not the settled state (the sink's gate
and the timers still move). Tried: Newton from ngspice's own guess with 18 key nets as .nodeset;
at ss, -40 C, 2.1 V it landed on the dead state (VOUT 0, bias core 4 nA). Fix: each AC bench first
powers up in a 300 us transient (VBAT in 5 us, the load ramped in over 100 to 120 us), sets every
net of erdlo_loop as .nodeset from its last point (benches/settle.inc, typed out from cells/ by
benches/settle.py), resets and solves the op by Newton with itl1 = 1000. A 1.5 ms power-up moves
VOUT and VG by less than 10 uV against the 300 us one (ss, -40 C, 2.1 V). The power-up first ran
with `uic` and stopped at 1 ns with "timestep too small" at ff, 120 C, 2.1 V, 50 pF (make
crossings); it now solves its t = 0 point with the supplies at 0 V. Over tt, ss and ff at the
locked rows' points (signoff sim stability, psrr and ea_gain --corner tt,ss,ff at b297ed3) no op
needed gmin stepping, source stepping or the fallback, and every op equals its power-up to the
printed 6 digits (10 uV, bias core current to 0.001 %). A bench whose op and power-up differ by
more than 0.1 mV or 0.1 % prints no figure (ea_gain prints nan).

## The divider bench's operating point
Seen: the first divider bench (an .op with the amplifier and the bias as FB's load) converged only
by the transient fallback at some corner of the 180 runs (signoff run signoff/erdlo_div.toml).
Why: the self-biased loads have no dependable Newton point. Fix: vout_set is read at the end of a
100 us power-up.

## Line step past 90 mV at fast MOS with slow passives
Seen: the 2.1 -> 2.7 V step at 20 mA, 0 pF moved VOUT by 90.3 mV at fast MOS with high res and
cap, 120 C (make crossings at 0fcb567), against 76.2 mV at the ff sign-off corner (low res and
cap). The other three steps there read 46 to 66 mV. Why: the high MIM corner makes Cc's f2 share
draw more from OUT on a rising supply, while the 1.0 pF from VBAT into n4 that supplies it is
scaled by the same corner, and at 2.1 V the pass device's gate-drain capacitance is at its
largest. Tried: 1.2, 1.4, 1.6 and 1.8 pF from VBAT into n4. Result: the worst line step over tt,
ss, ff and both passive crossings fell to 87.3, 84.1, 82.2 and 80.0 mV, and the phase margin's
minimum rose from 49.7 to 50.1, 50.5, 50.8 and 51.2 deg (ss, -40 C, 3.6 V, 50 pF), but the
stretch undershoot grew from 623 to 657 mV at 1.4 pF and 689 mV at 1.8 pF, because the VBAT
capacitor shares n4 with Cc's n4 share and divides down what a fall of VOUT puts on n4. Taken:
1.4 pF. The crossing is kept as the corner ff_rc_high of signoff/erdlo.toml, so every row that
names no corners is judged there in CI.

## Divider MIMs drawn on top of the resistor row
Seen: the first extraction of erdlo_div found one MIM where the schematic has two (parallel ones
as one), five nets against three, and no capacitor plate on any port (signoff extract
signoff/erdlo_div.toml, on the first draft of layout/erdlo_div.tcl). Why: the kit's Magic
generators for res_high_po and cap_mim_m3_1 set the box to the origin before they draw, so every
device lands at (0, 0) whatever the box. All three MIM columns were drawn over the resistor row.
Fix: each MIM column is drawn at the origin and moved to its place (select area, move to) before
the next one is drawn, and the resistor row is drawn last, where it stays.

## A MIM column cut through another on its way
Seen: next, three MIMs in the layout against two, and a top plate on no port (net@(66.46,11.3)).
Why: Cff was moved in two steps, east and then south. Its stop after the first step lay on
column B's two Cb units, and the second step took their paint with it, so the middle of both
plates was gone. Fix: each column goes to its place in one `move to`. The same run then gave
28 devices and 3 ports matched, no DRC violation, and div_vout met (commit 65e67ee).

## Extracted nets without names
Seen: with the drawn divider in erdlo.toml, every stability run stopped on ".nodeset syntax
error" after "Nodeset on non-existent node - xdut.xdiv.t1" (signoff sim signoff/erdlo.toml
stability --corner tt). Why: Magic names an unlabelled net by its position (net_n35_67_39_92),
so the inner nets of an extracted block are not the schematic's, and benches/settle.inc sets a
nodeset on each schematic net. Fix: every inner net of a drawn block is labelled on metal with
the schematic's name (layout/erdlo_div.tcl labels its 21 segment junctions and rmid), and the
extracted netlist keeps the names. The same run then solved at every point with each operating
point equal to its power-up, 55.4 deg worst.
## Amplifier layout: a second run drew over the first
Seen: after a change to layout/erdlo_ea.tcl, `make layout` gave a GDS in which the old
placement lay under the new one, and DRC reported hundreds of licon, nsdm and psdm errors. Why: Magic's `load`
reads a cell from build/layout when a .mag of that name is there, so the new run placed its
devices on top of the previous run's saved erdlo_ea.mag. Fix: the script keeps every cell in
memory and saves nothing but the GDS, so each run starts from empty cells.

## Amplifier layout: guard rings shared by neighbours
Seen: with every row's devices placed ring centre line on ring centre line, so that neighbours
share one strip of their guard rings, both DRC decks reported licon.2 (contact spacing) in the
strips between devices of unequal height, and hvntm.2 (HVNTM spacing under 0.7 um) between every
pair of NMOS neighbours. Why: each device cell cuts its own contacts into its strip, and the cuts
of two strips of different length do not fall on the same places; and the generator's HVNTM
reaches 0.34 um past the diffusion towards the ring, so two NMOS sharing a strip leave 0.68 um
between their implants. Fix: PMOS of equal height still share their strip (the vbp units, XMQr
and XMS), while NMOS neighbours and rings of unequal height are kept 0.41 um apart. Both decks are
clean since (signoff run --only drc signoff/erdlo_ea.toml).

## Amplifier layout: MIMs over part of a matched row
Seen: the first placement of the MIMs (Cq and Cline along the top, Ccp and Ccn below them) was
clean in DRC and LVS, but it covered six of the ten vbp units of row A, the upper half of XM1a
and a strip of XM1b while XM2a and XM2b stayed bare, and two of the four mirror units. Why: the MIMs
were packed for area alone. A capacitor plate over some units of a matched group and not over
the others can shift their threshold voltages unequally, which would add a systematic offset
that no sign-off row sees. Fix: Ccn is centred on the four input units and covers each of them
whole; no MIM reaches row A or the mirror; Cq lies under the mirror over the six tail units, and
Ccp over the cascodes and the x6 mirror. The area went from 9148 to 9122 um2.

## What the layout costs
We compared the worst figure of every row with the amplifier and the divider extracted (make test
in .ci/run at 542c2c2) against the schematic run at 8e6383e.

| Row | Schematic, 8e6383e | Extracted, 542c2c2 |
|---|---|---|
| phase_margin | 50.46 deg | 49.44 deg |
| recovery | 3.41 us | 3.52 us |
| vout_low | 1.7934 V | 1.7943 V |
| vout_high | 1.8092 V | 1.8080 V |
| upstep_peak | 93.5 mV | 98.4 mV |
| line_step_peak | 84.1 mV | 84.5 mV |
| line_step_recovery | 2.39 us | 2.45 us |
| ea_gain | 75.30 dB | 75.15 dB |

Only vout_high moved by more than its noise (1.2 mV against 1 mV). Of that, 0.4 mV is on the
schematic itself: with the cells as drawn, signoff sim dc --corner ff --at temp=120 --at vdd=3.6
--schematic reads 1.8088 V, because the mirror drawn as four units and the pair's dummies draw new
mismatch samples. The other 0.8 mV comes with the extracted netlist, whose devices are listed in
Magic's order, so the same seed puts the draws on other devices. A 3 sigma bound from 30 samples
is known to about 13 %, or 0.8 mV on its 6 mV. No row is missed, so nothing was mended.

The up-step peak is no listed figure, but it moved by 5.0 mV at its worst point (ss_rc_low,
120 C, 3.6 V, 0 pF: 93.4 mV on the schematic and 98.4 mV extracted, signoff sim loadstep with
and without --schematic), which leaves 1.6 mV to its 100 mV limit. The extraction adds 1.19 pF
of wiring in the amplifier and about 4.5 % on every MIM (signoff/pending, mim-plate-overlap).
Which of them moves the peak was not isolated.

## Start-up peak on a fast supply ramp
Seen: the highest VOUT of a 1 us supply ramp at ss_rc_low, 120 C, 3.6 V, 0 pF rose from 1.817 V
on the schematic to 1.878 V with the amplifier extracted (signoff sim powerup, with and without
--schematic, at 542c2c2). Why: during the ramp the amplifier's enable enea follows VBAT until the
bias runs, so the shutdown switch does not hold VG and the pass gate floats. VOUT follows the
gate's capacitive division until enea falls near 1 us. The extracted amplifier puts 38 fF on OUT,
and VG lags VBAT by about 50 mV more at 0.99 us (a scratch copy of the run deck that saved VG,
enea and the amplifier's inner nets). Not mended: the startup row is met, and no row reads the
peak. It stays in signoff/pending (start-peak), since the fix belongs in erdlo_bias's enable.

## Noise bench: the loop gain read 27 dB
Seen: the first cut of benches/noise/regulator.sp, run in a scratch folder at tt, 27 C before
882d67e, read a loop gain of 27 dB at 10 Hz with a phase of 180 deg at 20 mA, where the loop is
over 100 dB.
Why: VREF's source carried `ac 1` as the input of the .noise analysis, and it stayed on through the
two injections at VG, so the AC runs that were meant to carry one excitation carried two. Fix:
VREF's source has `ac 0` in the netlist, is set to 1 for the .noise analysis alone and set back to
0 after it. The same scratch run then read 105 to 108 dB at 10 Hz with the dominant pole near
3 Hz, and over the sign-off run at 5749dc0 the fitted DC loop gain is 70.4 to 109.3 dB (noise
loop_db).

## Noise bench: alter with a variable in its name
Seen: the amplifier deck's five AC runs, one for each excitation (VREF and the four bias lines),
wrote transfers of exactly zero, and the model stopped on a zero DC gain. Why: `alter @$src[acmag]`
inside a `foreach` does not substitute the loop variable, and ngspice gives no error. Fix: the five
runs are written out, each with its own `alter` lines.

## Sink idle cut: each finger is light-load damping
Seen: the sink's idle is 17.0 of the 40.0 uA at tt, 3.6 V (benches/iq_blocks.sp), and we tried to
cut it in erdlo_sink by its width, which keeps it a fixed multiple of the replica and so of Ib. The
variants, each checked with `signoff sim` one bench and one corner at a time on tt, ss, ff,
ss_rc_low and ff_rc_high (every row of those benches met in each). No load is a copy of the
stability deck with loads of 0 and 10 uA, outside the locked rows. The start peak is powerup's
vout_peak_v at ss_rc_low with the 1 us ramp. The last column is the sink's current 145 to 195 us
after a 1 ms ramp at ss, -40 C, 2.1 V (iq_blocks):

| Sink | iq, tt, 3.6 V (uA) | phase_margin row, worst (deg) | No load, 50 pF, worst (deg) | Start peak (V) | Load-step overshoot, worst (mV) | After the slow ramp (uA) |
|---|---|---|---|---|---|---|
| four fingers, DC path of two nfets at L = 20 gated from ena (55f84f9) | 40.04 | 49.44 | 50.8 | 1.878 | 490.8 | 29.0 |
| two fingers, the same pair | 31.55 | 45.95 | not run | not run | 554.6 | 289 |
| three fingers, the same pair | 35.80 | 47.75 | 44.3 | 1.976 | 515.4 | 53.7 |
| three fingers, the pair at L = 10 (ec12df2) | 35.80 | 47.79 | 41.5 | 2.000 | 518.0 | 8.2 |
| three fingers, 2 MOhm from vqfg (8ad745f) | 35.80 | 47.69 | 45.0 | 1.986 | 514.6 | 8.1 |
| four fingers, the pair at L = 10 | 40.04 | 49.49 | 47.9 | 1.901 | 493.2 | 10.9 |
| four fingers, 2 MOhm from vqfg (dabf4c0, taken) | 40.04 | 49.39 | 51.7 | 1.887 | 489.9 | 10.8 |

Why: the sink runs in weak inversion at idle, so its gm is its current over n UT, and that gm
through Cs is the damping of the output pole at light load. Each finger less costs about 2 deg of
the locked row (at 0.2 mA, ss, -40 C, 3.6 V, 50 pF) and 6 deg at no load. Its width also sets how
much it takes while VOUT follows the pass gate's division on a 1 us ramp before the bias runs,
which is the start peak (signoff/pending, start-peak). Feeding the replica in erdlo_bias from 1 Ib
instead of 2 Ib, with four fingers, keeps the width (start peak 1.888 V) but halves the gm just the
same: iq 30.82 uA, row 45.86 deg at ss (51.4 at ss_rc_low, 54.9 at ff), no load 35.3 deg, overshoot
518.3 mV at ss, 120 C, 3.6 V, 0 pF (a copy of dabf4c0 without XMQ2, not kept).
Fix: none for the idle. Four fingers stay, and the quiescent goal of 30 uA waits for a cheaper
damping. The runs used a copy of signoff/erdlo.toml whose limits leave out the eleven _lq rows,
because `signoff sim` refuses a bench that any of them reads, and the decks take no lq yet.

## Sink gate after a slow supply ramp
Seen: after a 1 ms VBAT ramp at ss, -40 C, 2.1 V the sink took 29.0 uA 145 to 195 us after the
ramp's end against 11.0 uA after an EN start, and 144.7 uA at ss_rc_low (iq_blocks at 55f84f9).
During the ramp it took up to 42 mA. With three fingers the window read 53.7 uA.
Why: the loop captures VOUT at VBAT = 1.62 V, and VOUT's jump lifts the gate through Cs. The reset
switch (gate on qrst = VBAT) and the DC pair (gates on ena = VBAT) pass vqfg, about 0.78 V, so
both are nearly off while VBAT is below about 1.9 V. After qrst falls only the pair pulls the gate
back, with a time constant near 100 us at 2.1 V, -40 C. The pair at L = 10 emptied it in time but
halved how long the gate keeps a step (out_sink_step's coupling 2 to 3 us into a 0.2 V step fell
from 0.53 to 0.31 at tt, and its 1.8 to 3.6 V ramp no longer reached 20 mA), because the pair's
conductance grows with VBAT and temperature.
Fix: the pair is replaced by a 2 MOhm res_high_po from vqfg to the gate, Cs x R = 10 us at every
corner and every VBAT. At dabf4c0 the sink takes 10.8 uA in that window, as after the EN start,
and 14.5 uA at ss_rc_low. During the ramp it peaks at 29 mA and is under 20 uA by VBAT = 1.78 V.
out_sink_step reads a coupling of 0.75 and 20 mA at a 1.05 V rise (make blocks' tt deck). The
powerup bench's ground current before the first load edge is at most 59.0 uA (the ff, 120 C idle)
over tt, ss, ff, ss_rc_low and ff_rc_high, against 77.0 uA at ss, -40 C before. The cell's ena pin
is no longer used inside it.

## Noise bench: the composed loop with ideal bias lines
Seen: the first loop composed from the block runs, with the amplifier's bias lines held by ideal
sources, agreed with the whole regulator's loop within 0.15 dB up to 3 MHz but read 1.6 dB and
9.8 deg apart near the unity-gain frequency, 11.4 MHz against 9.5 MHz (tt, -40 C, 0 pF, 20 mA;
scratch decks on the noise bench's run folder of `signoff sim signoff/erdlo.toml noise --corner
tt` at a1d0b37). Why: the bias lines come from diode-connected devices at about 1 uA, so they are
no AC ground at megahertz, and the bias's power-good input on FB loads the loop as well. Fix:
benches/noise/ea_loop.sp feeds the amplifier from erdlo_bias, with FB on the bias's FB input as
the top level wires it. Fed by the bias with its FB input held apart, the same point read
0.17 dB, and with both 0.0025 dB (noise loop_err_db_hi at 662104b).

## Noise bench: the amplifier's servo found FB far below VREF
Seen: with the bias in the amplifier's loop deck, the FB servo settled at -65 V at ss, -40 C,
2.1 V, at -9.7 V at ff, -40 C and at 0.40 V at ss_rc_low, 120 C, and the composed loop read
positive feedback at 10 Hz (`signoff sim signoff/erdlo.toml noise --corner ss,ff,ss_rc_low` one
corner a run, at 662104b and the edit after it). Why: a low FB trips the bias's power-good input,
qrst rises and resets vrs towards the start of its soft-start (0.24 V), and an unbounded servo
follows it, so the deck has a second solution. Fix: the servo's reach is bounded by a tanh to
10 mV either side of vrs, Newton starts from FB = vrs, and the bench fails if FB rests beyond
80 % of that reach. Every corner then ran (same commands at 5f0a072).
## The pull-up of VG fires 40 ns late on a load release
The first cut of erdlo_drive (sensor 0.4 of the replica, limit 8 vbn units, mirror x20 of
PMOS 4/1 : 80/1) took the release's peak at ss, 120 C, 3.6 V, 0 pF from 2.291 V to 2.158 V
(`signoff sim build/dev/erdlo.toml loadstep --corner ss --at temp=120 --at vdd=3.6 --at cload=0`
on the cells of c3361aa with the first cut's sizes, VG and the drive's nodes saved in a copy of the
composed deck). VOUT
rises 0.23 V within 25 ns of the edge's start: with no output capacitor only the pass device's
Miller share and the sink hold it. The mirror's node du rests at VBAT, behind the 1 uA dead zone,
and must fall about 0.8 V to turn MUo on; at the sensor's few microamperes into about 0.3 pF that
takes 40 ns, and VOUT has peaked by then. Three more cuts, each in the same copy of the deck:

| Cut | Sensor | Limit | Mirror | Peak |
|---|---|---|---|---|
| 1 | 40/1 | 32/1 (8 units) | 4/1 : 80/1 (x20) | 2.158 V |
| 2 | 80/1 | 32/0.5 (16 units) | 8/0.5 : 80/0.5 (x10) | 2.083 V |
| 3 | 100/1 | 16/0.5 (8 units) | 4/0.5 : 80/0.5 (x20) | 2.169 V, VOUT rings on the edge |
| 4 | 80/1 | 16/0.5 | 2/0.5 : 40/0.5 (x20) | 2.097 V |
| 2 with 2 pF from VOUT to VG | | | | 2.094 V |

The pull-up's current peaks near 30 uA in every cut, far under its bound: it is the delay that
sets the peak, not the bound. Cut 2 stands. A faster path needs du biased just under the mirror's
threshold at rest with no current onto VG, which a dead zone of this kind cannot give; the row
release_peak stays pending with its figure.

## A VBAT step up leaves the amplifier's cascode node high, and VOUT dips after the peak
With the pull-up, the 2.1 -> 3.6 V step in 1 us at 20 mA, ss, -40 C, 0 pF peaks at 2.179 V
instead of 2.600 V, but VOUT then falls to 1.422 V with VG held at 2.18 V for about 1.5 us
(`signoff sim build/dev/erdlo.toml supplystep --corner ss --at temp=-40 --at iload=20e-3
--at cload=0` at c3361aa, VG and du saved in a copy). During the step the pull-up is on
(du 0.9 to 1.1 V under VBAT) and VG follows VBAT at 1.5 V/us, but 60 mV behind what 20 mA at
1.8 V needs. After the step VG does not fall for 1.5 us: FB lags VOUT through the divider's Cb
doublet (1.349 V at 151.2 us, with VOUT at 2.109 V, and still 1.212 V when VOUT is down to
1.603 V), so the amplifier goes on holding VG up; and Cline (1.4 pF from VBAT into n4) with Cc's
n4 share has lifted the NMOS cascode's source from 0.14 to 0.83 V, which the mirror's 2 uA must
discharge before the output can pull VG down. The row supply_step_low stays pending with its figure.

## A fast VBAT rise fires the amplifier's pull-down against the pull-up
The amplifier's pull-down senses VOUT on gq, which rests at its replica qr through Rq. On a VBAT
ramp of slope r, gq lags qr by Rq x Cq x r, whatever capacitance gq also has to VBAT, since Cq's
other plate is on VOUT: 135 mV at 1.5 V/us with Rq = 30 kOhm, beyond the two-unit dead zone. So
through every 1 us step of 1.5 V the pull-down pulled VG down at its bound (dq at 1.0 V) while the
pull-up pulled it up. Three cuts. The first ran over the corners with signoff (`signoff sim
build/dev/erdlo.toml supplystep --corner C --at temp=-40,120 --at iload=1e-4,20e-3 --at
cload=0,50e-12` for ss, tt and ff, on c3361aa's cells with the capacitor added); the others on a
copy of the composed deck at ss, 120 C (20 mA, 50 pF and 0.1 mA, 0 pF) on 2fb15df's cells, with the
change made in the copy:

| Cut | Step, 20 mA, 50 pF | Step, 0.1 mA, 0 pF | Dip's return, 0.1 mA |
|---|---|---|---|
| as built at 2fb15df | 1.525 to 2.249 V | 1.511 to 2.164 V | 2.149 V |
| 1 pF from VBAT onto the pull-up's sensor gate (every corner, load and capacitor) | 0.89 to 2.20 V | | up to 2.007 V |
| 2 pF the same | 0.57 to 2.12 V | | up to 2.276 V |
| a level pull-up: FB against vrs in a 1:16 pair, x8 into du | 1.306 to 2.216 V | 1.630 to 1.979 V | 2.098 V |
| Rq = 7.4 kOhm in erdlo_ea | 1.577 to 1.968 V | 1.599 to 1.913 V | 1.967 V |

The coupling from VBAT fired the pull-up on every rise and overshot VG at light load; the level
pull-up idled near its dead zone and did nothing against the pull-down's 60 uA. Shortening Rq
removes the cause, and Cq still couples a fast fall of VOUT at once: the load steps moved by at
most 3 mV. The amplifier's layout took the shorter resistor; its ring tie had sat on the VSS
track where the longer ring crossed it, and now has its own strap (DRC li.6 until then).

## The pull-up missed the recovery from a step from no load
With Rq shortened and the pull-up's limit at the unit's length, upstep_peak at ss_rc_low, 120 C,
3.6 V, 0 pF from 0 mA read 107.4 mV against 100 (`signoff sim build/dev/erdlo.toml loadstep
supplystep linestep` at 3ab207a). The 0.8 V undershoot drags the pull-up's gu down by
0.7 V, and its replica node qu with it; when VOUT comes back, gu is back only 30 mV above qu and the
sensor stays under its dead zone, so VG sits 6 mV under its 20 mA level for 1 us. A capacitor on qu
made it worse (2 pF: 120 mV; it held gu lower); Ru = 15 kOhm too (120 mV). Ru = 56 kOhm keeps gu
up through the recovery: 91.2 mV at worst over the 80 points, and the dip's return met at every
corner (the same command at 9d3d3f6).

## The gate drive passes VOUT onto VG near the loop's crossing at ff, 120 C
With erdlo_drive in the loop, the composed loop read 1.30 dB off the whole loop at ff, 120 C,
20 mA (loop_err_db_hi; `signoff sim build/dev/erdlo.toml noise` at 9d3d3f6 with the drive's
figures not yet in the composition), against 0.003 dB without the drive. There the sensor rests
near its dead zone: du sits 116 mV under VBAT, MUz is in triode at about the sensor's current, and
du's node passes gu's swing on at about unit gain; MUo's gate-drain capacitance carries it onto VG.
With MUo's drain moved to VBAT in a copy the error fell to 0.11 dB; with the dead zone at 1.5 or 2 uA
it was 0.66 and 0.49 dB. The path is small against the loop (every phase margin row is met), so the
drive stays as it is and the noise bench takes it in as a block: its current into VG per volt at
VOUT and its admittances (benches/noise/drive.sp), 0.155 dB at worst over the corners (the same
command at 79de06e).

## An adaptive bias of the pull-up: faster from 20 mA, at the cost of recovery
To answer within about 20 ns from 20 mA, replicas of the pass device at 1/1000 (PMOS 2.6/0.5 with
the pass device's VSG) raised the pull-up's rest (into qu), its dead zone (into du) and its limit
(through an NMOS mirror at su) with the load, by about 20 uA at 20 mA and 20 nA at no load. Four
cuts on loadstep at ss, 120 C, 3.6 V, 0 and 50 pF, from 0 and 0.1 mA (`signoff sim
build/dev/erdlo.toml loadstep --corner ss --at temp=120 --at vdd=3.6 --at cload=0,50e-12 --at
ilow=0,1e-4` on 756e247's cells with the devices added):

| Cut | Dead zone | Limit | release_peak | Recovery, worst | upstep_peak |
|---|---|---|---|---|---|
| without | 1 uA | 8 uA | 1.987 to 2.106 V (every corner) | 2.80 us | 91.2 mV |
| 1 | 1 uA + 2 I | 8 uA + 1 I | 2.096 to 2.104 V | 4.77 us | 103.3 mV |
| 2 | 1 uA + 2 I | 8 uA + 4 I | 1.955 to 1.979 V | 4.90 us | 102.1 mV |
| 3 | 1 uA + 1.5 I | 8 uA + 2 I | 1.970 to 2.008 V | 4.81 us | 102.6 mV |
| 4 | 1 uA + 2 I | 2 uA + 4 I | 1.974 to 2.043 V | 4.62 us | 101.5 mV |

(I is the replica's current, 20 uA at 20 mA.) In cut 1 the limit stayed under the dead zone and
the path never fired. Cut 2 holds the release under 1.98 V, but the pull-up then drives VG 0.4 V
past the pass device's off level (3.39 V at 50 pF from 0 mA), VOUT falls to 1.49 V after the
release and rings back through the pull-up for 4.9 us, against the 5 us recovery limit; the
up step's recovery rose from 1.9 to 3.0 us and its peak over 100 mV. The adaptive bias is not
kept; bounding VG's rise by the pass current's fall, as D1 bounded the pull-down, is the next
step.

## The pull-up's bound halved
To see whether the pull-up's 80 uA bound drives VG past its target after a VBAT step (VOUT at
1.38 to 1.62 V after the 2.1 -> 3.6 V step at 25 of the 80 points), the limit MUl was halved to
four units (`signoff sim build/dev/erdlo.toml supplystep loadstep` on 9d3d3f6's cells with
MUl = 64/4). Every row moved the wrong way: supply_step_low 1.379 V at worst (25 points out),
supply_step_high 2.042 V (12 out), dip_peak 1.984 V (2 out, none before), upstep_peak 107.3 mV
(4 out), release_peak 2.026 to 2.135 V. The bound stays at eight units. The dip after the step
comes from the pull-up's slow relaxation (gu keeps VG rising for about 0.5 us after VOUT stops
rising) together with FB's lag, not from its size.

## Shutdown drew more than the running regulator
With EN low the regulator drew 38.2 to 48.1 uA at 2.1 V and 150.6 to 203.3 uA at 3.6 V after a
power-up with EN low, over the five corners at -40 and 120 C, against about 41 uA running at tt
(`signoff sim build/dev/erdlo.toml shutdown -j 4` on the cells of 6f41293). After a run it read
the same at 120 C by the record's end, 470 us after EN fell, and under 1 nA at -40 C, where the
node below leaks down more slowly than the bench waits. No bench had read the supply current
with EN low.

The power-good comparator's tail is off in shutdown, and XMCR1 to XMCR3, whose gates stay on
VREF, tie its output no to the tail node ct, which leaks low. XMC2P was then fully on against
XMC2D, which held o2 at VSS. At ff, 120 C, 3.6 V no sat at 0.09 V.

A pfet from VBAT to no, gated by ena, was tried first. It cut the shutdown current to 5 nA at
that corner, but cmp then read "good" when EN rose. Until the start-up branch raised x, pgb
fell for 0.9 us and the release timer charged to 0.87 V before the bias ran. XMC2D is now a pfet
that holds o2 at VBAT in shutdown instead. XMC2P's drain then sits at its source, so no may float
at any level, and cmp reads "not good" until the comparator decides. The shutdown current is at
most 0.024 uA over the 40 values (237f0c8, same command), and the start-up at ss moved by at most
0.15 us.

An operating point with EN low (the shutdown bench's deck with VBAT held at 3.6 V) at ff and ss,
120 C, and tt, -40 C, showed no device carrying more than 13.2 nA. The largest currents are the
pass device's off-current into the sink's output pull-down and the leakage of the enable and qrst
buffers.
