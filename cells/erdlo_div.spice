.subckt erdlo_div VOUT FB VSS

* RATIO UNITS
* 150 kOhm units, one on top
* The ratio is set by unit count alone, so every unit has the same width, length and orientation.
* Each unit is eight 80 um segments in series, drawn one per group of D B1 T B2 D, so a gradient
* along the row moves every unit alike. 8 x 80 um with the seven extra pairs of heads gives 149.8 kOhm.
XRt_1   VOUT  t1    VSS sky130_fd_pr__res_high_po w=1.41 l=80
XRt_2   t1    t2    VSS sky130_fd_pr__res_high_po w=1.41 l=80
XRt_3   t2    t3    VSS sky130_fd_pr__res_high_po w=1.41 l=80
XRt_4   t3    t4    VSS sky130_fd_pr__res_high_po w=1.41 l=80
XRt_5   t4    t5    VSS sky130_fd_pr__res_high_po w=1.41 l=80
XRt_6   t5    t6    VSS sky130_fd_pr__res_high_po w=1.41 l=80
XRt_7   t6    t7    VSS sky130_fd_pr__res_high_po w=1.41 l=80
XRt_8   t7    FB    VSS sky130_fd_pr__res_high_po w=1.41 l=80

* lower units
XRb1_1  FB    b1_1  VSS sky130_fd_pr__res_high_po w=1.41 l=80
XRb1_2  b1_1  b1_2  VSS sky130_fd_pr__res_high_po w=1.41 l=80
XRb1_3  b1_2  b1_3  VSS sky130_fd_pr__res_high_po w=1.41 l=80
XRb1_4  b1_3  b1_4  VSS sky130_fd_pr__res_high_po w=1.41 l=80
XRb1_5  b1_4  b1_5  VSS sky130_fd_pr__res_high_po w=1.41 l=80
XRb1_6  b1_5  b1_6  VSS sky130_fd_pr__res_high_po w=1.41 l=80
XRb1_7  b1_6  b1_7  VSS sky130_fd_pr__res_high_po w=1.41 l=80
XRb1_8  b1_7  rmid  VSS sky130_fd_pr__res_high_po w=1.41 l=80

XRb2_1  rmid  b2_1  VSS sky130_fd_pr__res_high_po w=1.41 l=80
XRb2_2  b2_1  b2_2  VSS sky130_fd_pr__res_high_po w=1.41 l=80
XRb2_3  b2_2  b2_3  VSS sky130_fd_pr__res_high_po w=1.41 l=80
XRb2_4  b2_3  b2_4  VSS sky130_fd_pr__res_high_po w=1.41 l=80
XRb2_5  b2_4  b2_5  VSS sky130_fd_pr__res_high_po w=1.41 l=80
XRb2_6  b2_5  b2_6  VSS sky130_fd_pr__res_high_po w=1.41 l=80
XRb2_7  b2_6  b2_7  VSS sky130_fd_pr__res_high_po w=1.41 l=80
XRb2_8  b2_7  VSS   VSS sky130_fd_pr__res_high_po w=1.41 l=80

* DUMMIES
* one segment at each end of every group, both ends on VSS
XRd1    VSS   VSS   VSS sky130_fd_pr__res_high_po w=1.41 l=80 m=8
XRd2    VSS   VSS   VSS sky130_fd_pr__res_high_po w=1.41 l=80 m=8

* FEED-FORWARD CAPACITOR
* 1.0 pF, cancels the FB pole
* top plate on FB
XCff    FB    VOUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* LAG CAPACITOR
* Cb = 6 pF makes FB a capacitive divider (0.13 x VOUT) above 0.21 MHz, so the outer loop crosses
* below the Cc loop. It also makes FB lag VOUT by about 0.75 us, which erdlo_bias's soft-start covers.
* six units of Cff's size, inside the MIM generator's 30 um default, so both capacitors are one unit
XCb     FB    VSS  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 m=6

.ends erdlo_div
