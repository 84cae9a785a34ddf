# Long sweeps

The dc bench (benches/dc.sp) is run here over more mismatch samples and temperatures than the
sign-off rows take. These sweeps stay outside CI. As in sign-off, the amplifier and the divider are
their extracted netlists and the bias, the pass device and the sink are schematic. doc/sweeps.py
reads each run's post.log in the run folders and prints the tables below.

## Mismatch, 300 samples

Run: `make mismatch300 JOBS=2` at c37699b, 2026-12-25, 9 min 5 s. The target runs

    signoff sim signoff/erdlo.toml dc --corner ss --at temp=120 --at vdd=2.1 --samples 300 -j 2 --out build/sweeps/mismatch300-ss
    signoff sim signoff/erdlo.toml dc --corner ff --at temp=120 --at vdd=3.6 --samples 300 -j 2 --out build/sweeps/mismatch300-ff

Each row is run at the corner where its 30-sample figure was worst in the README's results table:
vout_low at ss, 120 C, 2.1 V and vout_high at ff, 120 C, 3.6 V. We show each row's first 30
samples beside all 300. The first 30 reproduce the sign-off rows: their mean -/+ 3 sigma
(1.79433 V and 1.80798 V) are the README's worst figures (1.7943 V and 1.808 V).

| Row | Figure | Corner | Temp (C) | Samples | Mean (V) | Sigma (mV) | Mean - 3 sigma (V) | Mean + 3 sigma (V) | Lowest (V) | Highest (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| vout_low | dc.vout_min | ss | 120 | 30 | 1.80001 | 1.895 | 1.79433 | 1.80569 | 1.79593 | 1.80391 |
| vout_low | dc.vout_min | ss | 120 | 300 | 1.79985 | 1.911 | 1.79412 | 1.80559 | 1.79398 | 1.80590 |
| vout_high | dc.vout_max | ff | 120 | 30 | 1.80242 | 1.854 | 1.79686 | 1.80798 | 1.79815 | 1.80617 |
| vout_high | dc.vout_max | ff | 120 | 300 | 1.80228 | 1.843 | 1.79675 | 1.80781 | 1.79663 | 1.80820 |

- Every one of the 600 runs gave its figures.
- With 300 samples, vout_low's mean - 3 sigma is 1.79412 V, 0.21 mV below the 30-sample figure
  and 30.1 mV above the 1.764 V limit. Its sigma is 1.911 mV against 1.895 mV.
- vout_high's mean + 3 sigma is 1.80781 V, 0.17 mV below the 30-sample figure and 28.2 mV under
  the 1.836 V limit. Its sigma is 1.843 mV against 1.854 mV.
- The lowest of the 300 vout_min samples (1.79398 V) is 0.35 mV below the 30-sample
  mean - 3 sigma, and the highest vout_max sample (1.80820 V) is 0.22 mV above the 30-sample
  mean + 3 sigma.
- The same runs give the other row's figure too (signoff's summary lines): vout_high at ss reads
  1.80578 V and vout_low at ff reads 1.79449 V, both further inside the window than at the row's
  worst corner.

We conclude that 30 samples do not flatter the accuracy rows. Both margins are about 28 mV or more
with 300 samples.

## VOUT over temperature

Run: `make vout-temp JOBS=2` at c37699b, 2026-12-25, about 1 min. The target runs the dc bench
without mismatch at each corner at its own input, from -40 to 120 C in 10 C steps:

    signoff sim signoff/erdlo.toml dc --corner tt --at temp=-40,-30,-20,-10,0,10,20,30,40,50,60,70,80,90,100,110,120 --at vdd=3.0 --samples 0 -j 2 --out build/sweeps/vout-temp-tt

and likewise ss at 2.1 V and ff at 3.6 V. vout_min and vout_max are the lowest and highest of the
load plateaus (0 to 20 mA) at that input.

| Temp (C) | tt 3 V vout_min (V) | tt 3 V vout_max (V) | ss 2.1 V vout_min (V) | ss 2.1 V vout_max (V) | ff 3.6 V vout_min (V) | ff 3.6 V vout_max (V) |
|---|---|---|---|---|---|---|
| -40 | 1.80008 | 1.80015 | 1.79991 | 1.80002 | 1.80015 | 1.80021 |
| -30 | 1.80008 | 1.80015 | 1.79991 | 1.80004 | 1.80014 | 1.80021 |
| -20 | 1.80008 | 1.80014 | 1.79992 | 1.80003 | 1.80014 | 1.80021 |
| -10 | 1.80008 | 1.80014 | 1.79992 | 1.80004 | 1.80014 | 1.80021 |
| 0 | 1.80008 | 1.80014 | 1.79993 | 1.80004 | 1.80014 | 1.80020 |
| 10 | 1.80008 | 1.80014 | 1.79993 | 1.80005 | 1.80014 | 1.80021 |
| 20 | 1.80008 | 1.80014 | 1.79994 | 1.80005 | 1.80013 | 1.80021 |
| 30 | 1.80008 | 1.80015 | 1.79994 | 1.80006 | 1.80013 | 1.80021 |
| 40 | 1.80008 | 1.80015 | 1.79994 | 1.80006 | 1.80013 | 1.80021 |
| 50 | 1.80008 | 1.80015 | 1.79994 | 1.80007 | 1.80013 | 1.80022 |
| 60 | 1.80008 | 1.80016 | 1.79995 | 1.80007 | 1.80014 | 1.80024 |
| 70 | 1.80008 | 1.80016 | 1.79995 | 1.80007 | 1.80014 | 1.80027 |
| 80 | 1.80009 | 1.80017 | 1.79995 | 1.80008 | 1.80014 | 1.80038 |
| 90 | 1.80009 | 1.80020 | 1.79995 | 1.80009 | 1.80014 | 1.80059 |
| 100 | 1.80009 | 1.80027 | 1.79996 | 1.80010 | 1.80015 | 1.80095 |
| 110 | 1.80010 | 1.80042 | 1.79996 | 1.80012 | 1.80015 | 1.80151 |
| 120 | 1.80011 | 1.80070 | 1.79997 | 1.80016 | 1.80016 | 1.80238 |

![VOUT over temperature](vout_temp.png)

The plot is drawn by doc/sweeps.py from the same run folders.

- Over the whole sweep, loads included, VOUT lies between 1.79991 V and 1.80238 V, within 2.4 mV
  of 1.8 V.
- Up to 70 C every curve is flat to within 0.1 mV.
- From 80 C up, vout_max rises at ff and at tt. At ff, 120 C it is 1.80238 V on the no-load plateau
  against 1.80016 V at 20 mA (dc.dat of the ff 120 C run). That is the no-load offset of the
  finding ea-gain-ff-noload in signoff/pending, where the amplifier's output stage holds the pass
  device off against its leakage.

## Failed runs

- `make mismatch300 JOBS=2` at 40df867 (2026-12-25): both 300-sample simulations finished, and
  the target then failed because doc/sweeps.py did not exist yet. The run above repeats it.
- `make vout-temp JOBS=2` at 2b9185a (2026-12-25): every run was at 2.1 V, because without
  --at vdd the dc bench took its input from line_reg's row (vdd = 2.1). The target now gives each
  corner's input.

## PSRR

The PSRR spectrum comes from a transistor AC sweep in the psrr bench, so no model-based PSRR sweep
is run here.
