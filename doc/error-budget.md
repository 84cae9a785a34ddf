# erdlo output error budget (untrimmed)

The output is VOUT = VREF x (1 + R_top/R_bot) plus its errors, 1.8 V from VREF = 1.2 V with
R_top:R_bot = 1:2. The limit is 1.8 V +/- 36 mV at the mismatch mean plus or minus three sigma,
over process, temperature, input and load, the reference's own error aside (the benches drive
VREF with an exact 1.2 V through 10 kOhm).

We wrote this budget before the circuit, and it sets the matching sizes. The random part is
root-sum-square and the systematic part is added linearly. The dc bench's 30-sample mismatch run
at each corner and end of the input and temperature ranges checks the whole (rows vout_low and
vout_high). A line with no simulated figure beside it has not been checked on its own.

## Kit coefficients

The coefficients are the kit's, read from the combined models under
`$PDK_ROOT/sky130A/libs.tech/combined/continuous/`.

| Quantity | Kit parameter | Value | Use |
|---|---|---|---|
| nfet_g5v0d10v5 Vth mismatch | `sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5` | 8.2 mV um | one device 8.2 mV / sqrt(W L mult), a pair 11.6 mV / sqrt(W L) |
| pfet_g5v0d10v5 Vth mismatch | `sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5` | 12 mV um | one device 12 mV / sqrt(W L), a pair 17 mV / sqrt(W L) |
| res_high_po body mismatch | `sw_mm_sky130_fd_pr__res_high_po` | 2.06 % um | sigma(dR/R) of a body, 2.06 % / sqrt(W L mult) |
| res_high_po head mismatch | `sw_mm_sky130_fd_pr__res_generic_po_head` | 6.3 % | 6.3 % / sqrt(W) of the head resistance |
| res_high_po head resistance | `rhead_ps` in `sky130_fd_pr__res_high_po` | 345.8 ohm um | both heads of a unit, 345.8 / (W + 0.156) ohm |
| res_high_po sheet | `sw_sky130_fd_pr__res_high_po_rs` | 325 ohm/sq (370 at res high) | body 325 (L + 0.247) / W |
| res_high_po temperature coefficient | `tc1sky130_fd_pr__res_generic_pobody`, `tc2...` | 0.514e-3 /K, 1.22e-6 /K2 | the same for every unit, so it cancels in the ratio |

The kit draws one mismatch sample per instance, scaled by 1/sqrt(W L mult). A matched device
drawn as n units is n instances, and its sigma falls by sqrt(n) as its area grows n times.

Note that the kit's MOS mismatch is a threshold shift only. In `models_fet.spice` the
subcircuits `sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5` draw mismatch in
`delvto` alone, and the lines that would draw `deltox` and `mulu0` are commented out. There is no
current-factor term, whose share of a device's current mismatch grows with gate overdrive. For
the strong-inversion folded sources (line 2) and the mirror (line 3) the sigma of a mismatch run
is therefore a lower bound, and the lines below count threshold mismatch only.

## Random part (one sigma at VOUT)

The amplifier's input-referred offset reaches VOUT multiplied by 1/beta = 1.5.

| Line | Term | Formula | Sizes | Input-referred | At VOUT | Allocation |
|---|---|---|---|---|---|---|
| 1 | Input pair Vth | 11.6 mV um / sqrt(W L a side) | 2 units a side of W = 20, L = 6 (240 um2 a side) | 0.75 mV | 1.12 mV | 1.2 mV |
| 2 | PMOS folded sources | 17 mV um / sqrt(W L a side) x gm_p/gm_in | 5 units a side of W = 4, L = 8 (160 um2), gm_p/gm_in = 0.6 | 1.34 x 0.6 = 0.80 mV | 1.20 mV | 1.2 mV |
| 3 | NMOS cascode mirror | 11.6 mV um / sqrt(W L) x gm_n/gm_in | W = 10, L = 8 (80 um2), gm_n/gm_in = 0.40 | 1.30 x 0.40 = 0.52 mV | 0.78 mV | 0.9 mV |
| 4 | Divider ratio | (1/3) sqrt(s_top^2 + s_bot^2) x 1.8 V, s_bot = s_unit / sqrt(2) | units of W = 1.41, eight segments of L = 80 | | 0.53 mV | 0.7 mV |
| | Random total | root sum of squares | | | 1.89 mV | 2.1 mV |
| | Three sigma | | | | 5.7 mV | 6.3 mV |

The gm ratios of lines 2 and 3 are the amplifier's operating point at tt, 27 C, as its block
benches (benches/blocks/ea_*.sp) printed it before the first landing. The input pair runs at 3 uA a side in moderate
inversion (gm_in = 45 uS), the folded sources at 5 uA in strong inversion (gm/ID = 5.5), and the
mirror at 2 uA (gm/ID = 9). At ss, -40 C the input pair's gm/ID rises (19 against 15), so lines
2 and 3 shrink there.

