# erdlo: a capacitor-less 1.8 V LDO on SKY130

erdlo is a low-dropout regulator IP for battery-powered sensor front ends. It makes 1.8 V from a
2.1 to 3.6 V input at loads of 0 to 20 mA, with no external capacitor and 0 to 50 pF of load, and
it aims at +/-2 % untrimmed over process, temperature and mismatch, the reference's own error
aside. Every block is built of SKY130's 5 V devices (g5v0d10v5) on the input supply.

Its accuracy comes without trim. A large input pair (240 um2 a side), a divider of identical
res_high_po units and a single-stage NMOS-input folded cascode with cascode (indirect)
compensation take the place of the usual trimmed Miller two-stage with a diode-MOS divider. The
error budget (doc/error-budget.md) was written first and set those sizes.

## Block diagram

```
 VBAT ─┬─────────────┬─────────────────────────┬───────────┐
       │             │                         │ S         │
  EN ─►│ erdlo_bias  │ vbn vbp vcp vcn         │           │
       │ beta-mult.  ├──────────────►┌──────────┐ VG ┌────────────┐
       │ + start-up  │ vqfg ena enb  │ erdlo_ea │───►│ erdlo_pass │ D
       │ + EN, qrst  │ vrs enea      │ folded   │ ▲  └────────────┘ │
       └─────────────┘               │ cascode  │ │VG ┌───────────┐ │
                                     │          │ └───│erdlo_drive│◄┤ VOUT
                                     │          │     └───────────┘ │
                                     │          │◄── Cc ── VOUT ◄───┤
  VREF ─(10k, bench)─► bias ─ vrs ──►│ + Cc     │                   │
                      │       FB ───►└──────────┘   ┌───────────┐   │
                      │       FB ◄──────────────────│ erdlo_div │◄──┤ VOUT
                      │                             └───────────┘   │
                      └── vqfg, enb, qrst ─────────►┌───────────┐   │
                                                    │erdlo_sink │◄──┘
                                                    └───────────┘
```

