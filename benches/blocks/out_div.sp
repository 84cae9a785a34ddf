erdlo_div: ratio, resistance and FB response into the amplifier's input
* Run from build/blocks/CORNER/, where kit.spice sets the corner, temperature and vdd (make blocks).
.include kit.spice
.include ../../../cells/erdlo_div.spice

* DIVIDER
Vout vout 0 dc 1.8 ac 1
xdut vout fb 0 erdlo_div
* amplifier input, estimated
Cin  fb 0 0.4p

* BARE DIVIDER
* the same three units without C_ff, for the pole that C_ff cancels
Voutr voutr 0 dc 1.8 ac 1
XRt  voutr fbr 0 sky130_fd_pr__res_high_po w=1.41 l=649.1
XRb1 fbr  mr   0 sky130_fd_pr__res_high_po w=1.41 l=649.1
XRb2 mr   0    0 sky130_fd_pr__res_high_po w=1.41 l=649.1
Cinr fbr  0 0.4p

.control
set num_threads=1
ac dec 50 1 1g
* response against DC, 1 Hz to 1 GHz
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
