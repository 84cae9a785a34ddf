.subckt erdlo_div VOUT FB VSS

* RATIO UNITS
* 150 kOhm units, one on top
* The ratio is set by unit count alone, so every unit has the same width, length and orientation
* (r0, with the lumped head at the upper end).
XRt  VOUT FB   VSS sky130_fd_pr__res_high_po w=1.41 l=649.1
XRb1 FB   rmid VSS sky130_fd_pr__res_high_po w=1.41 l=649.1
XRb2 rmid VSS  VSS sky130_fd_pr__res_high_po w=1.41 l=649.1

* DUMMIES
* drawn D B1 T B2 D
XRd1 VSS  VSS  VSS sky130_fd_pr__res_high_po w=1.41 l=649.1
XRd2 VSS  VSS  VSS sky130_fd_pr__res_high_po w=1.41 l=649.1

* FEED-FORWARD CAPACITOR
* 1.0 pF, cancels the FB pole
* top plate on FB
XCff FB   VOUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* LAG CAPACITOR
* Cb = 6 pF makes FB a capacitive divider (0.13 x VOUT) above 0.21 MHz, so the outer loop crosses
* below the Cc loop. It also makes FB lag VOUT by about 0.75 us, which erdlo_bias's soft-start covers.
XCb  FB   VSS  sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6

.ends erdlo_div
