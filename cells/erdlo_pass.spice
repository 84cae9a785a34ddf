.subckt erdlo_pass VBAT VG VOUT

* PASS DEVICE
* slow-corner need plus 30 %
* No larger: at the amplifier's highest VG (ff, 120 C, 3.6 V) its current must stay below half the
* minimum load, which is the divider's 4 uA plus the sink's idle of 11 to 27 uA.
* Three equal instances, because the kit's widest model bin ends at 1010 um of total width.
XMp1 VOUT VG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=876 L=0.5 nf=44 ad=127.02 as=127.02 pd=888.76 ps=888.76
XMp2 VOUT VG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=876 L=0.5 nf=44 ad=127.02 as=127.02 pd=888.76 ps=888.76
XMp3 VOUT VG VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 W=876 L=0.5 nf=44 ad=127.02 as=127.02 pd=888.76 ps=888.76

.ends erdlo_pass
