erdlo noise: the divider's noise at FB, its ratio and its two-port
* VOUT is held by a source, so onoise at FB is the divider's own noise behind its impedance. The
* first AC run (FB open) gives the ratio v(fb)/v(vo) with Cff and Cb and the admittance at VOUT,
* the second (1 A into FB, VOUT at AC ground) FB's impedance and the share of that current that
* leaves through VOUT. The divider is linear, so its ratio at the nominal VOUT holds at any VOUT.
.include kit.inc
.include point.inc
Vo vo 0 dc {vout_op} ac 0
Ifb 0 fb dc 0 ac 0
xdiv vo fb 0 erdlo_div
Rw_fbb fb fb_b 5
Cw_fbb fb_b 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print all > div_op.txt
alter @vo[acmag] = 1
noise v(fb) vo dec 20 10 100k
setplot previous
wrdata div_noise.dat onoise_spectrum

* FB OPEN
ac dec 20 10 100meg
let br = real(v(fb))
let bi = imag(v(fb))
let yr = -real(i(vo))
let yi = -imag(i(vo))
wrdata div_ac.dat br bi yr yi

* CURRENT INTO FB
alter @vo[acmag] = 0
alter @ifb[acmag] = 1
ac dec 20 10 100meg
let zr = real(v(fb))
let zi = imag(v(fb))
let hr = -real(i(vo))
let hi = -imag(i(vo))
wrdata div_fb.dat zr zi hr hi
.endc
.end
