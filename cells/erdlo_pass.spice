* erdlo_pass: pass device of erdlo. One PMOS, pfet_g5v0d10v5, L = 0.5 um, bulk on VBAT.
* Pins: VBAT (source and n-well), VG (gate, driven by erdlo_ea's OUT), VOUT (drain).
*
* Size (design review R4): the slow corner's need plus 30 %, no larger.
*   Need: 20 mA at VSD = 0.3 V (VBAT = 2.1 V, VOUT = 1.8 V) with VG = 0.5 V, ss models.
*   -40 C is the harder end: 9.90 uA/um at -40 C against 10.98 uA/um at 120 C
*   (benches/blocks/out_pass.sp, ss), so W0 = 20 mA / 9.90 uA/um = 2020 um.
*   W = 1.3 x 2020 = 2626 um, taken as 3 x 876 um = 2628 um (+30.1 %).
*   Simulated: 26.0 mA at VG = 0.5 V, 20 mA at VG = 0.577 V (ss, -40 C); 28.9 mA, 20 mA at
*   0.705 V (ss, 120 C).
* Why no larger: at ff, 120 C, 3.6 V the device must stay below about 2.5 uA (half the minimum
*   load of divider and sink idle) at the amplifier's highest output, VBAT - 0.35 to 0.45 V.
*   out_pass.sp, ff, 120 C, 3.6 V: 2.40 uA at VG = VBAT - 0.35 V (met, 4 % margin) but 12.1 uA
*   at VBAT - 0.45 V (4.8x over): the amplifier must reach VBAT - 0.35 V there, or the bias
*   bleed of design review R4 must raise the minimum load to about 25 uA at 120 C.
* Why three instances: the kit bins the model on the instance's total width, and its widest bin
*   ends at 1010 um; 2628 um in one instance finds no model. Three equal instances of 44 fingers
*   of 19.9 um each sit in the 20 um to 1.01 mm bin (L 0.5 to 0.6 um). They share one mismatch
*   draw each, which does not matter for a pass device inside the loop.
* Gate capacitance, for the amplifier's load: about 2628 um x 0.5 um x 2.9 fF/um2 = 3.8 pF of
*   channel plus overlaps, about 5 pF in strong inversion (estimated wire loads are in erdlo.spice).
* Junction areas: nf = 44, W/nf = 19.909 um, 22 shared diffusions a side:
*   ad = as = 22 x 19.909 x 0.29 = 127.02 um2, pd = ps = 2 x 22 x (19.909 + 0.29) = 888.76 um.

.subckt erdlo_pass VBAT VG VOUT
* Pass, third 1 of 3: 876 um of the 2628 um total (slow-corner need x 1.3, see above).
XMp1 VOUT VG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=876 L=0.5 nf=44 ad=127.02 as=127.02 pd=888.76 ps=888.76
* Pass, third 2 of 3: identical; split only because one instance would exceed the 1010 um bin.
XMp2 VOUT VG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=876 L=0.5 nf=44 ad=127.02 as=127.02 pd=888.76 ps=888.76
* Pass, third 3 of 3: identical.
XMp3 VOUT VG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=876 L=0.5 nf=44 ad=127.02 as=127.02 pd=888.76 ps=888.76
.ends erdlo_pass
