* erdlo_div: feedback divider of erdlo, VOUT = VREF x (1 + R_top/R_bot) = 1.2 V x 3/2 = 1.8 V.
* Pins: VOUT (Kelvin sense at the output pin), FB (to erdlo_ea and the power-good comparator), VSS.
*
* Four identical res_high_po units of w = 1.41 um, l = 649.1 um (one width, one length, one
* orientation: r0, the head the model lumps, on the upper end of every unit), top = 1 unit,
* bottom = 2 units in series, so the ratio holds over process, temperature and voltage
* coefficient (identical units, same body bias range).
*
* Unit length, from the kit's res_high_po subcircuit (models_resistors.spice), tt:
*   weff = w - 0.001 = 1.409 um;  R_head = 345.83 / (weff + 0.1558) = 221 ohm;
*   R_body = 325 ohm/sq x (l + 0.247) / weff = 150 kOhm - 221 ohm  ->  l = 649.10 um.
*   Simulated (benches/blocks/out_div.sp, tt, 27 C): ratio 0.66667, total 449.3 kOhm
*   (4.0 uA at 1.8 V; the body's tc1 from tnom = 30 C gives the -0.15 %).
* Matching budget (architecture, divider line: sigma <= 0.7 mV at VOUT):
*   body 2.06 % / sqrt(1.409 x 649.35) = 0.0681 %; head 6.3 % / sqrt(1.565) x 221 ohm / 150 kOhm
*   = 0.0074 %; unit 0.0685 %. s_top = 0.0685 %, s_bot = 0.0685 % / sqrt(2) = 0.0484 %.
*   sigma(VOUT) = (1/3) x sqrt(s_top^2 + s_bot^2) x 1.8 V = 0.50 mV.
* Drawn interdigitated as D B1 T B2 D: one dummy unit at each end (both terminals and the
* substrate on VSS). Every unit's substrate terminal is on VSS.
*
* FB pole: R_top || R_bot = 100 kOhm times (poly-to-substrate 97 fF at FB + 0.4 pF of amplifier
* input) lies at 3.0 MHz (out_div.sp without C_ff, tt), below the 5 MHz the loop needs.
* C_ff across the top unit cancels it: R_top x C_ff = R_bot x C_FB gives C_ff = 2 x 0.5 pF = 1.0 pF;
* with it |FB/VOUT| stays within -0.12 / +0.01 dB and 0.45 deg from DC to 1 GHz (out_div.sp, tt).

.subckt erdlo_div VOUT FB VSS
* Top unit: R_top = 150 kOhm; one unit of the four, so the ratio is set by unit count alone.
XRt  VOUT FB   VSS sky130_fd_pr__res_high_po w=1.41 l=649.1
* Bottom unit 1 of 2: identical to the top unit (2:1 ratio from identical units, budget line 4).
XRb1 FB   rmid VSS sky130_fd_pr__res_high_po w=1.41 l=649.1
* Bottom unit 2 of 2: identical.
XRb2 rmid VSS  VSS sky130_fd_pr__res_high_po w=1.41 l=649.1
* Dummy, left end of D B1 T B2 D: same size, so the end units see the same etch neighbourhood.
XRd1 VSS  VSS  VSS sky130_fd_pr__res_high_po w=1.41 l=649.1
* Dummy, right end: same size.
XRd2 VSS  VSS  VSS sky130_fd_pr__res_high_po w=1.41 l=649.1
* Feed-forward capacitor: 1.0 pF = 2 fF/um2 x (22.2 + 0.15)^2 um2, R_top x C_ff = R_bot x C_FB
* with C_FB = 0.5 pF; top plate (c0) on FB, so the bottom plate's substrate capacitance sits on VOUT.
XCff FB   VOUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* Lag capacitor Cb from FB to VSS: 6 pF = 2 fF/um2 x (54.6 + 0.15)^2 um2. With C_ff it makes FB a
* capacitive divider above the doublet (pole 1/(2 pi x 100 kOhm x 7.5 pF) = 0.21 MHz, zero
* 1/(2 pi x R_top x C_ff) = 1.06 MHz): FB = 0.13 x VOUT there, which keeps the outer loop's
* crossing below the inner (Cc) loop's. Without it PM fell to 16 deg at 0.1 mA, 50 pF (stability,
* tt, -40 C, 3.6 V); with it 53 deg at tt and 39.7 deg at ff, 120 C, 3.6 V (see doc/failures.md).
* Large-signal cost: FB lags VOUT by ~0.75 us (100 kOhm x 7.5 pF); VOUT peaked at 2.9 V at every
* start until erdlo_bias's soft-start made the amplifier's reference ramp (doc/failures.md).
XCb  FB   VSS  sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6
.ends erdlo_div
