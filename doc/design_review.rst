erdlo design review: cases held against the plan
================================================

Each case below was raised by reading the plan and the specification, and held for the plan as
written. For each: the case in short, the run or test that answers it, and what became of it.
The plan's own first review (findings R1 to R5) is answered in doc/review.md.

1. The sink's reset could leave it conducting
---------------------------------------------

Case
   qrst in a fixed-delay form ends while VOUT still rises (a slow VBAT ramp, or a start that
   outlasts the delay), and the charge that the rest of the rise couples onto the sink's floating
   gate turns the sink on: about 0.8 mA from a 1 uA idle for 0.24 V. In a power-good form that
   releases at a low threshold (1.62 V), the last 180 mV of a recovery leaves about 55 uA in the
   sink. Neither shows in function or startup, since VOUT still regulates.

What was built
   Power-good form only; there is no delay option. erdlo_bias compares FB with VREF (4:3
   nfet-input comparator, threshold about 1.2 % below VREF), and qrst falls only after FB has
   stayed above that threshold for the RC timer's 4.2 to 4.4 us; it rises again within 0.2 us of
   FB falling below it, on every loss of regulation (a load step's undershoot included), and the
   timer restarts from zero each time.

Run
   benches/blocks/bias_pg_tb.sp, tt, 27 C, 3.0 V (``make blocks``): threshold 0.988 x VREF
   rising and falling; release 4.26 us after FB steps above it, 4.22 us after a re-assert;
   assert 0.20 us after FB steps 12 mV below it; a 150 mV overshoot of FB above VREF leaves qrst
   low (2 uV peak). Since the release waits for FB, a slow ramp waits with it. The gate's
   residual rise after a release is at most the coupling times the last 1.2 % of VOUT, 0.93 x
   22 mV = 20 mV, which lifts the sink's current by about 1.5 times (weak inversion, about 54 mV
   a factor of e at tt) for the few microseconds that the DC path (Mr1/Mr2) takes to pull the
   gate back, against the 55 times of the case.
   The whole regulator's ground current after each start at both ramps is printed by the powerup
   bench (ignd_ua) and after each load plateau by the loadstep bench; doc/review.md (R2, R3)
   holds those figures.

Outcome
   Fixed by design.

2. Signed regulation figures passed one-sided limits
----------------------------------------------------

Case
   load_reg, line_reg and model_err_db have only a maximum; a signed slope (VOUT falling 10 mV
   over 0 to 20 mA reads -0.5 mV/mA) or a model 6 dB low (-6 dB) passes it.

What was built
   benches/post.py dc prints load_reg and line_reg as the spread of VOUT over the sweep, max -
   min, divided by the sweep's span: a magnitude, whatever the sign or shape of the curve.

Test
   tests/test_post.py runs the dc measurement on two synthetic staircases, tests/cases/dc_fall
   (VOUT falling with load and with VBAT) and tests/cases/dc_rise (rising), with the same known
   magnitudes; both must read positive and equal.

Outcome
   Fixed for load_reg and line_reg. model_err_db belongs to the noise model, which is not built
   yet: its row in signoff/pending carries the rule, the largest absolute value of the model's
   error over the temperatures and loads of the sweep.

3. A second feedback loop through the sink, not seen from VG
------------------------------------------------------------

Case
   The plan gave the sink's gate gain (a common-gate boost, or drive from the amplifier's
   folding node). Either makes a loop that does not cross VG, so the stability bench's break
   there would not see its margin, and the bench sees the sink only at its idle current.

What was built
   erdlo_sink has no gain stage: its gate is driven only by Cs from VOUT and held at vqfg's DC
   level by the pseudo-resistor and a long-channel DC path (Mr1/Mr2). The only path through it is one device's local feedback, VOUT
   to Cs to the gate to the drain on VOUT: a self-admittance at VOUT. It takes no signal from the
   amplifier.

Run
   benches/blocks/out_sink_adm.sp drives VOUT with an AC source and reads the sink's admittance
   at idle and with 1 mA flowing (the state of an overshoot): its real part stays positive from
   10 Hz to 1 GHz, at least 7.5 uS at idle (16.4 uA) and 334 uS at 1 mA, 284 uS and 12.8 mS at
   1 MHz (tt, 27 C); 8.2 uS and 317 uS, 253 uS and 10.2 mS at 1 MHz (ff, 120 C); at ss, -40 C
   7.1 uS at idle, where the solve does not reach the 1 mA point. The sink is passive at VOUT;
   what it adds to the regulator's loop lies in the plant that the stability bench sees from
   VG, and a second probe has no loop to break. Its idle gm through Cs is what damps the output
   at no load (doc/failures.md, light-load oscillation).

Outcome
   Wrong for this design. Should the sink's gate ever get gain (the overshoot target of R3 is not
   met by coupling alone), the second loop-gain probe at the sink's gate drive comes with it.

4. The amplifier's gain had no stated load
------------------------------------------

Case
   "At its regulator operating point" names no load; near 20 mA the amplifier's output sits
   close to its floor, where its NMOS cascode loses output resistance, and a bench at no load
   would pass a gain that is 8 dB lower at full load.

What was built
   benches/ea_gain.sp measures the gain in the closed regulator at 0.1 mA, 20 mA and no load
   and prints each; the row reads the lowest.

Run
   signoff sim signoff/erdlo.toml ea_gain --corner ss (ss, -40 C, 2.1 V): 78.2 dB at 0.1 mA
   (VG = 1.025 V), 75.3 dB at 20 mA (VG = 0.573 V), 78.2 dB at no load (VG = 1.158 V); the figure
   is 75.3 dB against the 60 dB minimum.

Outcome
   Fixed.
