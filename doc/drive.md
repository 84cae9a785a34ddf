# Large-signal gate drive: plan

In small signal the loop is fast, but in large signal VG moves on the folded cascode's few
microamperes and the amplifier's bounded pull-down into about 5 pF of gate (the pass device's
1314 um2 of gate, the amplifier's output and the strap). This note plans what the drive adds, its
sizes, and what VG needs in each event at the worst corner, at the bias unit Ib = 1 uA and at Ib/8,
where the low-quiescent range will run.

## What it adds

A new block, cells/erdlo_drive.spice (schematic, not drawn), on the amplifier's side of the gate
strap, so that erdlo_ea's layout stays as drawn.

| Port | Dir | Meaning |
|---|---|---|
| VBAT, VSS | supply | |
| VOUT | in | the sensed output |
| VG | out | the pass gate, pulled up only |
| vbn, vbp | in | bias lines; every current below is a multiple of Ib |
| enb | in | high in shutdown: holds the sensor off |

A transient pull-up of VG, the mirror image of the amplifier's pull-down:

| Device | Size | Current at Ib = 1 uA | Why |
|---|---|---|---|
| replica bias MUb | PMOS 2/8 | 0.5 uA | half a vbp unit |
| replica diode MUr | NMOS 100/1 | 0.5 uA | weak inversion, sets the sensor's rest |
| Ru, Cu | 30 kOhm res_high_po, 3.0 pF MIM | | 90 ns: only fast rises of VOUT fire |
| sensor MUs | NMOS 80/1 | 0.4 uA at rest | 0.8 of the replica |
| limit MUl | NMOS 32/0.5 on vbn | 16 uA | bounds the pull-up at 160 uA |
| dead zone MUz | PMOS 4/8 on vbp | 1 uA | 2.5x the sensor's rest, for its mismatch |
| mirror MUd : MUo | PMOS 8/0.5 : 80/0.5 | x10 | 160 uA onto VG at most |
| MUq | NMOS 1/0.5 on enb | | gu to VSS in shutdown |

At no load it adds 0.9 uA (replica and sensor), counted in iq; at Ib/8, 0.11 uA. At rest MUd and
MUo sit at VSG = 0, so the path adds no small-signal gain; Cu adds about 3 pF on VOUT above 0.6 MHz
(Ru with the replica's 1/gm), inside the 0 to 50 pF range of the stability rows.

## What VG needs

The worst corner of each event, read from the sign-off run's waveforms and the project's
supply-step bench (signoff sim build/dev/erdlo.toml supplystep at a1d0b37; VG saved in a copy of
the composed deck). The gate is taken as 5 pF.

| Event | Worst corner | VG must move | In | Current | Drive at Ib | Drive at Ib/8 |
|---|---|---|---|---|---|---|
| release 20 -> 0.1 mA | ss, 120 C, 3.6 V, 0 pF | +0.53 V (2.36 -> 2.89) | 100 ns | 27 uA mean, more late | pull-up 160 uA | 20 uA |
| LQ release 5 -> 0.1 mA | ss, 120 C, 3.6 V, 0 pF | +0.24 V | 100 ns | 12 uA | | 20 uA |
| step 0.1 -> 20 mA | ss, 120 C, 3.6 V, 50 pF | -0.53 V | 100 ns | 27 uA | pull-down 48 uA (amplifier) | 6 uA |
| step 0 -> 20 mA | ss, 120 C, 2.1 V | -0.7 V (from the pass's 21 uA idle) | 100 ns | 35 uA | 48 uA | 6 uA |
| VBAT 2.1 -> 3.6 V, 20 mA | ss, -40 C | +1.60 V (0.57 -> 2.17) | 1 us | 8 uA | pull-up | pull-up |
| VBAT 3.6 -> 2.1 V, 20 mA | ss, -40 C | -1.60 V | 1 us | 8 uA, mostly given by the gate's own Cgs to VBAT | class A and pull-down | |
| dip return 1.5 -> 3.6 V | ss, -40 C | +2.17 V (0 -> 2.17) | 1 us | 11 uA | pull-up | pull-up |

The pull-up fires on the rise of VOUT, not on its level: VOUT's slew is limited to about the
sensor's threshold over Ru x Cu, so on a dip's return it slows VOUT's rise rather than waiting for
VOUT to pass 1.8 V. It responds after du has fallen about 0.8 V from VBAT, about 40 ns at the
sensor's current; this delay, not the bound, sets the release's peak.

## What it does not do

- The up step's undershoot stays with the amplifier's bounded pull-down (48 uA), which D1 bounded
  so that VG never runs ahead of the load. At Ib/8 that bound is 6 uA against the LQ step's 12 uA.
- No clamp of VG's low swing in dropout: the pull-up returns VG from 0 V within the dip's 1 us
  edge (dip_peak_v), so the clamp is not added.
- The sink is left as it is here; its idle is cut separately (E4).

## Rows

Project rows in signoff/erdlo.toml, at every corner, -40 and 120 C, 0 and 50 pF: loadstep
vout_peak_v <= 1.98 V at ilow 0 and 0.1 mA; undershoot, recovery and upstep_peak at ilow = 0;
supplystep step_vout_max_v <= 1.98 V, step_vout_min_v >= 1.62 V, dip_peak_v <= 1.98 V,
dip_err_mv <= 18 mV at 0.1 and 20 mA; powerup prints load_dip_mv and load_peak_mv.