| Block | File | What it is |
|---|---|---|
| erdlo_bias | cells/erdlo_bias.spice | self-biased cascode beta multiplier on res_high_po, static start-up, EN Schmitt inverter, power-down switches, qrst (power-good with a release delay), the soft-started reference of the amplifier (vrs, RC = 9.6 us, bypassed once qrst falls) and the amplifier's enable, held until the bias runs (enea) |
| erdlo_ea | cells/erdlo_ea.spice | NMOS-input folded cascode with cascode compensation split between the two output-side cascode sources (0.8 pF of cap_mim_m3_1 from VOUT into the folding node f2, 2.6 pF into the NMOS cascode's source n4), 1.4 pF from VBAT into n4 for supply steps, and a VOUT-coupled transient pull-down of VG whose current is bounded so that VG never runs ahead of the load, its sensor resting at its replica through 7.4 kOhm so that a fast VBAT rise does not fire it |
| erdlo_drive | cells/erdlo_drive.spice | transient pull-up of VG: a VOUT-coupled NMOS sensor resting at its replica's level under a 1 Ib dead zone, mirrored x10 onto VG and bounded at 8 Ib (80 uA); about 1 uA at rest and no small-signal gain (doc/drive.md) |
| erdlo_pass | cells/erdlo_pass.spice | pfet_g5v0d10v5, L = 0.5 um, 2628 um (the slow corner's need plus 30 %) |
| erdlo_div | cells/erdlo_div.spice | res_high_po divider of three identical 150 kOhm units (1:2), each eight 80 um segments in series, interleaved with dummies, a feed-forward MIM (1 pF) and a lag MIM from FB to VSS (6 pF, six units of 1 pF) |
| erdlo_sink | cells/erdlo_sink.spice | quasi-floating-gate NMOS sink for the 20 to 0.1 mA step (four replica fingers), its gate reset by qrst through 300 kOhm and held at vqfg through 2 MOhm, and the output pull-down in shutdown; its idle is the regulator's minimum load |
| erdlo (top) | cells/erdlo.spice | the blocks wired, with estimated wire loads for the blocks that stay schematic, one group a block |

Block figures at tt, 27 C, 3.0 V, from the block benches run as `make blocks` runs them, at
bf22117 (the ss and ff figures with a kit.spice of that corner):

| Figure | Value | Bench |
|---|---|---|
| Bias current Ib | 0.996 uA | benches/blocks/bias_tb.sp |
| vrs at 0.98 x VREF after EN | 40.1 us | benches/blocks/bias_softstart_tb.sp |
| qrst release after FB is good | 4.28 us | benches/blocks/bias_pg_tb.sp |
| Sink idle at 1.8 V | 16.4 uA; on the ideal 1 uA bias of the block bench 14.8 at ss, -40 C, 2.1 V and 18.8 at ff, 120 C, 3.6 V, in the regulator 10.8 and 27.3 uA there (iq_blocks, doc/error-budget.md) | benches/blocks/out_sink_step.sp |
| Divider ratio and resistance | 0.666667, 449.3 kOhm | benches/blocks/out_div.sp |

The amplifier's net current out of VG peaks at 34.0 to 51.7 uA on the 0.1 to 20 mA step
(loadstep, ipd_peak_ua over the 40 load-step runs of the sign-off run at 542c2c2 below). That is
the bounded pull-down (9.1 to 32.1 uA of its output device alone at 8e6383e, on the schematic)
plus the share of Cc into n4, against 0.39 to 0.66 mA before the pull-down was bounded (review
D1, doc/design_review.rst).

## Results

Every row of the locked limits (signoff/erdlo.limits.toml), then the project's own rows of
signoff/erdlo.toml and the drawn blocks' rows, as the last whole sign-off run judged them, with the
limit, the worst figure over the row's corners, temperatures, inputs and loads, where it fell, and
whether it is met. A row not met stays open in signoff/pending with its reason. The corners are
tt, ss and ff of the locked limits and two crossings of the project's own, ss_rc_low (slow MOS,
low res and cap) and ff_rc_high (fast MOS, high res and cap). The table is generated by
doc/results.py from that run's build/signoff/NAME/spec/table.md.

<!-- results: begin (generated by doc/results.py; do not edit by hand) -->

Run: make test in .ci/run on a fresh clone at commit b35331a (signoff run -j 8 on signoff/erdlo.toml, erdlo_ea.toml and erdlo_div.toml), 2026-12-25, 13 min 35 s on this project's machine; SIGNOFF OPEN on erdlo (the low-quiescent rows are not built yet, and the drive's rows not met stand in signoff/pending), SIGNOFF PASS on erdlo_ea and erdlo_div. The amplifier and the divider are their extracted netlists (capacitance only) in every bench; the bias, the gate drive, the pass device and the sink are schematic, with estimated wire loads.

