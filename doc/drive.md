# Large-signal gate drive

In small signal the loop is fast, but in large signal VG moves on the folded cascode's few
microamperes and the amplifier's bounded pull-down into about 5 pF of gate (the pass device's
1314 um2 of gate, the amplifier's output and the strap). This note gives what the drive adds, its
sizes, and what VG needs in each event at the worst corner, at the bias unit Ib = 1 uA and at Ib/8,
where the low-quiescent range will run. Its first version was reviewed by working cases through
it (doc/design_review.rst, P1 to P9); this version carries the fixes.

## What it adds

A new block, cells/erdlo_drive.spice (schematic, not drawn), on the amplifier's side of the gate
strap, and a shorter Rq in erdlo_ea (30 -> 7.4 kOhm, drawn).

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
| Ru, Cu | 56 kOhm res_high_po, 3.0 pF MIM | | gu relaxes in about 0.5 us with MUr's 1/gm |
| sensor MUs | NMOS 80/1 | 0.49 to 0.55 uA at rest | 0.8 of the replica, its drain at VBAT |
| limit MUl | NMOS 128/4 on vbn | 8 uA | eight units at the unit's length: 80 uA on VG |
| dead zone MUz | PMOS 4/8 on vbp | 1 uA | 1.8x the sensor's rest |
| mirror MUd : MUo | PMOS 8/0.5 : 80/0.5 | x10 | |
| MUq | NMOS 1/0.5 on enb | | gu to VSS in shutdown |

At no load it adds about 1 uA (replica and sensor): iq_blocks meters 1.05 uA at tt, 3.6 V and
1.45 uA at ff, 120 C (doc/error-budget.md, at b1cd070), and iq reads 41.09 uA at tt against
40.04 before (make test in .ci/run at a31708f and at 5749dc0); at Ib/8, about 0.13 uA. At rest
MUd and MUo sit at VSG = 0 and MUo puts 0.15 to 0.17 nA on VG (the review's operating points at
c3361aa), so the path adds no small-signal gain. Cu loads VOUT with 3 pF below gu's corner
(about 1 MHz) and with Ru plus MUr's 1/gm above it, inside the 0 to 50 pF of the stability rows.

## What VG needs

At 0 pF VOUT follows an error of VG with a gain of about 35 (a VG 11 mV high held VOUT 380 mV low in
the review's supply-step run at ss, -40 C, 20 mA, 0 pF, `signoff sim build/dev/erdlo.toml
supplystep` at c3361aa with VG saved in a copy of the deck), so each event is budgeted on two
figures: how far VG may trail its target during the edge, and how soon VOUT leaves 1.8 V + 0.18 V if
VG does not move. The VG swings are read from copies of the composed decks with VG saved: loadstep
at ss, 120 C, 3.6 V, 0 pF and ss_rc_low, 120 C, 3.6 V, 0 pF from 0 mA, and supplystep at ss, -40 C,
20 mA, 0 pF (`signoff sim build/dev/erdlo.toml` at a1d0b37 and c3361aa; the gate taken as 5 pF). The
time to 1.98 V is from the same loadstep copy with 1 ns steps, and from the supply-step copy.

| Event | Worst corner | VG moves | In | Mean current | VOUT at 1.98 V after | Drive at Ib | At Ib/8 |
|---|---|---|---|---|---|---|---|
| release 20 -> 0.1 mA | ss, 120 C, 3.6 V, 0 pF | +0.53 V (2.36 -> 2.89) | 100 ns | 27 uA | 24 ns | pull-up, 40 ns late | not reached |
| step 0.1 -> 20 mA | ss, 120 C, 3.6 V, 50 pF | -0.53 V | 100 ns | 27 uA | | pull-down 60 to 69 uA | 8 uA |
| step 0 -> 20 mA | ss_rc_low, 120 C, 3.6 V, 0 pF | -0.63 V (2.99 -> 2.36) | 100 ns | 32 uA | | the same | |
| VBAT 2.1 -> 3.6 V, 20 mA | ss, -40 C | +1.60 V (0.57 -> 2.17) | 1 us | 8 uA, less what Cgs gives | 0.4 us | pull-up | |
| VBAT 3.6 -> 2.1 V, 20 mA | ss, -40 C | -1.60 V | 1 us | given by the gate's Cgs to VBAT | | | |
| dip's return 1.5 -> 3.6 V | ss, -40 C | +2.17 V (0 -> 2.17) | 1 us | 11 uA | | pull-up | |

The pull-up fires on VOUT's rise within about 0.5 us, not on its level. It responds after du has
fallen about 0.8 V from VBAT, about 40 ns at the sensor's current; on the release VOUT passes
1.98 V 24 ns into the edge, so this delay, not the bound, sets the release's peak, and no sizing
of this path moves it under 1.98 V (doc/failures.md). On 1 us supply edges the delay is small;
what fought the pull-up there was the amplifier's own pull-down, fired by gq's lag behind a VBAT
rise (Rq x Cq x slope, 135 mV at 1.5 V/us). Rq = 7.4 kOhm cuts that lag under the dead zone.

## What it does not do

- The release's peak at 0 pF needs a path that acts within about 20 ns, on VOUT itself or with
  du held at its threshold with nothing onto VG; neither is built (signoff/pending).
- The up step's undershoot stays with the amplifier's bounded pull-down; the adaptive bias of the
  architecture's options (the tail and the bound scaled by a replica of the pass current) is not
  built (signoff/pending).
- No clamp of VG's low swing in dropout: at ss, -40 C, 20 mA VG needs VBAT - 1.53 V at 2.1 V,
  so a clamp at VBAT - 1.3 V would cut the load, and the dip's return is met without it.
- The low-quiescent range: at Ib/8 the sensor's corner is 8 times slower and the path fires on
  slow rises and on the change of range (review P6); it is designed with that range.
- The sink is left as it is here; its idle is cut separately (E4).

## Rows

Project rows in signoff/erdlo.toml, at every corner, -40 and 120 C, 0 and 50 pF: loadstep
vout_peak_v <= 1.98 V (release_peak) and upstep_peak_mv <= 100 mV at ilow 0 and 0.1 mA;
undershoot_mv <= 250 mV and t_rec_us <= 5 us at ilow = 0; supplystep step_vout_max_v <= 1.98 V,
step_vout_min_v >= 1.62 V, dip_peak_v <= 1.98 V and dip_err_mv <= 18 mV at 0.1 and 20 mA. The
powerup bench prints load_dip_mv and load_peak_mv for its own 0 <-> 20 mA steps.
