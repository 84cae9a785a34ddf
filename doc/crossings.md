# Crossings of the ranges

Before the corners count as closed, each block's shortest bench and the regulator's powerup, dc,
stability, loadstep and linestep benches are run once at the crossings that the ranges allow.
`make crossings` does it outside CI (benches/crossings.py, corners in benches/crossings.toml and
signoff/erdlo.toml) and writes build/crossings/table.md. It exits 1 if a run fails or a figure is
missing.

## Cases

| Crossing | MOS | Res and cap | Temperature | Supply |
|---|---|---|---|---|
| ss_cold_low | ss | typical | -40 C | 2.1 V |
| ff_hot_low | ff | typical | 120 C | 2.1 V |
| ss_hot_high | ss | typical | 120 C | 3.6 V |
| ss_rc_low | ss | low | -40 C | 2.1 V (stability 3.6 V) |
| ff_rc_high | ff | high | 120 C | 3.6 V (linestep sets its own) |

The block benches use the kit's combined library section (tt, ss or ff, whose passives are
typical). The library has no section for slow MOS with low passives or fast MOS with high ones, so
for those two the bench's kit.spice includes the same files that a section does, with the
passives' own parameter and rescap files.

For the two passive crossings we chose the temperature and supply that are hardest for each bench:
- Slow MOS with low res and cap is run cold, where the 5 V thresholds are highest, and at 2.1 V
  for headroom, start-up, load regulation and the 0.1 to 20 mA recovery. The stability bench runs
  at 3.6 V, the case where the loop once lost its operating point (review D4).
- Fast MOS with high res and cap is run hot at 3.6 V for every bench, where the pass device leaks
  most, the sink's gm per ampere is lowest and the margin at light load was lowest.

The powerup and stability benches run with 50 pF, loadstep and linestep with 0 pF (the larger
undershoot and line step), linestep at 20 mA, and dc with no mismatch samples.

## Results

The run is `make crossings` (`python3 benches/crossings.py 7`) at commit 8b74c0e, the cells of
this document's commit (build/crossings/table.md has every printed figure). Regulator figures are
signoff's, on the schematic, each the worst over the bench's loads, steps or starts; powerup
covers the 1 us and 1 ms ramps.

| Crossing | vout_err_mv | t_start_us | line_reg mV/V | load_reg mV/mA | VOUT (dc) V | pm_deg | t_rec_us | undershoot_mv | upstep_peak_mv | line_peak_mv | line_rec_us |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_low | 0.18 | 43.0 | 0.190 | 0.0058 | 1.7999 to 1.8000 | 56.7 | 2.35 | 351 | 60.6 | 47.5 | 1.63 |
| ff_hot_low | 0.77 | 46.5 | 0.110 | 0.0372 | 1.8000 to 1.8008 | 64.7 | 2.83 | 542 | 60.1 | 76.9 | 2.11 |
| ss_hot_high | 0.65 | 42.4 | 0.143 | 0.0207 | 1.8002 to 1.8006 | 54.3 | 2.53 | 592 | 75.2 | 82.5 | 2.06 |
| ss_rc_low | 0.16 | 34.0 | 0.172 | 0.0047 | 1.7999 to 1.8000 | 57.0 | 1.90 | 342 | 69.9 | 41.3 | 1.33 |
| ff_rc_high | 1.32 | 56.3 | 0.115 | 0.0526 | 1.8002 to 1.8013 | 56.7 | 3.11 | 572 | 59.8 | 83.9 | 2.38 |
| Limit | 36 | 100 | 3 | 0.2 | 1.764 to 1.836 | 45 | 5 | 250 (stretch) | 100 | 90 | 5 |

The block benches, plain ngspice at the same crossings:

| Crossing | Ib (bias_tb) uA | EA gain at 0 / 0.1 / 20 mA (ea_gain) dB | VG for 20 mA (out_pass) V | Pass current at VBAT - 0.45 V uA | Divider ratio, total kOhm | Sink idle (out_sink_adm) uA |
|---|---|---|---|---|---|---|
| ss_cold_low | 0.806 | 80.3 / 80.2 / 76.3 | 0.577 | < 0.001 | 0.666667, 433 | 14.8 |
| ff_hot_low | 1.215 | 31.9 / 66.6 / 78.7 | 0.840 | 5.69 | 0.666667, 479 | 18.9 |
| ss_hot_high | 1.256 | 39.0 / 71.9 / 82.3 | 2.363 | 2.04 | 0.666667, 472 | 16.0 |
| ss_rc_low | 0.957 | 80.3 / 80.2 / 76.3 | 0.577 | < 0.001 | 0.666667, 369 | 60030 |
| ff_rc_high | 1.057 | 24.7 / 55.9 / 81.5 | 2.491 | 12.10 | 0.666667, 545 | 18.9 |

## Findings

- Every run gave its figures, and no binding row of the regulator and no row of the project's own
  was missed at any crossing. The undershoot, a stretch row, is missed at all five (342 to 592 mV
  against 250), as at the sign-off corners, and stays listed in signoff/pending.
- A first pass with the amplifier's earlier VBAT capacitor (1.0 pF into n4, commit 0fcb567) read
  90.3 mV on the 2.1 -> 2.7 V step at 20 mA at ff_rc_high, past the 90 mV of line_step_peak. It was
  mended with 1.4 pF (doc/failures.md, line step at fast MOS with slow passives), and ff_rc_high is
  kept as a corner of signoff/erdlo.toml, so every row that names no corners is judged there in CI.
- Slow MOS with low res and cap, where the stability bench once lost its operating point (review
  D4), is kept as the corner ss_rc_low of signoff/erdlo.toml in the same way. Together the two
  corners add about 70 runs to a whole run, under a minute at -j 8.
- The amplifier's gain collapses hot with no load: 31.9 dB at ff_hot_low, 39.0 dB at ss_hot_high
  and 24.7 dB at ff_rc_high (55.9 dB at 0.1 mA there), against the 60 dB that the specification
  sets at the slow cold corner. The pass device leaks 5.7 uA (ff_hot_low) and 12.1 uA
  (ff_rc_high) at VG = VBAT - 0.45 V, against the 2.5 uA that the plan allows there (review R4).
  With no load the loop must hold the pass device near its off point, so the amplifier's output
  sits near its top and its output stage leaves saturation. The gain row holds at ss alone, so no
  row fails, and the output stays within 1.3 mV of 1.8 V, because the sink's 16 to 19 uA idle
  carries the leakage. It is listed in signoff/pending (ea-gain-ff-noload).
- At ss_rc_low the sink's block bench reads an idle of 60 mA (out_sink_adm, 14.8 uA at
  ss_cold_low). The bench's operating point leaves the sink's gate wherever the solve puts it.
  The regulator at the same crossing does not show it after a fast start (37.2 uA in VSS), but
  after the 1 ms ramp the ground current 10 us before the first load edge is 345 uA (107 uA at
  ss_cold_low). The block bench should take its idle from a transient, and the slow-start residue
  stays listed (signoff/pending, crossing-sink-slow-start).
- An earlier pass found one failure in a bench, not in a block: the stability bench's power-up,
  started with `uic`, stopped at 1 ns with "timestep too small" at ff_hot_low (50 pF). The bench
  now solves the power-up's t = 0 point first.
- t_start_us reads 0 for the 1 ms ramps at every crossing: VOUT is already inside the band when
  VBAT crosses 2.1 V, which is the start event. The start-up row reads the largest value, from the
  EN restart and the fast ramp.