| Row | Limit | Worst figure | Unit | Where | Status | Netlist |
|---|---|---|---|---|---|---|
| function_tt | at most 36 | 0.14552 | mV | tt | met | erdlo_ea and erdlo_div extracted, the rest schematic |
| function | at most 36 | 2.3929 | mV | ff cload=5e-11 temp=120 tramp=0.001 | met | erdlo_ea and erdlo_div extracted, the rest schematic |
| startup | at most 100 | 56.282 | us | ff_rc_high cload=5e-11 temp=120 tramp=1e-06 | met | erdlo_ea and erdlo_div extracted, the rest schematic |
| vout_low | at least 1.764 | 1.7957 | V | ss temp=120 vdd=2.1, 3sigma of 30 samples | met | erdlo_ea and erdlo_div extracted, the rest schematic |
| vout_high | at most 1.836 | 1.8068 | V | ff temp=120 vdd=3.6, 3sigma of 30 samples | met | erdlo_ea and erdlo_div extracted, the rest schematic |
| line_reg | at most 3 | 0.20795 | mV/V | ss temp=-40 vdd=2.1 | met | erdlo_ea and erdlo_div extracted, the rest schematic |
| load_reg | at most 0.2 | 0.060773 | mV/mA | ff temp=120 vdd=2.1 | met | erdlo_ea and erdlo_div extracted, the rest schematic |
| phase_margin | at least 45 | 49.499 | deg | ss cload=5e-11 temp=-40 vdd=3.6 | met | erdlo_ea and erdlo_div extracted, the rest schematic |
| recovery | at most 5 | 3.3186 | us | tt cload=0.0 temp=120 vdd=2.1 | met | erdlo_ea and erdlo_div extracted, the rest schematic |
| undershoot | at most 250 | 663.26 | mV | ss cload=5e-11 temp=120 vdd=3.6 | missed, pending (signoff/pending); a stretch row, it gates nothing | erdlo_ea and erdlo_div extracted, the rest schematic |
| psrr | at least 45 | 72.858 | dB | ss cload=0.0 temp=-40 vdd=2.4 | met | erdlo_ea and erdlo_div extracted, the rest schematic |
| iq | at most 50 | 41.091 | uA | tt vdd=3.6 | met | erdlo_ea and erdlo_div extracted, the rest schematic |
| ea_gain | at least 60 | 75.149 | dB | ss | met | erdlo_ea and erdlo_div extracted, the rest schematic |
| noise_model | at most 1.5 | 0.0029442 | dB | ff cload=0.0 temp=120 | met | model against the transistors (erdlo_ea and erdlo_div extracted, the rest schematic) |
| noise_total | at most 150 | 40.105 | uV | ss cload=5e-11 temp=120 | met; a stretch row, it gates nothing | model |
| function_lq | at most 36 |  | mV |  | not measured, pending (signoff/pending) |  |
| startup_lq | at most 100 |  | us |  | not measured, pending (signoff/pending) |  |
| vout_low_lq | at least 1.764 |  | V |  | not measured, pending (signoff/pending) |  |
| vout_high_lq | at most 1.836 |  | V |  | not measured, pending (signoff/pending) |  |
| line_reg_lq | at most 3 |  | mV/V |  | not measured, pending (signoff/pending) |  |
| load_reg_lq | at most 0.2 |  | mV/mA |  | not measured, pending (signoff/pending) |  |
| phase_margin_lq | at least 45 |  | deg |  | not measured, pending (signoff/pending) |  |
| recovery_lq | at most 5 |  | us |  | not measured, pending (signoff/pending) |  |
| undershoot_lq | at most 250 |  | mV |  | not measured, pending (signoff/pending); a stretch row, it gates nothing |  |
| psrr_lq | at least 45 |  | dB |  | not measured, pending (signoff/pending) |  |
| iq_lq | at most 10 |  | uA |  | not measured, pending (signoff/pending) |  |
| upstep_peak (project row) | at most 100 | 91.426 | mV | ss_rc_low cload=0.0 ilow=0.0 temp=120 vdd=3.6 | met | erdlo_ea and erdlo_div extracted, the rest schematic |
| release_peak (project row) | at most 1.98 | 2.1054 | V | ss cload=5e-11 ilow=0.0 temp=120 vdd=3.6 | missed, pending (signoff/pending) | erdlo_ea and erdlo_div extracted, the rest schematic |
| undershoot_from_0 (project row) | at most 250 | 885.92 | mV | ss cload=0.0 ilow=0.0 temp=120 vdd=3.6 | missed, pending (signoff/pending) | erdlo_ea and erdlo_div extracted, the rest schematic |
| recovery_from_0 (project row) | at most 5 | 4.0667 | us | ss cload=5e-11 ilow=0.0 temp=120 vdd=2.1 | met | erdlo_ea and erdlo_div extracted, the rest schematic |
| supply_step_high (project row) | at most 1.98 | 2.0178 | V | ff_rc_high cload=5e-11 iload=0.02 temp=-40 | missed, pending (signoff/pending) | erdlo_ea and erdlo_div extracted, the rest schematic |
| supply_step_low (project row) | at least 1.62 | 1.3977 | V | tt cload=5e-11 iload=0.0001 temp=-40 | missed, pending (signoff/pending) | erdlo_ea and erdlo_div extracted, the rest schematic |
| dip_peak (project row) | at most 1.98 | 1.94 | V | ss_rc_low cload=0.0 iload=0.02 temp=-40 | met | erdlo_ea and erdlo_div extracted, the rest schematic |
| dip_settled (project row) | at most 18 | 10.326 | mV | ss cload=5e-11 iload=0.02 temp=-40 | met | erdlo_ea and erdlo_div extracted, the rest schematic |
| line_step_peak (project row) | at most 90 | 85.402 | mV | ff_rc_high cload=5e-11 iload=0.02 | met | erdlo_ea and erdlo_div extracted, the rest schematic |
| line_step_recovery (project row) | at most 5 | 2.4651 | us | ff_rc_high cload=5e-11 iload=0.02 | met | erdlo_ea and erdlo_div extracted, the rest schematic |
| iq_shutdown (project row) | at most 1 | 0.023683 | uA | ff_rc_high temp=120 vdd=3.6 | met | erdlo_ea and erdlo_div extracted, the rest schematic |
| loop_composed (project row) | at most 1 | 0.1523 | dB | ff cload=0.0 temp=120 | met | model |
| erdlo_ea: ea_gain | at least 60 | 75.149 | dB | ss | met | extracted |
| erdlo_div: div_vout | at least 1.764, at most 1.836 | 1.8018 | V | tt temp=-40, 3sigma of 30 samples | met | extracted |

