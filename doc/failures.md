# Design failures

Each failure met while building erdlo: what was seen, why, and what changed. Newest last.

## Pass device in one instance found no model
Seen: erdlo_pass as one pfet_g5v0d10v5 of W = 2628 um gave ngspice's "could not find a valid
modelname" (benches/blocks/out_pass.sp). Why: the kit bins its model on the instance's total
width, and the widest bin ends at 1010 um. Fix: three equal instances of 876 um (44 fingers each).

## Sink idled at 2.4 uA instead of 1 uA
Seen: a W = 1000 um sink with vqfg from the W = 100 um replica at 0.1 uA idled at 2.4 uA at tt
(benches/blocks/out_sink_step.sp). Why: the sink's drain sits at 1.8 V against the replica's
0.47 V, and drain-induced barrier lowering at L = 0.5 um lowers its threshold. Fix: W = 400 um,
which idles at 0.95 uA.

## Sink gate sagged at 120 C
Seen: with W = 1, L = 1 pseudo-resistor devices and a 4 um reset switch, the sink's gate sat 222 mV
(ss) and 72 mV (ff) below vqfg at 120 C, cutting the idle current about 100 times. Why: the
junction leakage of the switch and pseudo-resistor drains on the gate outweighed the
pseudo-resistor's own conduction. Fix: L = 0.5, two-finger pseudo-resistor devices and a 1 um
switch: 61 mV and 9 mV (operating points with gmin set to 1e-18, out_sink_off.sp).

## Block benches ran each analysis twice
Seen: doubled run times. Why: a `.dc` line in the deck plus `run` in `.control` runs the analysis
twice in batch mode. Fix: each analysis once, from `.control`.

## Divider mismatch bench not repeatable
Seen: the 40-sample divider run changed from run to run. Why: `set rndseed` inside `.control`
comes after the netlist's random draws. Fix: `.option seed=1` in the netlist.

## Settled windows saw the load edge
Seen: the first whole-regulator power-up at tt printed vout_err_mv = 1092 and start times of
150 us although VOUT sat at 1.8002 V (signoff sim powerup --corner tt). Why: benches/post.py ended
each settled window at the middle of the next load edge; with no output capacitor, VOUT falls
within nanoseconds of the edge's start (0.1 mA drawn from about 4 pF for 5 ns is 0.13 V). Fix: a
window ends where the load has moved 0.01 % of its step; tests/test_post.py checks it.

## Load-step edges taken from the start-up's 0 to 0.1 mA ramp
Seen: loadstep printed t_rec_us = 30.7 on a 20 us plateau. Why: the edge finder took the 0 to
0.1 mA ramp after the start as the first up step. Fix: a step is found at the middle of the
load's range, and its start from the load's own level 1 us before; the synthetic load-step case
now holds that ramp too.

## NMOS cascode mirror in triode
Seen: the amplifier's mirror, W = 6, L = 10 at 2 uA, sat at Vds = 0.19 V against a Vdsat of 0.23 V
at tt (benches/blocks/ea_dc.sp). Why: W/L = 0.6 at 2 uA is too deep in strong inversion for the
0.3 V that the vcn cascodes leave. Fix: W = 10, L = 8 (Vdsat 0.16 V), 80 um2, still inside budget
line 3 (0.78 of 0.9 mV).

## The amplifier's pull-down path leaked into the offset
Seen: at ff, 120 C the f2 sensor (W = 2, L = 1) leaked 34 nA onto OUT, +1.4 mV at VOUT
(ea_dc.sp). Why: subthreshold leakage at Vsg = 0.5 V, multiplied by the x12 mirror. Fix: W = 1,
L = 4 (4.6 nA, 0.2 mV).

