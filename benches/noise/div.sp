erdlo noise: the divider's noise at FB and its ratio, at the regulator's VOUT
* VOUT is held by a source, so onoise at FB is the divider's own noise behind its impedance, and
* the AC ratio v(fb)/v(vo) is the feedback factor with Cff and Cb.
.include kit.inc
.include point.inc
Vo vo 0 dc {vout_op} ac 1
xdiv vo fb 0 erdlo_div
Rw_fbb fb fb_b 5
Cw_fbb fb_b 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print all > div_op.txt
noise v(fb) vo dec 20 10 100k
setplot previous
wrdata div_noise.dat onoise_spectrum
ac dec 20 10 100k
let re = real(v(fb))
let im = imag(v(fb))
let ir = -real(i(vo))
let ii = -imag(i(vo))
wrdata div_ac.dat re im ir ii
.endc
.end
