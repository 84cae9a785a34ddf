erdlo_div block bench: ratio, resistance and FB response with the amplifier's input load
* The corner (models, temperature, vdd) comes from kit.spice in the run folder.
* VOUT is driven DC 1.8 V, AC 1; FB carries 0.4 pF, the error amplifier's input (estimate).
* A reference copy of the same three units without C_ff (xref) shows the pole that C_ff cancels.
* Prints: ratio (|FB/VOUT| at 1 Hz, 2/3 wanted), r_kohm (VOUT over its current at 1 Hz, 450
* wanted), fb_pole_mhz (-3 dB of the bare divider into 0.4 pF), gain_max_db / gain_min_db and
* ph_max_deg / ph_min_deg (the cell's FB/VOUT against its DC value, 1 Hz to 1 GHz).
.include kit.spice
.include ../../../cells/erdlo_div.spice

Vout vout 0 dc 1.8 ac 1
xdut vout fb 0 erdlo_div
Cin  fb 0 0.4p
* reference: the bare divider (same units, no C_ff) into the same load
Voutr voutr 0 dc 1.8 ac 1
XRt  voutr fbr 0 sky130_fd_pr__res_high_po w=1.41 l=649.1
XRb1 fbr  mr   0 sky130_fd_pr__res_high_po w=1.41 l=649.1
XRb2 mr   0    0 sky130_fd_pr__res_high_po w=1.41 l=649.1
Cinr fbr  0 0.4p

.control
set num_threads=1
ac dec 50 1 1g
let h0    = mag(v(fb)[0])
let gdb   = db(mag(v(fb))/h0)
let gref  = db(mag(v(fbr))/mag(v(fbr)[0]))
let phd   = 180/pi*cph(v(fb))
let rk    = 1e-3/mag(i(vout)[0])
meas ac fb_pole_hz when gref=-3
let fb_pole_mhz = fb_pole_hz/1e6
meas ac gain_max_db max gdb
meas ac gain_min_db min gdb
meas ac ph_max_deg max phd
meas ac ph_min_deg min phd
echo "ratio = $&h0"
echo "r_kohm = $&rk"
echo "fb_pole_mhz = $&fb_pole_mhz"
.endc
.end