## Cascode compensation rang at 0.1 mA and 50 pF
Seen: with the divider's 1 pF feed-forward capacitor, no Cc from 0.5 to 8 pF gave more than 3 to
15 degrees at 0.1 mA and 50 pF; a transient with Cc = 4 pF rang at 3.3 MHz (ea_loop.sp, tt); the
whole regulator's first stability run showed 6 degrees (signoff sim stability --corner tt). Why:
the folding node f2 is low-impedance only up to gm_c/Cc, and its cascode at 2 uA has gm_c = 28 uS,
no more than the loop's input transconductance (2/3 x 45 uS). A lag capacitor of 6 pF from FB to
VSS restored the margin but made VOUT overshoot at start-up (FB lags VOUT by about 0.75 us while
VOUT rises at 3 V/us). Fix, taken with that cost: Cb = 6 pF in erdlo_div (PM at 0.1 mA, 50 pF from
16 to 53 degrees at tt, -40 C, 3.6 V). The start-up overshoot stays open: VOUT peaks at 2.67 V
(tt, 1 us ramp) and 2.82 V (tt, 120 C) in the first whole sign-off run (powerup), listed in
signoff/pending.

## AC operating points from a transient alone were off their settled state
Seen: stability at tt, 120 C, 3.6 V, 50 pF printed 28.9 degrees at 0.1 mA with VG = 2.998 V, where
a 3 ms transient power-up of the same netlist settled at VG = 2.955 V (signoff sim stability; the
power-up was the bench's netlist with VBAT ramped over 40 us, run by hand in the same ngspice
set-up). Why: `optran 0 0 0` skips Newton and takes the state of its fixed-step transient after
100 us as the operating point; that state held the sink's quasi-floating gate at 0.196 V against
0.255 V, not a DC solution. Fix: `optran 1 1 1`, ngspice's usual sequence (Newton, gmin stepping,
source stepping) with the transient as the last resort; its points matched the settled power-ups
within 0.1 mV at tt 120 C 3.6 V, ss -40 C 2.1 V and tt -40 C 3.6 V, and the phase margin at tt,
120 C, 3.6 V, 0.1 mA, 50 pF reads 63.7 degrees. Every AC bench prints vout_op_v and vg_op_v.

## Amplifier gain read at a false operating point
Seen: with Newton first, ea_gain at ss printed -43.6 dB at no load, then VOUT = 0.51 V at 0.1 mA
(signoff sim ea_gain --corner ss). Why: at ss, -40 C and no load, Newton fails, and the `ac` that
follows solves its own operating point again from the last state and lands on a false one (VOUT
1.86 V with the pass device off); later loads start from it. Fix: the loaded points (0.1, 20 mA)
come first, by Newton; no load last, from the transient point, which agrees with a 1 ms power-up
(VG 1.1575 against 1.1576 V); and the bench prints nan where the injected loop is not closed at
the AC point. Figures 78.2, 75.3 and 78.2 dB.

## Power-up bench's EN restart fell inside a slow ramp
Seen: the first whole sign-off run (signoff run, -j 2) gave no figure for the 1 ms ramps at ff:
"unexpected sequence ... EN down []" (benches/post.py powerup). Why: the timeline started 150 us
after VBAT crossed 2.1 V; at 3.6 V a 1 ms ramp crosses 2.1 V at 583 us, so the EN restart at
863 us came before the ramp's end and EN's PWL went back in time (at 3.0 V, 980 us against 1 ms).
Fix: the load step comes at the later of that time and the ramp's end plus 20 us; ff and tt at
1 ms, -40 C now read 0.44 and 0.39 mV (signoff sim powerup --corner ff,tt --at tramp=1e-3).

