# Crossings of the ranges

Before the corners count as closed, each block's shortest bench and the regulator's powerup, dc,
stability and loadstep benches are run once at the crossings that the ranges allow. `make
crossings` does it outside CI (benches/crossings.py, corners in benches/crossings.toml and
signoff/erdlo.toml) and writes build/crossings/table.md. It exits 1 if a run fails or a figure is
missing.

This is a first pass. The amplifier's gate drive in cells/erdlo_ea.spice is being changed in
parallel, so every figure below will be run again once that change lands.

## Cases

| Crossing | MOS | Res and cap | Temperature | Supply |
|---|---|---|---|---|
| ss_cold_low | ss | typical | -40 C | 2.1 V |
| ff_hot_low | ff | typical | 120 C | 2.1 V |
| ss_hot_high | ss | typical | 120 C | 3.6 V |
| ss_rc_low | ss | low | -40 C | 2.1 V (stability 3.6 V) |
| ff_rc_high | ff | high | 120 C | 3.6 V |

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

The powerup and stability benches run with 50 pF, loadstep with 0 pF (the larger undershoot), and
dc with no mismatch samples.

## Results

The run is `make crossings` at commit 01c176f (build/crossings/table.md has every printed
figure). Regulator figures are signoff's, on the schematic, each the worst over the bench's
loads, steps or starts; powerup covers the 1 us and 1 ms ramps.

| Crossing | vout_err_mv | t_start_us | line_reg mV/V | load_reg mV/mA | VOUT (dc) V | pm_deg | t_rec_us | undershoot_mv |
|---|---|---|---|---|---|---|---|---|
| ss_cold_low | 0.18 | 42.9 | 0.190 | 0.0052 | 1.7999 to 1.8000 | 56.5 | 1.60 | 413 |
| ff_hot_low | 0.77 | 46.5 | 0.111 | 0.0371 | 1.8000 to 1.8008 | 66.5 | 2.62 | 559 |
| ss_hot_high | 1.00 | 42.4 | 0.138 | 0.0207 | 1.8002 to 1.8006 | 55.1 | 2.29 | 597 |
| ss_rc_low | 0.16 | 33.9 | 0.171 | 0.0045 | 1.7999 to 1.8000 | 56.1 | 1.31 | 405 |
| ff_rc_high | 1.75 | 56.2 | 0.081 | 0.0526 | 1.8002 to 1.8013 | 59.0 | 2.01 | 574 |
| Limit | 36 | 100 | 3 | 0.2 | 1.764 to 1.836 | 45 | 5 | 250 (stretch) |

The block benches, plain ngspice at the same crossings:

| Crossing | Ib (bias_tb) uA | EA gain at 0 / 0.1 / 20 mA (ea_gain) dB | VG for 20 mA (out_pass) V | Pass current at VBAT - 0.45 V uA | Divider ratio, total kOhm | Sink idle (out_sink_adm) uA |
|---|---|---|---|---|---|---|
| ss_cold_low | 0.806 | 80.3 / 80.2 / 76.3 | 0.577 | < 0.001 | 0.666667, 433 | 14.8 |
| ff_hot_low | 1.215 | 31.9 / 66.6 / 78.7 | 0.840 | 5.69 | 0.666667, 479 | 18.9 |
| ss_hot_high | 1.256 | 39.0 / 71.9 / 82.3 | 2.363 | 2.04 | 0.666667, 472 | 16.0 |
| ss_rc_low | 0.957 | 80.3 / 80.2 / 76.3 | 0.577 | < 0.001 | 0.666667, 369 | 60030 |
| ff_rc_high | 1.057 | 24.7 / 55.9 / 81.5 | 2.491 | 12.1 | 0.666667, 545 | 18.9 |


## Findings

- Every run gave its figures and no binding row of the regulator was missed at any crossing.
  The undershoot, a stretch row, is missed at all five (405 to 597 mV against 250), as at the
  sign-off corners; it stays listed in signoff/pending.
- The amplifier's gain collapses hot with no load: 31.9 dB at ff_hot_low, 39.0 dB at ss_hot_high
  and 24.7 dB at ff_rc_high (55.9 dB at 0.1 mA there), against the 60 dB that the specification
  sets at the slow cold corner. The regulator shows the same at ff, 120 C, 3.6 V (34.0 dB at no
  load, VG at 3.089 V, signoff sim ea_gain --corner ff at b297ed3). The cause is the pass
  device's leakage: at VG = VBAT - 0.45 V, the amplifier's highest reachable output, it passes
  5.7 uA (ff_hot_low) and 12.1 uA (ff_rc_high; the pass device sees only the MOS corner, so this
  is also the ff sign-off corner), against the 2.5 uA that the plan allows there (review R4).
  The amplifier's output is driven to its top to hold the pass device off, and its output stage
  leaves saturation. The gain row holds at ss alone,
  so no row fails, and the output stays regulated (the sink's 16 to 19 uA idle carries the
  leakage). This belongs to the gate-drive change now under way in erdlo_ea, and is listed in
  signoff/pending (ea-gain-ff-noload) until a row of erdlo_ea's own judges it.
- At ss_rc_low the sink's block bench reads an idle of 60 mA (out_sink_adm, 14.8 uA at
  ss_cold_low). The bench's operating point leaves the sink's gate wherever the solve puts it,
  which the bench's own comment already notes cold. The regulator at the same crossing does not
  show it after a fast start (37.3 uA in VSS), but after the 1 ms ramp the ground current 10 us
  before the first load edge is 240 uA (114 uA at ss_cold_low). The block bench should take its
  idle from a transient, and the slow-start residue stays with the sink's open item
  (signoff/pending, crossing-sink-slow-start).
- The first pass found one failure in a bench, not in a block: the stability bench's power-up,
  started with `uic`, stopped at 1 ns with "timestep too small" at ff_hot_low (50 pF). The bench
  now solves the power-up's t = 0 point first, and that case measures 66.5 deg.
- Slow MOS with low res and cap is kept as the corner ss_rc_low in signoff/erdlo.toml (3.6 V,
  -40 C by default), so every row that names no corners is judged there in CI. Its rows read
  (signoff sim signoff/erdlo.toml BENCH --corner ss_rc_low at 01c176f): phase margin 56.1 deg at
  worst (-40 C, 3.6 V, 50 pF), psrr 63.9 dB, recovery 2.18 us, vout_err 1.23 mV, start 32.6 us,
  line_reg 0.171 mV/V, load_reg 0.022 mV/mA. The corner adds 34 runs and about 140 s of CPU time
  to a whole run (powerup 34 s, dc 4 s, stability 57 s, loadstep 27 s, psrr 16 s), about 20 s at
  -j 8.
- t_start_us reads 0 for the 1 ms ramps at every crossing: VOUT is already inside the band when
  VBAT crosses 2.1 V, which is the start event. The start-up row reads the largest value, from the
  EN restart and the fast ramp.