<!-- results: end -->

## Start-up

![VOUT after the EN restart](doc/startup.png)

VOUT after the EN restart of the powerup bench at tt, 1 us supply ramp, drawn by
doc/datasheet.py from the powerup run folders of the whole sign-off run at 5749dc0 (tt, and
tt with 50 pF at -40 and 120 C), one of the datasheet's curves (doc/datasheet.md). The amplifier's reference ramps from 0 V with RC = 9.6 us once the bias runs, and the
pass gate is held at VBAT until then. The nfet pair wakes near its threshold, so VOUT first sits
at 0.3 to 0.8 V, is captured at 1.5 to 1.7 V and then follows the ramp. How the soft-start was
reached is told in doc/failures.md.

The highest VOUT of any start, over the five corners at -40 and 120 C, 0 and 50 pF and 1 us and
1 ms supply ramps, is 1.811 to 1.878 V (vout_peak_v in the powerup runs of the sign-off run at
542c2c2). The highest comes on a 1 us supply ramp at ss_rc_low, 120 C, 0 pF, before the bias
runs, and is open in signoff/pending (start-peak). Before the soft-start and the amplifier's
enable hold, the starts peaked at 2.05 to 3.32 V (doc/failures.md).

## Large-signal drive

In small signal the loop is fast, but in large signal VG moves on the amplifier's few
microamperes into about 5 pF of gate. erdlo_drive adds a transient pull-up of VG, fired by a rise
of VOUT and bounded at 8 Ib, and the amplifier's pull-down senses VOUT through a shorter Rq so
that a fast rise of VBAT no longer fires it (doc/drive.md, reviewed as P1 to P9 in
doc/design_review.rst). The project's rows for the events, from the run in the results table:

| Event | Row | Limit | Figure over the corners | Before the drive |
|---|---|---|---|---|
| release 20 -> 0 or 0.1 mA, 100 ns | release_peak | VOUT <= 1.98 V | 1.988 to 2.105 V, open | 2.291 V at ss, 120 C |
| step 0 -> 20 mA, 100 ns | undershoot_from_0 | <= 250 mV | 499 to 886 mV, open | not run |
| step 0 -> 20 mA and back | recovery_from_0 | <= 5 us | at most 4.07 us, met | not run |
| steps to 20 mA | upstep_peak | <= 100 mV | at most 91.4 mV, met | 98.4 mV |
| VBAT 3.6 <-> 2.1 V in 1 us | supply_step_high | VOUT <= 1.98 V | 1.825 to 2.018 V, open at 4 of 80 | 2.600 V at ss, -40 C |
| the same | supply_step_low | VOUT >= 1.62 V | 1.398 to 1.750 V, open at 25 of 80 | 1.287 V at ss, -40 C |
| VBAT dips to 1.5 V for 5 us | dip_peak | VOUT <= 1.98 V | 1.902 to 1.940 V, met | 2.823 V at ss, -40 C |
| 10 us after the dip | dip_settled | <= 18 mV | at most 10.3 mV, met | 6.2 mV at ss, -40 C |