## VG pull-down: f2 sensor too weak, then a VOUT-coupled sensor that remembered too long
Seen: the 0.1 -> 20 mA step undershot by 1223 to 1515 mV at every corner; the f2 sensor (MT, W = 1,
L = 4) peaked at 13.5 to 14.7 uA (signoff sim loadstep, ss -40 C 2.1 V). Why: MT idles 0.5 to 0.8 V
below its threshold, so f2 must collapse first, and its size was capped by its idle leakage.
Attempt 1: MS, a PMOS whose gate gq is coupled to VOUT by Cq = 2 pF and DC-fed from a weak-inversion
replica diode through two triode PMOS (W = 0.42, L = 20, gates on VSS), into a dead zone (a 2 uA sink
that swallows MS's idle) and a x12 mirror onto OUT. Block bench (ea_step.sp, ss -40 C 2.1 V): 522 mV
at 0 pF, 484 mV at 50 pF, 255 to 372 uA peak; loadstep ss -40 C 2.1 V 0 pF: 709 mV. At ff 120 C
3.6 V without the sink (ea_step.sp, 50 pF) VOUT never settled after the down step (t_rec_dn 20 us).
Why: the triode feed has ~1 MOhm at ff (tau ~2 us), so gq followed the overshoot up and read VOUT's
return as a fall; each firing pumped VOUT up again, a relaxation oscillation.
Attempt 2: the same with a 10 MOhm res_xhigh_po feed (tau 20 us), MS W = 60, replica W = 240: loadstep
ss -40 C 2.1 V 419 / 334 mV at 0 / 50 pF, but at ff 120 C 3.6 V VOUT oscillated by 0.3 V from
start-up on and never recovered. Why: with a long memory, VOUT's slow return from the start-up
overshoot (3.6 V, about 10 mV/us) is a standing "fall" of slope x tau = 0.2 V; a 1 us feed still
fired on the fast fall the sink makes after a down step (1.6 V/us), ping-pong with the sink,
t_rec 7.1 us at ff 50 pF. Fix: tau = Rq Cq = 150 ns (a differentiator: only a load edge falls that
fast), see erdlo_ea's sizing comments for the result.

## Stability bench operating points that are not solutions
Seen: with the VOUT-coupled pull-down in erdlo_ea, stability at ss -40 C 2.1 V (0 and 50 pF)
printed vout_op_v = -0.68 V at 1 and 20 mA and could not measure a crossing, and ff -40 C 2.1 V,
50 pF printed 34 deg at 0.1 mA from a transient operating point (VOUT 1.79983 V) against 63.6 deg
before (signoff sim stability --corner tt,ss,ff). A copy of the bench's deck that prints VBAT
shows 1.05 V at that point: ngspice's gmin stepping reported a half-way source-stepping state as
converged. Why: the bench's second and third `op` (after an `ac`, with only the load changed) are
numerically fragile at -40 C, 2.1 V; the same failure appears with the earlier erdlo_ea plus one
dummy nfet with all four terminals on VSS (its copy of the ss -40 C 2.1 V deck). It is not a
circuit state: a standalone op of the same netlist at 1 mA converges at 1.7996 V, and ea_loop.sp
(ss and ff, cb = 0) gives the loop the same margins with and without the pull-down (within 2 deg).
Which corners fail moves with any change of the netlist: with the final erdlo_ea (Rq in
res_high_po) it is ff -40 C 2.1 V (0 and 50 pF) instead; ss -40 C 2.1 V measures 75.5 / 65.2 deg
(0 / 50 pF; 74.7 / 63.0 before the pull-down), while at tt -40 C 2.1 V, 50 pF every op fell back
to the transient (VOUT 1.7998 V at 0.1 mA against 1.80003 V by Newton before) and read 50.1 deg
against 70.4. ea_loop.sp (cb = 0, ideal bias, tt/ss/ff and tt/ff at -40 C 2.1 V) gives the final
erdlo_ea 66.1 deg at least, within 2 deg of the earlier amplifier at every load and capacitor.
Not fixed: the bench's operating-point sequence needs to be made robust (a fresh op per load).

## VG pull-down active before the bias had started
Seen: in powerup at tt, -40 C, 1 us supply ramp, 50 pF, the pull-down's mirror gate dq sat at
0.85 V during the ramp (VBAT 1.6 to 2.6 V, vbn 0.03 V) and MO held VG low; later in that run the
simulation left the physical range (VOUT 3.47 V on a 3.0 V supply, 95 mA in VSS; signoff sim
powerup --corner tt). Why: with vbn not yet up, the dead-zone sink and the replica current are
both zero, but MS still conducted from VBAT. Fix: MS draws through MSL, a vbp-biased limiter
(W = 200, L = 1), off until the bias is up; the same case then peaks at 10.7 mA in VSS and VOUT
at VBAT, as before the pull-down was added. W = 40 was too tight (see erdlo_ea's comments).

## Down-step overshoot depends on the sink gate's history
Seen: with the pull-down in place the 20 -> 0.1 mA overshoot rose from 522 to 827 mV (loadstep,
tt -40 C 3.6 V 0 pF), although the path is off on a rising VOUT: disconnecting MO or Cq gave
600 mV. Why: the sink's quasi-floating gate g sat at -0.40 V before the up step (its DC level is
vqfg, about 0.4 V): the start-up overshoot's descent pushed it down and the pseudo-resistor does
not bring it back within 100 us. Without the pull-down the up step's collapse of VOUT to 0.37 V
and its recovery pushed g up to +0.34 V, which primed the sink for the down step; with it, VOUT
stays above 1.5 V and g stays low. Not fixed here: it is erdlo_sink's (g must be restored after
the start, e.g. by holding qrst until the start-up overshoot has been emptied).