Line 4 in full: a unit is eight res_high_po segments of W = 1.41 um and L = 80 um in series,
as drawn, 149.8 kOhm at 325 ohm/sq. The body gives s = 2.06 % / sqrt(1.41 x 640) = 0.069 %.
Each segment's heads are 345.8 / 1.57 = 220 ohm with 6.3 % / sqrt(1.41) = 5.3 %, which is
11.7 ohm, and the eight segments' heads add sqrt(8) x 11.7 = 33 ohm of 150 kOhm, 0.022 %. A unit
is then s_unit = 0.072 %. With one unit on top and two in series below (s_bot = 0.051 %),
(1/3) x sqrt(0.072^2 + 0.051^2) % x 1.8 V = 0.53 mV. Before the layout each unit was one
649.1 um resistor, for 0.50 mV. Width sets the heads' share and the
lithography, and length then sets 150 kOhm and the area. benches/blocks/out_div.sp at tt, 27 C
(at bf22117) reads a ratio of 0.666667 and 449.3 kOhm in all (4.0 uA at 1.8 V). The body's tc1,
referred to tnom = 30 C, gives the -0.15 % from 450 kOhm.

| Check | Run | Figure | Budget |
|---|---|---|---|
| Divider alone, 40 samples | benches/blocks/out_div_mm.sp, tt_mm, 27 C, at bf22117 | sigma 0.38 mV, mean 0.04 mV | 0.50 mV (line 4) |
| Whole regulator, 40 samples | `signoff sim` at tt from a clone of 4555cfb, in the review of the first landing | sigma 2.15 mV | 1.89 mV (random total) |

The whole regulator's sigma lies above both the random total and its 2.1 mV allocation, and it
counts threshold mismatch alone, so the real spread is larger still. Three sigma of it is 6.5 mV,
inside the whole budget below.

## Systematic part (worst case, added linearly)

| Line | Term | How it arises | What bounds it | Allocation |
|---|---|---|---|---|
| 5 | Folded-cascode systematic offset | the two folded branches carry 5 - 3 = 2 uA each only if the sources, tail and mirror ratios are exact, and the output side's cascode sees OUT at VG, not at the diode's voltage | equal units (sources and tail from the same replica units), wide-swing cascodes on both sides, gain of at least 66 dB so that the output-resistance imbalance is divided by the gain | 3 mV |
| 6 | Load, 0 to 20 mA | VG moves about 0.7 V, and the output moves 0.7 V / A_ea x 1.5 | A_ea of 66 dB (2000) at ss, -40 C gives 0.5 mV | 1 mV |
| 7 | Line, 2.1 to 3.6 V | the amplifier's output is referred to VBAT through its PMOS sources and cascodes, and the residual moves VG - VBAT | output stage referred to VBAT, gain | 1.5 mV |
| 8 | Divider temperature and voltage coefficient | a ratio of identical units at the same body bias, so the coefficients cancel to their mismatch | identical units of one width on one substrate, dummies at both ends | 1 mV |
| 9 | Leakage at 120 C | the pass device's off-current at the amplifier's highest VG, and junction leakage, must flow into the minimum load | pass device sized to the slow corner's need plus 30 % and no larger; a minimum load of 14 to 32 uA over the corners (divider 4 uA plus the sink's idle of 11 to 27 uA) | 2 mV |
| | Systematic total | | | 8.5 mV |

## Whole

Three sigma of the random part plus the systematic part is 5.7 + 8.5 = 14.2 mV against the
36 mV limit, which leaves room for the first cut's misses and for the current-factor mismatch
that the kit does not model.

## Noise

The input pair's length is set by noise rather than by offset. The amplifier's input-referred
noise is budgeted at 150 nV/rtHz at 10 kHz, and flicker noise of the pair falls as 1/(W L), so
L = 6 um (240 um2 a side) was chosen for it. The 10 kOhm reference source (12.9 nV/rtHz at
27 C) and the divider's 100 kOhm Thevenin resistance (40.7 nV/rtHz) reach VOUT times 1.5 with the
amplifier's own noise.

The noise bench's block runs (make test in .ci/run at 5749dc0, every corner, -40 and 120 C,
0 and 50 pF) read the amplifier's input-referred noise at 42 to 63 nV/rtHz at
10 kHz, inside its budget. VOUT's noise density at 10 kHz is 82 to 124 nV/rtHz on the whole
regulator, and the model is within 0.005 dB of it. From 10 Hz to 100 kHz the model integrates to
25 to 40 uVrms against the 150 uVrms stretch row (25 to 40 uVrms on the transistors). The model's
output sigma at the same points is 1.81 to 1.95 mV, beside the budget's random total of 1.89 mV.

## Quiescent current

