# erdlo review table: the plan review's findings R1 to R5

Each finding of the plan's first review, the test or run that answers it, and its figures. Unless
a line says otherwise, the figures come from one whole sign-off run, `signoff run -j 2
signoff/erdlo.toml` at commit 27ccee6 (2026-12-25, SIGNOFF OPEN, every
figure from the schematic netlists), read from the run folders' logs under build/signoff/erdlo/spec/.
The cases of the second review are in doc/design_review.rst.

| Tag | Finding | Test or run | Figures | State |
|---|---|---|---|---|
| R1 | Start-up time had no start event at slow ramps, and timing to the first entry would pass an overshoot through the band | benches/meas.py settle_time, used by benches/post.py powerup and loadstep: from VBAT crossing 2.1 V (ramp), from the EN edge (restart) or from the load edge, to the last entry into the band that holds to the window's end; no such entry prints no value. Tests on synthetic waveforms in tests/cases/ (tests/test_meas.py, tests/test_post.py) | Known answers: an overshoot through the band settles at 26.4 us (the last entry, not the first); a late exit at 76.4 us (71.4 us from an event at 5 us); no entry gives none; a garbled or short record, a missing column and a window outside the record fail. Run: t_start_us 0 to 55.97 us over the 24 power-ups (worst ss, 120 C, 1 us ramp, 0 pF); with the 1 ms ramp VOUT is inside the band, and stays, before VBAT crosses 2.1 V, so that start reads 0 | Answered |
| R2 | Every start charged the sink's floating gate, and nothing discharged it; an iq from .op is a false pass | erdlo_sink switches its gate to vqfg through 300 kOhm while qrst is high (power-good form only, doc/design_review.rst case 1), and a long-channel DC path (Mr1/Mr2) holds it at vqfg in operation. powerup prints ignd_ua, the ground current over the 10 us before each load edge, after the ramp start and after the EN restart, at both ramps; iq reads I(VBAT) in a transient 150 to 200 us after an EN start | ignd_ua after each start, 1 us and 1 ms ramps alike: tt 39.7 uA (27 C), 32.5 (-40 C), 48.6 (120 C); ss 27.9 (-40 C), 41.2 (120 C); ff 39.5 (-40 C), 59.2 (120 C); the sink's idle (15 to 19 uA) is part of it by design. One exception: ss, -40 C, 1 ms ramp, 79.1 uA (0 pF) and 89.6 uA (50 pF) after the ramp start, 27.9 uA after the EN restart: the sink still carries 50 to 60 uA that its gate's DC path is draining. iq (tt): 39.13 uA at 2.1 V, 40.14 uA at 3.6 V (limit 50) | Answered; the slow cold start's residue is open (signoff/pending, sink-after-slow-start) |
| R3 | The sink cannot reach 20 mA on a 100 mV overshoot | loadstep prints overshoot_mv on the 20 -> 0.1 mA step and ignd_ua after each plateau, at all 24 corners; the sink's reach and coupling in benches/blocks/out_sink_step.sp | overshoot_mv 260 to 441 mV (worst ss, 120 C, 3.6 V, 0 pF), against the plan's 250 mV target; the sink's coupling alone cannot do better (erdlo_sink's header: 0.8 to 1.2 V of rise for 20 mA by coupling, now shared with the pass device's own recovery). ignd_ua after the plateaus 27.8 to 59.2 uA, each within 0.3 uA of its run's idle: no sink left on | Open: the overshoot target is not met (signoff/pending, overshoot) |
| R4 | Pass leakage was judged at a gate voltage the amplifier cannot reach | benches/blocks/ea_dc.sp (amplifier, pass device and divider, ideal 1 uA bias, `make blocks`-style kit at ff, 120 C): the amplifier's highest VG with FB held above VREF, and the pass current there; the whole regulator at no load in powerup and dc | ff, 120 C, 3.6 V: VG max 3.49 V, pass current there 0.041 uA; at 2.1 V: 1.99 V and 0.018 uA; against half the minimum load, now 11.4 uA (divider 4.0 uA plus the sink's idle, 18.9 uA at ff, 120 C; it was about 2.6 uA with the first sink). The block bench without the sink found the real trap: at no load VG settles at 3.22 V, where the output cascode has little gain left, and VOUT sits 5.3 mV high (3.6 V), 2.5 mV (2.1 V); with the first sink (1 uA idle) load_reg read 0.25 mV/mA at ff, 120 C, 2.1 V (first whole sign-off run). With the 2 Ib sink idle, a minimum load that grows with temperature: load_reg 0.060 mV/mA there, vout_err 2.40 / 2.73 mV at ff, 120 C, no load (1 us / 1 ms ramp) | Answered |
| R5 | The 0.1 -> 20 mA recovery had no fast path | loadstep at ss, -40 C, 2.1 V with 0 and 50 pF, and the amplifier's VG pull-down current (ipd, erdlo_ea's MO drain) there | 0 pF / 50 pF: undershoot 419.5 / 352.3 mV; recovery 0.46 and 1.91 us / 0.56 and 2.02 us (up, down; limit 5 us); pull-down peak 468.8 / 414.1 uA, idle 3 fA. Over all 24 corners: recovery 0.15 to 3.09 us, undershoot 317.6 to 608.4 mV (stretch row, 250 mV). The first cut's f2 sensor peaked at 13.5 to 14.7 uA and let VOUT fall by 1.2 to 1.5 V (doc/failures.md) | Recovery answered; the undershoot stays open (signoff/pending, undershoot) |

What was not run for this table: no layout exists, so nothing here is extracted; the noise bench
and the model are not built.