## Pull-down's feed resistor blew up the power-up transient
Seen: powerup at tt, 120 C, 1 us ramp, 0 pF printed vout_err_mv = 1098 (3.5 before); at the
second load step (480.7 us) the solution jumped within one time step to gq = 38 V, qr = -5.8 V,
VOUT = 4.4 V on a 3.0 V supply and -67 mA in VSS (signoff sim powerup --corner tt; the same deck
with the kit's spinit reproduces it). Why: Rq was a 6.8 um res_xhigh_po, whose body resistance is
an expression of the voltage across it (large on a short unit), a nonlinearity the time step did
not follow. Fix: Rq is a res_high_po (linear model), w = 0.35, l = 49.2 (50 kOhm): the same case
gives 3.53 mV, and the load step is unchanged (ss -40 C 2.1 V: 427.5 / 355.5 mV at 0 / 50 pF).

## Light-load oscillation at 50 pF, attempt 1: more sink idle alone
Seen: with no load and 50 pF the regulator oscillated between 1.66 and 2.03 V after power-up
(signoff sim powerup, tt, -40 C, 3.0 V); the stability deck's loop at no load read -27 deg (tt,
-40 C, 3.6 V, benches/blocks/light_load.sp). Tried: the vqfg replica fed with 2 Ib instead of Ib/10
(two vbp units in parallel), which raises the sink's idle about 20 times. Result: no change in any
AC figure, because the Newton operating point held the sink's gate at 6 mV instead of vqfg
(0.62 V): its only DC path, the back-to-back diodes, passes femtoamperes, less than gmin. With the
gate held at vqfg by an ideal 1 GOhm in a copy of the cell, no-load PM rose from -20 to 31 deg
(10 uA 38, 30 uA 51, 0.1 mA 85; light_load.sp, tt, -40 C, 3.6 V, 50 pF), and the power-up still
oscillated, 1.57 to 2.09 V (the signoff powerup deck, tt, -40 C, 3.0 V, 50 pF, with those cells).
Why: at no load the crossing (0.5 to 0.6 MHz) lies between the divider's lag pole and zero (0.21
and 1.06 MHz), where the phase dips to -150 deg; the sink's gm alone does not move it out.

## Light-load oscillation, attempt 2: Cc retune, and what the power-up showed
Tried: Cc from 24 to 34 um (1.15 to 2.33 pF), with the sink's gate held at vqfg as above. PM at no
load 22 / 31 / 42 / 46 / 51 / 57 deg for Cc = 18 / 24 / 30 / 32 / 34 / 36 um, and 0.1 mA 53 / 85
/ 63 / 57 / 53 / 50 deg (light_load.sp, tt, -40 C, 3.6 V, 50 pF); Cb at 38 or 70 um did not help
(34 and 27 deg at no load). With the real cell (gate at 6 mV in the Newton point) the same Cc gave
38 deg at 0.1 mA: whatever the bench sees of the sink decides the Cc. Power-up with Cc = 34 um
(replica W = 5 instead of 100 for the idle, tt, -40 C, 3.6 V, 50 pF): clean after the VBAT start,
but a limit cycle of 1.66 to 1.96 V after the EN restart. Why (node waveforms of that run): the
restart's ringing dipped FB under the power-good threshold, qrst rose, and the reset switch tied
the sink's gate to vqfg through a few kOhm, a 2 MHz corner with Cs, so the sink's damping was gone
while the ringing lasted, and the ringing kept qrst high. After a start the gate also kept
whatever VOUT's settling put on Cs: 0.66 V below vqfg (sink off) at tt, 3.6 V (iq bench).