The quiescent current is budgeted by block, and the iq_blocks bench (benches/iq_blocks.sp)
measures it. The bench restates erdlo_loop with a 0 V meter on each block's supply pin, ramps VBAT
in 1 ms with EN following it, then takes EN low for 100 us and high again, at no load. Each block's
current is averaged from 145 to 195 us after each start, the window of the iq row. The bias, the
amplifier and the pass device are metered at VBAT, and the divider and the sink at VOUT. At no load
the pass device carries only what the divider and the sink take. What it passes beyond them
(irest_ua) is below 0.004 uA in every run below, so the pass device adds no drain of its own, and
the total is bias, amplifier, sink and divider.

The figures in uA, after the EN start unless the column says otherwise:

| Block | tt, 27 C, 3.6 V | tt, 27 C, 2.1 V | ff, 120 C, 3.6 V | ss, -40 C, 2.1 V, after the 1 ms ramp | ss, -40 C, 2.1 V | ss_rc_low, -40 C, 2.1 V, after the 1 ms ramp |
|---|---|---|---|---|---|---|
| Bias (erdlo_bias) | 7.67 | 7.12 | 10.79 | 5.07 | 5.07 | 6.85 |
| Amplifier (erdlo_ea) | 11.38 | 11.31 | 16.48 | 7.97 | 7.97 | 10.86 |
| Sink idle (erdlo_sink) | 16.98 | 16.61 | 27.31 | 10.79 | 10.80 | 14.46 |
| Divider (erdlo_div) | 4.01 | 4.01 | 4.42 | 3.65 | 3.65 | 4.88 |
| Pass device (the sink and the divider) | 20.99 | 20.62 | 31.73 | 14.45 | 14.45 | 19.34 |
| Total from VBAT | 40.04 | 39.06 | 59.00 | 27.49 | 27.50 | 37.05 |

Runs: `signoff sim signoff/erdlo.toml iq_blocks --corner C --at temp=T --at vdd=V` for each
column (`--corner ss_rc_low --at vdd=2.1` for the last) at dabf4c0. The amplifier and the divider
are their extracted netlists, the rest schematic. At tt and ff the ramp's figures equal the EN
start's to 0.01 uA.

Before dabf4c0 the sink's gate was held by two nfets gated from ena, and a slow ramp left the sink
carrying extra current for hundreds of microseconds. The same bench at 55f84f9 read, after the
1 ms ramp, 29.0 uA in the sink and 45.7 uA in all at ss, -40 C, 2.1 V, and 144.7 uA and 167.3 uA
at ss_rc_low, -40 C, 2.1 V. Every other figure was within 0.2 uA of the table. The reset switch
cannot hold the gate while VBAT is below about 1.9 V and VOUT is already up, and a 2 MOhm resistor
from vqfg now does (doc/failures.md). During the ramp itself the sink still takes up to 29 mA when
VOUT is first captured at VBAT = 1.62 V, below the input range. It stays above 1 mA for 34 us and
is under 20 uA again by VBAT = 1.78 V, where before it peaked at 42 mA and stayed above 20 uA until
186 us after the ramp's end (the waveforms of the ss runs at 2.1 V).

The gate drive (erdlo_drive, doc/drive.md) came after this table and is metered at VBAT as well:
1.05 uA at tt, 27 C, 3.6 V and 1.45 uA at ff, 120 C, 3.6 V, with 41.09 and 60.45 uA in all and
every other block as in the table (`signoff sim build/dev/erdlo.toml iq_blocks --corner C --at
vdd=3.6` at b1cd070, build/dev being the configuration without the low-quiescent rows, README).

With EN low the regulator draws at most 0.024 uA from VBAT, the reference's feed and EN together,
against 1 uA in the project's row iq_shutdown (shutdown bench, after a power-up with EN low and
470 us after EN falls from a run, every corner at -40 and 120 C, 2.1 and 3.6 V; `signoff sim
build/dev/erdlo.toml shutdown -j 4` at 237f0c8). It is leakage, at most 0.0011 uA at -40 C, where
the figures lie at the simulator's resolution and one reads -0.00014 uA. The largest part is the
pass device's off-current, 14 nA at ff, 120 C, 3.6 V, which the sink's output pull-down returns
to VSS. The sign-off run at b35331a (README) gives the same figures.

The goal is 30 uA at tt, against the locked limit of 50 uA, and the regulator is at 41.1 uA. The
sink's idle was not cut. It is the light-load damping, and one finger less (12.7 uA at tt, 35.8 uA
in all) took the phase margin at no load with 50 pF from 50.8 to 45.0 deg at worst and VOUT's peak
on a 1 us supply ramp from 1.887 to 1.986 V (doc/failures.md). The bias (7.7 uA against the
plan's 4 uA) and the amplifier (11.4 uA) hold the rest of the gap.