The "before" figures are from the same benches on the cells of a1d0b37 (`signoff sim
build/dev/erdlo.toml supplystep --corner ss --at temp=-40`) and from the review of the third
landing. With no output capacitor VOUT passes 1.98 V 24 ns into a release, while the pull-up
first conducts after 40 ns; the attempts to close that gap are in doc/failures.md, and the open
rows in signoff/pending with their reasons.

## Noise and the model

The Python model (model/erdlo_model.py, numpy and scipy) gives VOUT's noise density and its
output error from the blocks' own figures at each corner. The noise bench (benches/noise.py, a
command bench of signoff/erdlo.toml) powers the regulator up at 0.1 and 20 mA and takes Newton's
operating point from the settled state as the AC benches do. It then runs each block alone
(benches/noise/) at the blocks' own operating point, and the regulator's serves only as their
starting guess. The bias runs with FB at VREF, VOUT sits at vrs/beta of the bias and the divider,
the pass gate at the voltage that carries the load, the divider and the sink there, and the
amplifier's FB where its output rests at that voltage. The runs give the amplifier's
input-referred noise and the transfer of its four bias lines, the reference feed at vrs (the
10 kOhm source and the bypass), the divider's noise and two-port, the pass device's and the sink's
current noise, the pass device's gm, gds and capacitances at 10 kHz, and the amplifier's
admittances at FB, VOUT and OUT, fed by its own bias block, whose lines are no AC ground near the
unity-gain frequency.

The model composes the loop gain at VG from these figures, as Middlebrook's break at VG reads it:

    beta   = (beta_div - Z_FB y_FB,VOUT) / (1 + Z_FB y_FB)       FB loaded by the amplifier
    H      = -(gm - s Cgd) / Y_VOUT                             VOUT per volt at the pass gate
    Y_gate = s (Cgs + Cgd) - s Cgd H                            the pass gate, Miller share included
    T      = -(Gm beta + Gc) H / (Y_OUT + Y_gate)

Gm and Gc are the amplifier's output currents per volt at FB and at VOUT (the compensation),
Y_OUT its output admittance, and Y_VOUT holds the pass device's gds + s (Cgd + Cdb), the divider,
the amplifier's VOUT pin, the sink and the load. The amplifier is taken as unilateral. The model
adds the input sources in power, takes them to VOUT through (1/beta) T/(1 + T), and is compared
at 10 kHz with the whole regulator's .noise (row noise_model). Its integral from 10 Hz to 100 kHz
is the stretch row noise_total. Its output error is (VREF + offset)/beta from the same runs, with
a sigma from the threshold mismatch of the pair, the folded sources and the mirror, weighted by
their gm, and from the divider's segments.

The bench prints the composed loop against the whole regulator's loop gain at VG from 10 Hz to
100 MHz: the largest difference up to the later of the two unity-gain frequencies (loop_err_db
and loop_err_deg) and both frequencies (ugf_model_mhz, ugf_mhz), and writes both loops into
loop_gain.csv. The gate drive sits on the amplifier's side of the break: its current into VG per
volt at VOUT adds to Gc, and its admittances to Y_OUT and Y_VOUT (benches/noise/drive.sp). Over
the five corners, -40 and 120 C, 0 and 50 pF and both loads, the composed loop lies within
0.152 dB and 1.12 deg of the whole one (project row loop_composed, at most 1 dB), and the
unity-gain frequencies (0.31 to 11.9 MHz) agree within 2.1 %. The pass device's need puts VG
within 0.04 mV of the regulator's, and noise_model reads at most 0.0029 dB (make test in .ci/run
on a fresh clone at a31708f; before the drive, 0.12 dB and 0.45 deg at 5f0a072). A slip that
the blocks do not see, a 20 MOhm leak from the pass gate to VBAT in a scratch copy of the top
level, reads loop_err_db = 21.8 dB and vout_model_err_mv = 2.2 mV at tt, -40 C, 0 pF (same
command at 5f0a072 on the copy), while model_err_db stays at 0.015 dB.