## Light-load oscillation, attempt 3 (taken): reset through 300 kOhm and a DC path for the gate
Fix: the reset switch reaches the gate through Rs = 300 kOhm of res_high_po (Cs x Rs = 1.5 us,
corner 0.1 MHz, so the gate follows VOUT at the crossing while qrst is high), and Mr (W = 0.42,
L = 20, gate on VOUT) returns the gate to vqfg after qrst falls; idle from 2 Ib; Cc = 34 um.
Power-up at no load, 50 pF, tt, -40 C: vout_err 0.17 mV (0.41 mV for the 1 ms ramp), start
17.4 to 17.6 us (signoff sim powerup --corner tt --at cload=50e-12 --at temp=-40). iq at tt
37.5 uA (2.1 V) and 38.1 uA (3.6 V), against 19 uA before (signoff sim iq --corner tt). Recovery
1.5 to 3.6 us over tt/ss/ff, -40/120 C, 2.1/3.6 V at 50 pF; undershoot 1.16 to 1.50 V against
1.41 to 1.52 V before at -40 C, 2.1 V (signoff sim loadstep). The cell comments hold the sizes.
The stability deck first could not measure tt and ss at -40 C, 2.1 V: see the next note (the
sources were at half value there); then the phase_margin row reads 47.6 to 113 deg at 50 pF. light_load.sp takes its point from a 300 us transient power-up
alone; it matches the Newton figures within 0.2 deg at tt, -40 C, 3.6 V.
Seen next: after a 1 ms VBAT ramp at ss, -40 C, 2.1 V the sink carried 6.8 mA until the next
load step (ignd_ua 6731, signoff sim powerup --corner ss --at cload=0; 14 to 16 uA before). The
regulator comes up at VBAT = 1.55 V and VOUT tracks VBAT; qrst is high but equals VBAT, and Msw
needs VBAT > vqfg (0.78 V now, 0.62 V at Ib/10) + its threshold with body effect, about 1.9 V, so
g followed VOUT to 1.47 V; qrst fell at VBAT = 1.90 V, before Msw had conducted, and Mr, gated
from VOUT (VGS 1.02 V, below threshold there), left g at 1.17 V 250 us later. Fix: the DC path
gated from ena (VBAT) as two devices in series (a new sink pin, ena): ignd_ua 26 to 68 after that
start, all powerup runs at 0 and 50 pF met (0.07 to 2.5 mV, start 3.9 to 16.5 us), but for the four ff
runs with the 1 ms ramp, which the deck cannot time: at 3.6 V its EN fall, t21 + 280 us = 863 us,
comes before the ramp's end, so EN's waveform runs back in time (any cells). Cost:
the coupling 2 to 3 us into a step falls to 0.53 (tt) and 0.47 (ff); load-step overshoot 0.26
to 0.44 V as before (signoff sim loadstep, 50 pF).
Figures of the taken design, light_load.sp (50 pF, transient operating point), PM at no load / 0.1
/ 1 / 20 mA in deg: tt 27 C 3.0 V 51.0 / 57.2 / 60.0 / 78.9; tt -40 C 2.1 V 51.4 / 57.7 / 66.4 /
112.9; tt -40 C 3.6 V 51.5 / 53.5 / 60.6 / 77.0; tt 120 C 2.1 V 46.0 / 68.2 / 65.6 / 64.2; tt 120 C
3.6 V 46.2 / 69.7 / 57.8 / 77.2; ss -40 C 2.1 V 51.6 / 55.2 / 64.2 / 114.0; ss -40 C 3.6 V 49.1 /
49.6 / 58.2 / 75.7; ss 120 C 2.1 V 46.2 / 63.7 / 63.9 / 62.9; ss 120 C 3.6 V 45.7 / 61.3 / 55.2 /
75.9; ff -40 C 2.1 V 51.4 / 60.8 / 68.8 / 112.3; ff -40 C 3.6 V 53.0 / 57.1 / 63.2 / 78.5; ff 120 C
2.1 V 46.4 / 76.5 / 67.9 / 65.7; ff 120 C 3.6 V 47.4 / 83.1 / 60.6 / 78.6. With 0 pF, no load:
79.3 (tt 27 C) and 66.3 (ff 120 C 3.6 V). The hot corners sit at 46 to 47 deg with no load: the
sink's gm per ampere falls with temperature.
Those figures are with the first DC path (one device gated from VOUT). With the ena-gated pair
(taken), light_load.sp, 50 pF, no load / 0.1 / 1 / 20 mA: tt 27 C 3.0 V 48.8 / 57.1 / 59.9 / 78.9;
ss -40 C 2.1 V 50.2 / 54.6 / 64.1 / 113.9; ss -40 C 3.6 V 48.6 / 51.2 / 58.5 / 75.7; tt 120 C 3.6 V
43.9 / 69.6 / 57.7 / 77.2; ss 120 C 3.6 V 43.7 / 61.3 / 55.2 / 75.9; ff 120 C 3.6 V 45.0 / 83.0 /
60.6 / 78.6; at 0 pF, no load, 77.3 (tt 27 C) and 68.2 (ss 120 C 3.6 V). The pair conducts more
at 3.6 V, and the coupling corner Cs x R moves up. Four in series gave 45.2 / 45.9 / 47.4 deg at
no load at the three hot 3.6 V corners but left 1.23 mA in the sink 150 us after the slow start
at ss, -40 C (68 uA with two), so two were kept: no load sits at 43.7 deg at worst, outside the
locked rows (0.1 to 20 mA), which read 47.6 deg at worst (signoff sim stability, 50 pF).
The sink's idle, now held by the pair in the DC staircase too, takes the pass device's leakage at
ff, 120 C: load_reg 0.046 mV/mA and VOUT at most 1.8014 V there, against 0.25 mV/mA and 1.8055 V
(signoff sim dc --corner tt,ss,ff --samples 0).

