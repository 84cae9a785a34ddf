erdlo design review
===================

The plan was reviewed before any circuit existed, by working concrete cases through it (findings
R1 to R5, and cases C1 to C4). The first landing, at commit 4555cfb, was then reviewed on its
netlists, benches and waveforms (findings D1 to D6), and the third landing, at 4a8ed88, on its
waveforms (findings E1 to E6). The plan of the large-signal gate drive (doc/drive.md) was reviewed
before it was built on, by working cases through it at the worst corners (findings P1 to P9).
Every finding is one row below. The figures that back each row follow the table, with the run
that made them.

Severity is one of three grades:

- serious: a binding row, or a voltage that the load's devices see, fails in the case
- moderate: a row can pass on a wrong figure, or a bench misses the worst point
- minor: a text or a judgement is wrong and the circuit is not

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 23 12

   * - Tag
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - State
   * - R1
     - powerup, row startup, 1 ms ramp, every corner: EN follows VBAT, so VOUT cannot enter the
       band until 0.5 to 0.9 ms into the ramp, against the 100 us limit; timing to the first
       entry would also pass a start that overshoots through the band
     - serious
     - t_start counts from VBAT crossing 2.1 V (ramp) or from the EN edge (restart) to the last
       entry into 1.8 V +/- 2 % that holds to the window's end; no such entry gives no value
     - benches/meas.py settle_time, tested on synthetic waveforms (tests/test_meas.py,
       tests/test_post.py); powerup, row startup
     - Fixed
   * - R2
     - powerup and iq, every corner: each start charges the sink's floating gate and nothing
       discharges it, so the sink draws milliamps or stalls the start; an iq from .op is a false
       pass
     - serious
     - The sink's gate is switched to vqfg while qrst is high and held there by a DC path. iq is
       read from a transient after an EN start.
     - powerup, ignd_ua after each start at both ramps; iq, row iq
     - Fixed; the residue after a slow cold start is open (signoff/pending,
       sink-after-slow-start)
   * - R3
     - loadstep, 20 -> 0.1 mA, ff, 120 C, 3.6 V, 0 pF: from a 1 uA idle the sink cannot reach
       20 mA on a 100 mV overshoot, so VOUT overshoots by 0.4 to 0.6 V
     - serious
     - The overshoot is budgeted from the sink's law with a 250 mV target. Gain on the sink's
       gate is the way left to meet it.
     - loadstep, overshoot_mv and ignd_ua at every corner; benches/blocks/out_sink_step.sp
     - Open, target missed (signoff/pending, overshoot)
   * - R4
     - vout_high and function at ff, 120 C, 3.6 V, no load: pass leakage was judged at
       VG = VBAT, which the amplifier cannot reach; at its real top the device passes more
       than the minimum load
     - serious
     - The pass device is sized to the slow corner's need plus 30 % and checked at the
       amplifier's highest VG. The sink's idle raises the minimum load.
     - benches/blocks/ea_dc.sp and out_pass.sp at ff, 120 C; dc, row load_reg
     - Fixed
   * - R5
     - loadstep, 0.1 -> 20 mA, ss, -40 C, 2.1 V: VG slewing on class-A current and VOUT's
       climb back through Cc take about 5 us against the 5 us limit
     - serious
     - A transient pull-down of VG is in the first cut, and the transient budget is stated at
       ss, -40 C. Its current is bounded since D1.
     - loadstep at ss, -40 C, 2.1 V with 0 and 50 pF, and the pull-down's current there; row
       recovery
     - Recovery fixed; undershoot open (signoff/pending, undershoot)
   * - C1
     - A fixed-delay qrst, or a power-good release at a low threshold, lets the rest of VOUT's
       rise couple onto the sink's gate: 0.8 mA, or 55 uA, left in the sink
     - moderate
     - Power-good form only. qrst falls once FB has held above 0.988 x VREF for about 4.3 us,
       and rises again on every loss of regulation.
     - benches/blocks/bias_pg_tb.sp; powerup and loadstep, ignd_ua
     - Fixed
   * - C2
     - load_reg, line_reg and model_err_db have only a maximum, so a signed figure
       (-0.5 mV/mA, or a model 6 dB low) passes
     - moderate
     - dc prints load_reg and line_reg as the spread of VOUT over the sweep divided by its
       span. model_err_db will be the largest absolute error.
     - tests/test_post.py on tests/cases/dc_fall and dc_rise
     - Fixed for load_reg and line_reg; model_err_db comes with the model (signoff/pending,
       noise_model)
   * - C3
     - Gain on the sink's gate would make a second loop that does not cross VG, which the
       stability bench's break would not see
     - minor
     - None needed: the sink has no gain stage and is passive at VOUT. A second probe comes
       with any gain on the sink's gate.
     - benches/blocks/out_sink_adm.sp
     - Closed, no change
   * - C4
     - ea_gain at an unstated load passes a gain that is 8 dB lower at full load
     - moderate
     - ea_gain measures at 0.1 mA, 20 mA and no load, and the row reads the lowest.
     - ea_gain, row ea_gain
     - Fixed
   * - D1
     - loadstep, 0.1 -> 20 mA, 100 ns edge, ss, 120 C, 3.6 V, 50 pF: VOUT peaks at 2.505 V
       26 ns into the edge, and no printed figure reads the up step's peak
     - serious
     - The VG pull-down's current limit MSL is cut from W = 200 to W = 4 (8 vbp units), so
       that VG follows the 100 ns edge instead of running ahead of it, and Rq from 50 to
       30 kOhm. loadstep prints the up step's peak.
     - loadstep, upstep_peak_mv; project row upstep_peak <= 100 mV at every corner;
       tests/test_post.py on tests/cases/loadstep_rise and loadstep_rise_late
     - Fixed
   * - D2
     - VBAT 3.6 -> 3.0 -> 3.6 V with 1 us edges at tt, 20 mA: VOUT moves by -169 / +281 mV
       and qrst rises, and no printed figure reads it
     - serious
     - None by a capacitor from VBAT to VG: VG already follows VBAT through the pass device's
       own gate-source capacitance, and the missing charge is Cc x dVBAT/dt, drawn through f2.
       Cc is split between f2 (0.8 pF) and n4 (2.6 pF), which VBAT does not move, and 1.4 pF
       from VBAT into n4 supplies what the f2 share and the pass device's gate-drain
       capacitance draw. The phase margin was checked again.
     - benches/linestep.sp (0.6 V in 1 us, both directions, 0.1 and 20 mA), line_peak_mv and
       line_rec_us; project rows line_step_peak <= 90 mV and line_step_recovery <= 5 us;
       tests/test_post.py on tests/cases/linestep_ok and linestep_ringing; row phase_margin
     - Fixed
   * - D3
     - stability, ss, 120 C, 3.6 V, 50 pF: 0.2 mA reads 51.5 deg and 0.5 mA 53.4 deg, below
       the printed minimum, because the bench does not run those loads
     - moderate
     - The bench's loads are 0.1, 0.2, 0.5, 1 and 20 mA.
     - stability, row phase_margin; tests/test_post.py on tests/cases/stability_ok, whose
       lowest margin is at 0.2 mA
     - Fixed
   * - D4
     - 17 operating points of stability, psrr and ea_gain were found only by the transient
       fallback, and stability fails at ss MOS with low res and cap, -40 C, 3.6 V
     - moderate
     - Each AC bench powers up in a 300 us transient, sets every net of the regulator as a
       .nodeset from its last values (benches/settle.inc, typed out by benches/settle.py) and
       lets Newton solve from there. The log prints VOUT, VG and the bias core's current at the
       operating point and at the end of the power-up, and the bench gives no figure where they
       differ. The failing crossing is the corner ss_rc_low of signoff/erdlo.toml.
     - stability, psrr, ea_gain and noise logs (the noise bench's whole-regulator deck, benches/noise/regulator.sp, takes its .noise operating point the same way); corner ss_rc_low; tests/test_settle.py
     - Fixed
   * - D5
     - dc, tt, 27 C, 3.0 V: load_reg = 0.0032 mV/mA is judged not measured, as if a unit
       prefix were missing
     - minor
     - The dc bench's entry lists load_reg and line_reg in as_printed.
     - dc, rows load_reg and line_reg
     - Fixed
   * - D6
     - The error budget does not say that the kit's MOS mismatch is threshold only; erdlo_div
       says four units; erdlo_pass quotes a 2.5 uA minimum load
     - minor
     - Corrected, with the other stale figures found in the cells, block benches and documents
     - the kit's models_fet.spice; the block benches rerun at bf22117 (below)
     - Fixed
   * - E1
     - supplystep: VBAT 3.6 -> 2.1 -> 3.6 V with 1 us edges at 20 mA gives 1.316 to 2.379 V at
       tt and 1.285 to 2.600 V at ss, -40 C; a 5 us dip to 1.5 V returns to 3.02 to 3.12 V
     - serious
     - The pull-up of erdlo_drive takes VG back on a rise of VOUT, and Rq in erdlo_ea is
       30 -> 7.4 kOhm so that the amplifier's pull-down no longer fires through a fast VBAT
       rise. No clamp of VG's low swing: VG needs VBAT - 1.53 V at 2.1 V and 20 mA, ss, -40 C.
     - benches/supplystep.sp; project rows supply_step_high, supply_step_low, dip_peak,
       dip_settled; tests/test_post.py on tests/cases/supplystep_ok
     - dip_peak and dip_settled met; the steps open (signoff/pending, supply_step_high,
       supply_step_low)
   * - E2
     - loadstep, 20 -> 0.1 mA, ss, 120 C, 3.6 V, 0 pF: VOUT peaks at 2.291 V; the sink takes
       3.6 mA of the step and VG rises on 7 uA
     - serious
     - erdlo_drive: a VOUT-coupled pull-up of VG, bounded at 80 uA and with no current at rest.
       It fires 40 ns into the edge, after VOUT has passed 1.98 V (P1). Gain on the sink's gate
       is not built.
     - loadstep, vout_peak_v; project row release_peak; tests/test_post.py
     - Open, 1.99 to 2.11 V (signoff/pending, release_peak)
   * - E3
     - loadstep, 0.1 -> 20 mA, ss, 120 C, 3.6 V, 50 pF: VOUT falls to 1.144 V; steps from 0 mA
       are never run; the powerup bench's own steps are not read
     - serious
     - loadstep takes ilow, and rows run the steps from 0 mA; the powerup bench prints
       load_dip_mv and load_peak_mv. The adaptive bias (the amplifier's tail and pull-down
       scaled by a replica of the pass current) is not built.
     - loadstep at ilow = 0 and 0.1 mA; project rows undershoot_from_0, recovery_from_0,
       upstep_peak; powerup load_dip_mv, load_peak_mv; tests/test_post.py
     - recovery and upstep_peak met from 0 mA; the undershoot open (signoff/pending,
       undershoot_from_0, and the stretch row undershoot)
   * - E4
     - iq, tt, 3.6 V, by block: bias 7.7, amplifier 11.4, sink 17.0, divider 4.0, total 40.0 uA;
       59.0 uA at ff, 120 C; 75 to 89 uA of ground current after a 1 ms ramp at ss, -40 C
     - moderate
     - The quiescent current by block is measured by the iq_blocks bench and stands in the
       error budget. The sink's gate is held at vqfg through 2 MOhm, so a slow start leaves no
       extra current in the sink. The idle is not cut: it is the light-load damping, and one
       finger less costs about 6 deg of phase margin at no load and 0.1 V of start peak.
     - iq_blocks, with tests/test_post.py and tests/test_iq_blocks.py; row iq; powerup ignd_ua
     - Slow start fixed; the 30 uA goal open (signoff/pending, iq-goal)
   * - E5
     - noise: the model's loop was fitted to the whole regulator's loop gain, so a loop 20 dB
       too low moved model_err_db by at most 0.9 dB, within its 1.5 dB limit
     - moderate
     - The loop gain at VG is composed from block runs at the blocks' own operating points
       (the amplifier's admittances at FB, VOUT and OUT with its compensation, the pass device
       at the gate voltage that carries the load, the divider's two-port, the sink, the load),
       and the noise model uses it. The bench prints it against the whole loop.
     - noise, loop_err_db, loop_err_deg, ugf_mhz and ugf_model_mhz; project row loop_composed;
       tests/test_model.py and tests/test_noise_bench.py
     - Fixed
   * - E6
     - netgen compares 38 devices against the schematic's 47; whether a missing unit of a merged
       group changes the compared width was not checked
     - minor
     - A planted layout slip leaves one of f1's five folded-source units out of erdlo_ea's
       layout; LVS fails it on the merged width (20 against 16 um at L = 8), so no own check is
       needed. Shorted dummies are still dropped by LVS (signoff/pending, lvs-dummies).
     - [[fault]] ea_source_unit_left_out of signoff/erdlo_ea.toml, fails = "lvs"
     - Fixed
   * - P1
     - loadstep, ss, 120 C, 3.6 V, 0 pF: the planned pull-up first passes 1 uA 41 ns into the
       release, when VOUT is already 2.063 V; it peaks at 28 uA, not at its bound
     - serious
     - None found within this path: four sizings and a capacitor from VOUT to VG (doc/failures.md)
       leave the peak between 2.08 and 2.17 V. A path that acts within about 20 ns (du held at
       its threshold with no current onto VG, or gain on the sink's gate) is the next step.
     - loadstep, release_peak
     - Open (signoff/pending, release_peak)
   * - P2
     - supplystep, ss, -40 C, 0 pF, 20 mA: 2.179 V on the 2.1 -> 3.6 V step, then 1.423 V;
       the pull-up reaches only 13.4 uA
     - serious
     - The amplifier's pull-down fired through the rise (gq lags it by Rq x Cq x slope) and
       pulled VG down at its bound: Rq is cut to 7.4 kOhm. Coupling VBAT onto the pull-up's
       sensor and a level pull-up from FB were tried and dropped (doc/failures.md).
     - supplystep, supply_step_high and supply_step_low
     - Open, improved (signoff/pending)
   * - P3
     - supplystep, ss, -40 C, 0 pF: the dip's return reaches 2.003 V at 20 mA and 2.036 V at
       0.1 mA, so the plan's reason for no clamp does not hold
     - serious
     - With Rq cut and Ru = 56 kOhm the return is met at every corner. No clamp, for the
       reason in doc/drive.md.
     - supplystep, dip_peak, dip_settled
     - Fixed
   * - P4
     - loadstep from 0 mA, ss, 120 C, 3.6 V, 0 pF: undershoot 887 mV though the pull-down
       peaks at 96 uA; the plan drops the adaptive bias without saying so
     - serious
     - doc/drive.md says so; the adaptive bias is not built
     - loadstep, undershoot_from_0
     - Open (signoff/pending, undershoot_from_0)
   * - P5
     - noise and ea_gain fail with "unknown subckt erdlo_drive"; settle.inc and the cell tests
       do not know the block
     - serious
     - erdlo_drive is in the noise bench's cells, included by ea_gain.sp and
       benches/blocks/light_load.sp, in settle.inc and in tests/test_cells.py
     - noise, ea_gain; tests/test_settle.py, tests/test_cells.py
     - Fixed
   * - P6
     - a block run of erdlo_drive at Ib/8, ss, 120 C: with VOUT rising at 5 V/us it passes 1 uA
       after 282 ns and peaks at 2.2 uA; a 0.1 V/us rise fires it; entering the
       low-quiescent range fires 0.64 pC onto VG
     - serious for the low-quiescent rows
     - None in this phase: the low-quiescent range is not built, and its drive is designed
       with it (doc/drive.md)
     - to come with the _lq rows
     - Open (signoff/pending, drive-lq)
   * - P7
     - MUl (32/0.5 from a 16/4 unit) carries 7.7 to 55 uA over corners and VDS, so the bound
       of "160 uA" spans 80 to 550 uA
     - moderate
     - MUl is 128/4, eight units at the unit's length: 80 uA on VG
     - loadstep, upstep_peak and release_peak at every corner
     - Fixed
   * - P8
     - the plan budgets each event on its mean current, so every event looks covered
     - minor
     - doc/drive.md budgets each event on VG's error and the time to 1.98 V
     - doc/drive.md
     - Fixed
   * - P9
     - the sensor rests at 0.49 to 0.55 uA, not 0.4; Cu's loading was stated backwards; the LQ
       release's swing belonged to another corner; the netlist cited a note that did not exist
     - minor
     - Corrected in doc/drive.md and cells/erdlo_drive.spice
     - the review's runs
     - Fixed
   * - S1
     - shutdown, every corner: EN low draws 38 to 203 uA, XMC2P on against XMC2D holding the
       power-good comparator's o2 low
     - moderate
     - o2 held at VBAT in shutdown
     - shutdown, iq_shutdown
     - Fixed

Figures
-------

Unless a line says otherwise, the figures of R1 to R5 come from the whole sign-off run
``signoff run -j 2 signoff/erdlo.toml`` at commit 27ccee6 (SIGNOFF OPEN, every figure from the
schematic netlists), read from the run folders' logs under build/signoff/erdlo/spec/. The cells'
netlists are the same at 27ccee6, 4555cfb and bf22117, and only their comments differ. The
amplifier and the divider were drawn after those runs. Their extracted figures, with the cells as
drawn, are in the README's results table, which names its own run.

Block benches marked "at bf22117" were run as ``ngspice -b benches/blocks/NAME.sp`` in a folder
whose kit.spice holds the corner's ``.lib`` section, ``.temp`` and ``.param vdd``, as
``make blocks`` writes it for tt. Nothing here is extracted, and no figure here comes from the
noise bench or the model, which were built after these runs.

R1
   Known answers of the settling measurement: an overshoot through the band settles at 26.4 us
   (the last entry, not the first), a late exit at 76.4 us (71.4 us from an event at 5 us), and
   no entry gives none. A garbled or short record, a missing column and a window outside the
   record fail.

   Run: t_start_us is 0 to 55.97 us over the 24 power-ups, worst at ss, 120 C, 1 us ramp, 0 pF.
   With the 1 ms ramp VOUT is inside the band, and stays there, before VBAT crosses 2.1 V, so
   that start reads 0.

R2
   The reset reaches the gate through 300 kOhm while qrst is high (power-good form only, C1),
   and a long-channel DC path (Mr1, Mr2, since replaced by 2 MOhm of res_high_po, E4) holds the
   gate at vqfg in operation. powerup prints
   ignd_ua over the 10 us before each load edge, after the ramp start and after the EN restart.
   iq reads I(VBAT) 150 to 200 us after an EN start.

   ignd_ua after each start, 1 us and 1 ms ramps alike:

   ====== ====== ====== ======
   Corner -40 C  27 C   120 C
   ====== ====== ====== ======
   tt     32.5   39.7   48.6
   ss     27.9          41.2
   ff     39.5          59.2
   ====== ====== ====== ======

   The sink's idle (15 to 19 uA) is part of each figure by design. One exception: at ss,
   -40 C, 1 ms ramp, ignd_ua reads 79.1 uA (0 pF) and 89.6 uA (50 pF) after the ramp start,
   and 27.9 uA after the EN restart, because the sink still carries 50 to 60 uA that its gate's
   DC path is draining.

   iq at tt: 39.13 uA at 2.1 V and 40.14 uA at 3.6 V (limit 50). ``signoff sim
   signoff/erdlo.toml iq --corner tt`` at ecab641 gives the same figures.

   The sink's start with and without the reset (benches/blocks/out_sink_start.sp, at
   bf22117), idle 20 us after qrst falls: 16.4 uA (tt, 27 C, 3.0 V), 15.4 uA (ss, -40 C, 2.1 V)
   and 18.9 uA (ff, 120 C, 3.6 V). The copy without reset reads 16.8 uA, 40.0 mA and 18.9 uA.
   Its DC path recovers the gate except at ss, -40 C, where it is too weak.

R3
   overshoot_mv is 260 to 441 mV over the 24 corners, worst at ss, 120 C, 3.6 V, 0 pF, against
   the plan's 250 mV target. ignd_ua after the plateaus is 27.8 to 59.2 uA, each within 0.3 uA
   of its run's idle, so no sink is left on.

   The sink's reach by coupling alone (benches/blocks/out_sink_step.sp, at bf22117):

   ============================ ============ ============== ==============
   Figure                       tt, 27 C,    ss, -40 C,     ff, 120 C,
                                3.0 V        2.1 V          3.6 V
   ============================ ============ ============== ==============
   idle at 1.8 V                16.4 uA      14.8 uA        18.8 uA
   peak on +0.2 / 0.3 / 0.5 V   0.44 / 1.05  0.86 / 2.91    0.25 / 0.55
                                / 5.04 mA    / 10.3 mA      / 2.80 mA
   coupling on the 0.2 V step   0.53         0.89           0.47
   VOUT rise for 20 mA          1.32 V       0.69 V         beyond 1.8 V
   ============================ ============ ============== ==============

   The first cut, without the DC path, coupled 0.93, so the gate rises of 0.76 to 1.12 V that
   20 mA needs (doc/failures.md) meant 0.8 to 1.2 V of VOUT rise. Mr1 and Mr2 then took part of
   the coupling back within microseconds at tt and ff, where their gates on VBAT made them
   strong; the 2 MOhm resistor that replaced them does so with Cs x R = 10 us at every corner
   (E4).

R4
   benches/blocks/ea_dc.sp (amplifier, pass device and divider with an ideal 1 uA bias, at ff,
   120 C): the amplifier's highest VG with FB held above VREF is 3.49 V at 3.6 V, where the pass
   device carries 0.041 uA, and 1.99 V at 2.1 V (0.018 uA). Half the minimum load is 11.4 uA
   there (divider 4.0 uA plus the sink's idle, 18.9 uA at ff, 120 C). It was about 2.6 uA with
   the first sink.

   benches/blocks/out_pass.sp at bf22117:

   ===================== =============== ================= ====================
   Figure                ss, -40 C,      ss, 120 C, 2.1 V  ff, 120 C, 3.6 V
                         2.1 V
   ===================== =============== ================= ====================
   current at VG = 0.5 V 26.0 mA         28.9 mA
   VG for 20 mA          0.577 V         0.705 V
   at VBAT - 0.35 V                                        2.40 uA
   at VBAT - 0.45 V                                        12.1 uA
   ===================== =============== ================= ====================

   The block bench without the sink found the real trap: at no load VG settles at 3.22 V, where
   the output cascode has little gain left, and VOUT sits 5.3 mV high at 3.6 V (2.5 mV at
   2.1 V). With the first sink (1 uA idle) load_reg read 0.25 mV/mA at ff, 120 C, 2.1 V in the
   first whole sign-off run. With the sink's idle from 2 Ib, a minimum load that grows with
   temperature, load_reg reads 0.060 mV/mA there, and vout_err 2.40 / 2.73 mV at ff, 120 C, no
   load (1 us / 1 ms ramp).

R5
   loadstep at ss, -40 C, 2.1 V, 0 pF / 50 pF: undershoot 419.5 / 352.3 mV; recovery 0.46 and
   1.91 us / 0.56 and 2.02 us (up, down; limit 5 us); pull-down peak (ipd, erdlo_ea's MO drain)
   468.8 / 414.1 uA, idle 3 fA. Over all 24 corners the recovery is 0.15 to 3.09 us and the
   undershoot 317.6 to 608.4 mV (a stretch row, 250 mV). The first cut's f2 sensor peaked at
   13.5 to 14.7 uA and let VOUT fall by 1.2 to 1.5 V (doc/failures.md).

C1
   The case: in a fixed-delay form qrst ends while VOUT still rises (a slow VBAT ramp, or a
   start that outlasts the delay), and the charge that the rest of the rise couples onto the
   sink's gate turns the sink on, about 0.8 mA from a 1 uA idle for 0.24 V. In a power-good form
   that releases at 1.62 V, the last 180 mV of a recovery leaves about 55 uA in the sink.
   Neither shows in function or startup, since VOUT still regulates.

   erdlo_bias compares FB with VREF (a 4:3 nfet-input comparator) and qrst falls only after FB
   has stayed above the threshold for the RC timer's delay. The timer restarts from zero on
   every loss, a load step's undershoot included.

   benches/blocks/bias_pg_tb.sp at bf22117 (tt, 27 C, 3.0 V): threshold 0.988 x VREF rising and
   0.989 x VREF falling; release 4.28 us after FB steps above it and 4.22 us after a re-assert;
   assert 0.20 us after FB steps 12 mV below it; a 150 mV overshoot of FB above VREF leaves qrst
   low (7.6 uV peak). An earlier run of the same bench, before the first landing, gave a
   release of 4.2 to 4.4 us over the three corners and a PTAT threshold, 0.9 % below VREF at
   -40 C and 1.6 % at 120 C. Since the release waits for FB, a slow ramp waits with it. The gate's
   residual rise after a release is at most the coupling times the last 1.2 % of VOUT,
   0.93 x 22 mV = 20 mV. That lifts the sink's current by about 1.5 times (weak inversion,
   about 54 mV a factor of e at tt) for the few microseconds that the DC path takes to pull the
   gate back, against the 55 times of the case.

C2
   tests/test_post.py runs the dc measurement on two synthetic staircases with the same known
   magnitudes, tests/cases/dc_fall (VOUT falling with load and with VBAT) and
   tests/cases/dc_rise (rising). Both must read positive and equal.

C3
   The only path through the sink is one device's local feedback, VOUT to Cs to the gate to the
   drain on VOUT, a self-admittance at VOUT. It takes no signal from the amplifier.
   benches/blocks/out_sink_adm.sp drives VOUT with an AC source and reads the admittance at idle
   and with 1 mA flowing (the state of an overshoot). Its real part stays positive from 10 Hz
   to 1 GHz:

   ================== ============ ============ =========== ===========
   Corner             idle, min    idle, 1 MHz  1 mA, min   1 mA, 1 MHz
   ================== ============ ============ =========== ===========
   tt, 27 C, 3.0 V    7.5 uS       284 uS       334 uS      12.8 mS
   ff, 120 C, 3.6 V   8.2 uS       253 uS       317 uS      10.2 mS
   ss, -40 C, 2.1 V   7.1 uS       326 uS
   ================== ============ ============ =========== ===========

   All three rows were run at bf22117. At ss, -40 C the solve does not reach the 1 mA point,
   because cold the gate's DC path is too weak for the operating point to follow vqfg. The
   sink's idle gm through Cs is what damps the output at no load (doc/failures.md, light-load
   oscillation).

C4
   ``signoff sim signoff/erdlo.toml ea_gain --corner ss`` at ecab641 (ss, -40 C, 2.1 V): 78.2 dB
   at 0.1 mA (VG = 1.020 V), 75.3 dB at 20 mA (VG = 0.573 V) and 78.3 dB at no load
   (VG = 1.102 V). The row reads 75.3 dB against the 60 dB minimum, as in the sign-off run at
   27ccee6.

D1 to D5
   The cases were rerun from a clone of 4555cfb with ``signoff sim``, and the figures in this
   list are those runs'. The figures after the fixes follow the list.

   - D1: VOUT falls to 1.32 V, then peaks at 2.505 V 26 ns into the edge and stays above 1.9 V
     for about 0.37 us (the bench's own loadstep.dat between 130 and 150 us). tt, 120 C, 3.6 V
     peaks at 2.450 V, tt, 27 C, 3.0 V at 2.305 V, and every corner at 2.1 V at 2.00 to
     2.03 V. overshoot_mv reads only the down step (438 mV). The VOUT-coupled pull-down of VG
     (Cq, MS and the x6 mirror to MO) fires on the slope and takes VG to its full-load level in
     nanoseconds while the load edge has reached only 3 to 5 mA. The surplus pass current
     charges VOUT, the sink fires on that overshoot (9.4 mA) and pulls VOUT to 1.53 V, and that
     fires the pull-down again.
   - D2: the dc bench's own line steps at tt, 27 C, 20 mA take VOUT to 1.669 V (VBAT 3.0 ->
     2.1 V in 2 us), and later 0.3 V steps in 2 us reach 1.783 to 1.849 V. With 10 us edges
     the 3.6 -> 3.0 -> 3.6 V step gives +/-13.5 mV. benches/post.py reads each plateau's last
     2 us only. The cause is a slew limit at VG, not the small-signal loop: above the Cb
     doublet the loop sees VOUT at 0.13 times, and the amplifier's few microamperes into the
     pass gate (about 5 pF) set how fast VG can follow VBAT.
   - D3: at ss, 120 C, 3.6 V, 50 pF pm_deg prints 56.9 at 0.1 mA. At ss, -40 C, 3.6 V, 0.2 mA
     reads 51.0 against the printed 51.6.
   - D4: signoff notes at each such point that a node may float or be unsettled. At ss
     transistors with low res and cap, 3.6 V, -40 C the stability bench stops with "timestep
     too small".
   - D5: the case is ``signoff sim signoff/erdlo.toml dc --corner tt --at vdd=3.0 --at temp=27
     --samples 0``. Better regulation will reach the same judgement at every point.

   After the fixes, from the whole sign-off run ``make test`` in ``.ci/run`` on a fresh clone of
   commit 8e6383e (SIGNOFF OPEN, schematic netlists, the corners tt, ss, ff, ss_rc_low and
   ff_rc_high, read from its run folders), unless a line says otherwise:

   - D1: upstep_peak_mv 41.2 to 93.5 mV over the 40 load-step runs (worst ss_rc_low, 120 C,
     3.6 V, 0 pF), against 204 to 705 mV before (the same bench on the cells of bf22117). The
     pull-down peaks at 9.1 to 32.1 uA on OUT (ipd_peak_ua). Recovery reads 1.21 to 3.41 us.
     The cost is on the stretch undershoot, 331 to 657 mV (318 to 608 before), and on the
     down step's overshoot, 263 to 489 mV (260 to 441 before); doc/failures.md has the attempts.
   - D2: line_peak_mv 19.5 to 84.1 mV and line_rec_us 0.32 to 2.39 us over the four steps at 0.1
     and 20 mA, 0 and 50 pF (worst ff_rc_high, 20 mA, 50 pF, the 2.1 -> 2.7 V step). At tt,
     20 mA, 0 pF the 3.0 -> 3.6 -> 3.0 V steps read 31.9 / 25.6 mV, against +281 / -169 mV
     before, and the 2.1 -> 2.7 V step 57.1 mV. A first cut with 1.0 pF from VBAT into n4 read 90.3 mV at the crossing ff_rc_high
     (doc/crossings.md), which is why that crossing is now a corner. Phase margin after the
     change: 50.5 deg at worst (below), psrr 72.9 dB at worst.
   - D3: ss, 120 C, 3.6 V, 50 pF reads 59.0 / 53.0 / 52.0 / 56.9 / 83.1 deg at 0.1 / 0.2 / 0.5 /
     1 / 20 mA, and ss, -40 C, 3.6 V, 50 pF 53.1 / 50.5 / 53.9 / 60.6 / 84.2 deg. The row's worst
     is 50.5 deg over 200 values, at 0.2 mA.
   - D4: no operating point of stability, psrr or ea_gain in that run used gmin stepping, source
     stepping or the transient fallback (the run folders' logs, searched for them). VOUT and VG at
     the operating point equal the power-up's within 10 uV, and the bias current within its
     printed digits. At ss_rc_low every row is met, the phase margin at 57.0 deg at worst.
   - D5: the review's command, rerun at 8e6383e, reads load_reg = 0.00329 mV/mA and judges it
     met; over the row, 0.0042 to 0.060 mV/mA.

D6
   The kit's MOS mismatch was read in
   ``$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice``, in the subcircuits
   sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5. The only mismatch draw is
   the one in delvto (a threshold shift), and the lines that would draw deltox and mulu0 are
   commented out. doc/error-budget.md now says so.

   Other figures found stale and corrected in the same pass:

   - The EN Schmitt's trip points are quoted from a new block bench, a 2 ms triangle on EN
     (benches/blocks/bias_en_tb.sp, at 816e1c4): 0.639 / 0.333 x VBAT rising / falling at tt,
     27 C, 3.0 V, 0.642 / 0.306 at ss, -40 C, 2.1 V and 0.615 / 0.354 at ff, 120 C, 3.6 V.
     bias_tb's DC sweeps printed the two in reverse (en_up_rel 0.33, en_dn_rel 0.61 at tt),
     because a DC sweep does not follow the hysteresis, so that sweep has left bias_tb.
   - The divider's 40-sample mismatch run (benches/blocks/out_div_mm.sp, tt_mm, at bf22117)
     gives sigma 0.38 mV at VOUT and a mean of 0.04 mV, against the hand estimate of 0.50 mV.
     ``make blocks`` now gives a mismatch deck (NAME_mm.sp) the kit's tt_mm section: 0.381 mV
     and 0.04 mV at 8e6383e's cells.
   - The sink's shutdown empties 50 pF to 10 % in 3.1 us (tt), 5.4 us (ss, -40 C, 2.1 V) and
     3.3 us (ff, 120 C, 3.6 V), and its gate dips to -493, -360 and -446 mV
     (benches/blocks/out_sink_off.sp, at bf22117). The text that quoted 3.3 to 9.5 us and
     -11 mV described the first cut.

E1 to E6
   The cases are the review's own (design-review notes of the third landing, at 4a8ed88). The
   figures after the fixes come from ``make test`` in ``.ci/run`` on a fresh clone at a31708f
   (the amplifier and the divider extracted, the other blocks schematic), read from its run
   folders, unless a line says otherwise.

   - E1: supplystep, over the five corners at -40 and 120 C, 0 and 50 pF, 0.1 and 20 mA (80
     values, two steps in each of 40 runs): step_vout_max_v 1.825 to 2.018 V (4 values above
     1.98 V), step_vout_min_v 1.398 to 1.750 V (25 under 1.62 V), dip_peak_v 1.902 to 1.940 V,
     dip_err_mv at most 10.3 mV. Before
     the drive, the same bench at ss, -40 C, 20 mA, 0 pF read 1.287 to 2.600 V on the steps and
     2.823 V on the dip's return (a1d0b37). The amplifier's pull-down had fired through every
     fast rise of VBAT: gq lags its replica by Rq x Cq x slope, 135 mV at 1.5 V/us with
     30 kOhm; the cuts that led to Rq = 7.4 kOhm are in doc/failures.md.
   - E2: loadstep vout_peak_v 1.988 to 2.106 V over the 80 runs (0 and 0.1 mA to 20 mA and back),
     against 2.291 V at the review's corner before; overshoot_mv 187.6 to 306.0 mV (263 to 491
     before). With no output capacitor VOUT passes 1.98 V 24 ns into the release and the pull-up
     first conducts after 40 ns.
   - E3: from 0 mA, undershoot_mv 499 to 886 mV, t_rec_us at most 4.07 us, upstep_peak_mv at
     most 91.4 mV; the powerup bench's own 0 <-> 20 mA steps print load_dip_mv 241.2 to 447.1 mV
     and load_peak_mv 142.1 to 234.7 mV. The stretch undershoot from 0.1 mA reads 358.1 to
     663.3 mV.
   - E4: iq_blocks at dabf4c0 reads bias 7.67, amplifier 11.38, sink 16.98, divider 4.01 uA,
     40.04 in all, at tt, 3.6 V, and 59.00 uA at ff, 120 C, 3.6 V (doc/error-budget.md). After the
     1 ms ramp at ss, -40 C, 2.1 V the sink reads 10.79 uA, against 29.0 uA with the old DC path
     (55f84f9), and at ss_rc_low 14.46 against 144.7 uA. In the run at a31708f the powerup
     bench's ground current before the first load edge is at most 60.5 uA over the five corners
     (77.0 before), and iq reads 40.06 to 41.09 uA at tt with the gate drive's 1 uA. Three
     fingers of the sink (8ad745f) gave 35.80 uA but 45.0 deg at no load and 50 pF (from 50.8)
     and a 1.986 V start peak; the sink kept its four.
   - E5: noise, every corner: the composed loop within 0.152 dB and 1.12 deg of the whole loop up
     to the unity-gain frequency, unity-gain frequencies within 2.1 %, noise_model at most
     0.0029 dB (the run at a31708f). A 20 MOhm leak from the pass gate to
     VBAT in a scratch copy reads loop_err_db = 21.8 dB while model_err_db stays at 0.015 dB
     (at 5f0a072). The drive's path from VOUT onto VG at ff, 120 C, 20 mA, which the first
     composition missed by 1.3 dB, is now a block run of the composition (doc/failures.md).
   - E6: ``signoff run signoff/erdlo_ea.toml --only faults,lvs`` at e48df74: the product matches
     (47 devices, 11 ports), and the planted slip fails with "XMp1a is W=20 L=8 in the schematic
     and W=16 L=8 in the layout". A scratch copy without the end dummy XMdl still matches.

P1 to P9
   The review of the drive's plan worked its cases at c3361aa, where the plan and the first cut
   of erdlo_drive landed, with ``signoff sim build/dev/erdlo.toml`` one bench at one corner and
   copies of the composed decks with meters added; 13 transient or AC runs, three DC device
   checks and two pytest files. Its figures are in the table's failing cases. It did not run
   the release and the supply steps at 50 pF, the supply steps at tt and ff, dips longer than
   5 us, 1 ms ramps, mismatch samples, or the regulator at Ib/8.

   - P1: the four sizings and the capacitor from VOUT to VG are in doc/failures.md (2.083 to
     2.169 V at ss, 120 C, 3.6 V, 0 pF), and the adaptive bias of the pull-up (1.955 to
     1.979 V at that corner, recovery 4.90 us, upstep_peak 102.1 mV).
   - P2, P3: after Rq = 7.4 kOhm and Ru = 56 kOhm, the run at a31708f (E1 above).
   - P5: noise and ea_gain run at every corner in that run; tests/test_settle.py and
     tests/test_cells.py pass.
   - P7: MUl = 128/4, eight units at the unit's length; upstep_peak 91.4 mV at worst in the run
     at a31708f.