The bench checks the .noise traps of the kit. Every res_high_po whose ends differ must make
thermal noise at 10 kHz, or the bench fails. The kit gives fully-on nfet_g5v0d10v5 switches a
negative thermal noise, which ngspice prints as nan: up to 10 switches of the bias read so, among
them the reference bypass XMSB1 at some corners, and the bench prints their count and the share of
the total that the other sources leave unexplained (at most 0.06 % of the power in the run of the
results table, signoff/pending noise-switches). The model's and the transistors' figures, and the
model's output beside the dc bench's 30 samples, are in doc/datasheet.md.

## Sign-off

erdlo needs `signoff`, the sign-off command of the project's machines. It is not part of this
repository. `signoff run signoff/erdlo.toml` runs every bench at the corners, temperatures, inputs
and loads of the locked limits (signoff/erdlo.limits.toml, an exact copy of the specification's
lock) and of the project's own rows and corners, and judges each figure. It also plants the
project's circuit fault (tests/faults/divider_cb_left_out.patch, the divider's lag capacitor left
out of its schematic and its layout) in a copy and requires the phase_margin row to fail there. Its last line is the verdict, and only **SIGNOFF PASS** is signed
off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the one list of
open items, which `make test` prints.

The drawn blocks have their own configurations of kind analog, signoff/erdlo_ea.toml (ea_gain on
the amplifier) and signoff/erdlo_div.toml (the div bench's vout_set), each including its locked
limits. Each runs DRC (the kit's KLayout deck and Magic's full rules), LVS and a capacitance-only
extraction, and judges its row on the extracted netlist. signoff/erdlo_div.toml also plants the
layout fault (tests/faults/divider_fb_on_dummy.patch, the FB end of one segment taken to the
dummy beside it) and requires LVS to fail there. signoff/erdlo_ea.toml plants one too
(tests/faults/ea_source_unit_left_out.patch, one of f1's five folded-source units not drawn), and
LVS fails it on the merged width, 16 um against 20 um (`signoff run signoff/erdlo_ea.toml --only
faults,lvs` at e48df74). signoff/erdlo.toml simulates the same two extracted netlists in every
bench.

While the low-quiescent range is not built, `signoff sim` refuses every bench that one of its
`_lq` rows reads, though `signoff run` takes those rows as open (signoff/pending, sim-lq-rows). To
run one bench at one corner while working, the benches here were run on a copy of the
configuration whose limits leave those rows out, every other key unchanged:

    mkdir -p build/dev
    sed '/^# --- Low-quiescent range/,$d' signoff/erdlo.limits.toml > build/dev/erdlo.limits.toml
    sed 's#signoff/erdlo.limits.toml#build/dev/erdlo.limits.toml#' signoff/erdlo.toml > build/dev/erdlo.toml
    signoff sim build/dev/erdlo.toml loadstep --corner ss --at temp=120 --at vdd=3.6 --at cload=0

signoff/erdlo_div.toml plants a ratio fault as well (tests/faults/divider_top_nine_segments.patch).
A strap takes the dummy at the right end of the row into the top unit as a ninth segment, in the
schematic and the layout alike, so LVS still matches but R_top/R_bot is 9/16. The divider's ratio
(FB/VOUT) falls from 2/3 to 16/25, and the output that it sets (div.vout_set) rises by 75.0 mV, from a mean
of 1.8001 V to 1.8751 V over 30 samples at tt (`signoff sim signoff/erdlo_div.toml div --corner tt
-j 2` at 53e2be1, on the product and on a copy with the patch applied). The div_vout row must fail
there, and in the faults check of `signoff run` at 53e2be1 every corner and temperature lies
outside the window (1.8733 to 1.8769 V). The slip moves the model's output by the same amount,
because the model takes the ratio from its own run of the divider: vout_model_v reads 1.80014 V on
the product and 1.87514 V with the patch (noise bench, `signoff sim signoff/erdlo.toml noise
--corner tt --at temp=-40` at 0309bb6, 0 pF).

## Layout

The amplifier and the divider are drawn by one Magic script each (layout/erdlo_ea.tcl,
layout/erdlo_div.tcl) from the kit's device generators. `make layout` writes their GDS to
build/layout/, and every sign-off run makes it first. Every port and every inner net is labelled
on metal, so the extracted netlists keep the schematic's net names. layout/plot.py draws the
pictures below from the GDS.

| Block | Size | Area | Matching |
|---|---|---|---|
| erdlo_ea | 123.0 x 74.1 um | 9122 um2 | input pair in one row, dummy A B B A dummy, cross-connected; folded sources A B B A A B B A A B; NMOS mirror A B B A; the four MIMs over the devices, each covering a matched group whole or not at all |
| erdlo_div | 128.7 x 98.1 um | 12625 um2 | 40 segments of 80 um in one row, D B1 T B2 D eight times, all in one orientation, with every dummy's ends on VSS; the seven 1 pF MIMs beside the row |

![erdlo_ea layout](doc/erdlo_ea_layout.png)

![erdlo_div layout](doc/erdlo_div_layout.png)

The areas are signoff's figures (erdlo_ea.area_um2, erdlo_div.area_um2) of the run at 5749dc0.
Extraction adds 1.19 pF of wiring capacitance in the amplifier and 0.43 pF in the divider. What
the extraction moved is in doc/failures.md.

## Use

ngspice, Magic, Netgen, KLayout, signoff and the SKY130 kit under PDK_ROOT are the machine's. The Makefile makes a Python
virtual environment with pytest, numpy, scipy and matplotlib in build/.

    make run     # the whole regulator at the typical corner: prints each bench's figures
    make test    # the project's own tests, then signoff run on every configuration in signoff/, then signoff/pending
    make layout  # the drawn blocks' GDS into build/layout (Magic)
    make blocks  # the block benches (benches/blocks/) at tt, in plain ngspice
    make crossings  # block benches and regulator benches at the crossings of the ranges (doc/crossings.md)
    make mismatch300  # the dc bench with 300 mismatch samples at vout_low's and vout_high's worst corners (doc/sweeps.md)
    make vout-temp  # VOUT from -40 to 120 C at tt, ss and ff (doc/sweeps.md, doc/vout_temp.png)
    make datasheet LABEL="..."  # doc/datasheet.md's tables and curves from build/signoff/erdlo*

CI runs `bash .ci/run`, which installs what is missing and calls `make test` with JOBS (ngspice
runs side by side, one thread each) set to the machine's cores, at most 8. The figures do not
depend on it, because every seed is fixed.

## Files

- cells/: one block a file, hand-written SPICE, with the reason for each size beside its device.
- benches/: the sign-off benches, plain ngspice decks (powerup, dc, stability, loadstep,
  linestep, supplystep, psrr, iq, iq_blocks, shutdown, ea_gain, div), and the noise bench, benches/noise.py with its block
  decks in benches/noise/. benches/post.py and benches/meas.py turn their waveforms into
  figures. benches/settle.py types out benches/settle.inc, the nodesets that put each AC bench's
  operating point at its power-up's settled state. benches/crossings.py and crossings.toml run the
  crossings. benches/blocks/ holds the block benches.
- model/: erdlo_model.py, the Python model of output noise and output error.
- layout/: the Magic scripts of the drawn amplifier and divider, and plot.py for their pictures.
- signoff/: the locked limits' copies, erdlo.toml (cells, benches, corners, the project's own rows
  and the fault), erdlo_ea.toml, erdlo_div.toml and pending.
- tests/faults/: the planted faults, patches that signoff applies to a copy.
- tests/: tests of the measurements, of the model, of the noise bench's readings, of doc/results.py, doc/datasheet.py and doc/sweeps.py, and of the netlists' house rules (5 V
  devices, junction areas, the kit's resistors and capacitors, a reason above each device), with
  their inputs in tests/cases/ (pytest).
- doc/: the one documentation folder. It holds error-budget.md, drive.md (the plan of the
  large-signal gate drive), design_review.rst (every review finding, its fix and the run that
  covers it), crossings.md (the crossings of the ranges),
  failures.md (each design failure, its cause and fix), sweeps.md with sweeps.py and vout_temp.png
  (the long sweeps), results.py (writes the results table above from a sign-off run),
  datasheet.md with its curves (PNG) and datasheet.py (writes its curves and tables from a
  sign-off run, `make datasheet`), and the layout pictures.

