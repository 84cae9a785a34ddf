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

RESULTS_PLACEHOLDER

## Findings

- Every block bench and every regulator run gave its figures, and no binding row was missed at
  any crossing. The undershoot, a stretch row, is missed at all five (405 to 597 mV against 250),
  as at the sign-off corners; it stays listed in signoff/pending.
- The first pass found one failure in a bench, not in a block: the stability bench's power-up
  transient, started with `uic`, stopped at 1 ns with "timestep too small" at ff_hot_low (50 pF).
  The bench now solves the power-up's t = 0 point first (all supplies at 0 V), and the case
  measures 66.5 deg at worst (signoff sim benches/crossings.toml stability --corner ff_hot_low
  --at vdd=2.1 --at temp=120 --at cload=50e-12 at 7c339b6). The table above is the run after that
  change.
- Slow MOS with low res and cap at -40 C and 3.6 V is kept as the corner ss_rc_low in
  signoff/erdlo.toml, so every row that names no corners is judged there in CI.
- Outside the crossings, the amplifier's gain at ff, 120 C, 3.6 V falls to 34.0 dB at no load
  (signoff/pending, ea-gain-ff-noload). The locked gain row holds at ss alone; the case should
  be re-run after the gate-drive change and, if it stays, become a row of erdlo_ea's own.