## AC operating points at -40 C, 2.1 V solved at half the supply
Seen: the stability deck could not measure tt and ss at -40 C, 2.1 V with the light-load cells
(loop gain 2e-4 to 0.03 at 10 Hz), and ea_gain at ss printed -83 to -44 dB with the first cells
too (signoff sim ea_gain, ss). Printing the nodes of that point showed EN, the pass device's
source and ena at 1.05 V: VBAT at half its value, VOUT at -0.56 to -0.91 V under the ideal load.
Why: after Newton, gmin and source stepping failed, the transient fallback ramped the sources
(optran's 40 us supply ramp), and the next analysis's operating point was then solved with the
sources still scaled. Fix: optran's supply ramp set to 0 (the fallback powers up from a step) in
stability.sp, ea_gain.sp and psrr.sp. Then every stability point is measured, 47.2 to 113 deg at
50 pF and 62.4 to 120 deg at 0 pF (signoff sim stability --corner tt,ss,ff --at cload=50e-12 and
=0), with VOUT at the points 1.7999 to 1.8011 V, and ea_gain at ss reads 75.3 to 78.3 dB.

## Start-up overshoot to 2.9 V, attempt 1: soft-start of the reference from the enable
Seen: VOUT peaked at 2.84 to 2.90 V about 3 us after every EN restart (tt, -40/27/120 C, 0/50 pF)
and at 2.67 V (tt) to 2.82 V (tt, 120 C) after the 1 us supply ramp (signoff sim powerup --corner
tt). No locked row sees it. Why: with VREF on the pair at once and FB at 0 V, the amplifier drives
the pass device fully on; VOUT rises at volts per microsecond while FB lags it by ~0.75 us
(erdlo_div's 100 kOhm x 7.5 pF, which the phase margin needs). Tried: the amplifier's reference
vrs from VREF through 1.93 MOhm x 5 pF (RC = 9.6 us) in erdlo_bias, emptied by enb, with a series
pfet cut in shutdown and a transmission gate across R once qrst has fallen. The nfet pair only
wakes near its threshold, so the loop captures VOUT at 1.2 to 1.4 V and then tracks the ramp.
Result: the EN restarts peak at 1.81 to 1.82 V, start 39 to 42 us, but the 1 us supply ramp still
peaks at 2.74 V (tt), 2.81 / 2.84 V (-40 C, 0 / 50 pF), 2.39 / 2.45 V (120 C) (signoff sim powerup
--corner tt). Why: the bench's VREF is up from t = 0, when VBAT and enb are 0: the series cut
conducts and C starts full; and the pass gate, released by the amplifier's OUT switch at ena,
lagged VBAT while the bias had not started.

## Start-up overshoot, attempt 2: C also emptied by the bias start-up flag x
Tried: a W = 1 nfet from vrs to VSS gated by x (high while the bias has not started). Result: every
start at tt and ss peaks at 1.81 to 1.83 V, but the 1 us supply ramp peaks at 1.94 V (tt, 120 C),
1.90 / 1.91 V (ff, -40 C, 0 / 50 pF) and 2.41 / 2.40 V (ff, 120 C) (vout_peak_v, signoff sim
powerup --corner tt,ss,ff). Why (node waveforms of ff, 120 C, 0 pF, 1 us ramp): the pass gate sat
at 2.44 V with VBAT at 3.6 V 1 us into the ramp, before the bias ran, and VOUT followed VBAT to
2.4 V; x, pulled up by 50 nA, rose only 1.4 us in and emptied vrs from 1.26 to 0.25 V alone.

## Start-up overshoot, attempt 3 (taken): the amplifier's enable waits for the bias
Fix: bdead, a node pulled up by four long pfets (gates on VSS) and down by two vbn units, is high
until vbn is up; it empties vrs, and enea = NOR(enb, bdead) is the amplifier's enable, so its OUT
switch holds the pass gate at VBAT until the amplifier can regulate. The bypass is W = 16 / 32
(0.2 to 3.3 kOhm, benches/blocks/bias_softstart_tb.sp). Figures (signoff sim powerup --corner
tt,ss,ff: -40/120 C, 0/50 pF, 1 us and 1 ms ramps, and each corner's own point): vout_peak_v 1.811 to
1.826 V at every start (was 2.05 V at ss to 3.32 V at ff, the same run of the earlier cells),
t_start_us 31.5 to 56.0 (was 3.7 to 16.3),
vout_err_mv 0.07 to 2.73. phase margin 68.4 deg (68.9 before) at ff, 120 C, 3.6 V, 50 pF (signoff
sim stability); iq 39.1 / 40.1 uA at 2.1 / 3.6 V (39.0 / 39.7 before; signoff sim iq --corner tt);
loadstep at tt/ss/ff within 0.01 us and 1 mV of before, recovery at most 3.10 us (signoff sim
loadstep --corner tt,ss,ff). phase_margin over tt/ss/ff, -40/120 C, 2.1/3.6 V, 0/50 pF: 51.6 to
123.0 deg, every point within 0.6 deg of before (signoff sim stability --corner tt,ss,ff); ea_gain
at ss 75.3 to 78.3 dB; psrr at tt 62.1 dB at worst; dc load_reg and line_reg as before (with the
dc bench's first load at 100 us, next note). The sizes and their reasons are in erdlo_bias's
comments.

## The dc bench read the soft-start's tail
Seen: with the soft-start, dc at ss, 120 C, 2.1 V printed load_reg = 1.98 mV/mA and vout_min =
1.7606 V (0.009 mV/mA and 1.8 V before; signoff sim dc --corner tt,ss,ff --samples 0). Why: the
deck's first load came at 60 us, and the start (up to 56 us, then power-good's release) had not
ended: the no-load plateau read VOUT still on the ramp. A faster ramp (RC = 4.8 us) fixed the
plateau but peaked at 1.95 V when cold (erdlo_bias's comments). Fix: the first load at 100 us, the
start-up limit; the figures are those of before (load_reg at most 0.060 mV/mA, same run).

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
