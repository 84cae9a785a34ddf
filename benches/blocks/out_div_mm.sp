erdlo_div mismatch: 40 dividers in one operating point
* .option seed fixes the mismatch draws, which happen while the deck is read (rndseed in .control
* comes too late). kit.spice must load a mismatch section (tt_mm), and the kit draws one sample per
* instance, so 40 instances are 40 samples.
.option seed=1
* Run from build/blocks/CORNER/, where kit.spice sets the corner, temperature and vdd (make blocks).
.include kit.spice
.include ../../../cells/erdlo_div.spice

* DIVIDERS
Vout vout 0 1.8
x1 vout fb1 0 erdlo_div
x2 vout fb2 0 erdlo_div
x3 vout fb3 0 erdlo_div
x4 vout fb4 0 erdlo_div
x5 vout fb5 0 erdlo_div
x6 vout fb6 0 erdlo_div
x7 vout fb7 0 erdlo_div
x8 vout fb8 0 erdlo_div
x9 vout fb9 0 erdlo_div
x10 vout fb10 0 erdlo_div
x11 vout fb11 0 erdlo_div
x12 vout fb12 0 erdlo_div
x13 vout fb13 0 erdlo_div
x14 vout fb14 0 erdlo_div
x15 vout fb15 0 erdlo_div
x16 vout fb16 0 erdlo_div
x17 vout fb17 0 erdlo_div
x18 vout fb18 0 erdlo_div
x19 vout fb19 0 erdlo_div
x20 vout fb20 0 erdlo_div
x21 vout fb21 0 erdlo_div
x22 vout fb22 0 erdlo_div
x23 vout fb23 0 erdlo_div
x24 vout fb24 0 erdlo_div
x25 vout fb25 0 erdlo_div
x26 vout fb26 0 erdlo_div
x27 vout fb27 0 erdlo_div
x28 vout fb28 0 erdlo_div
x29 vout fb29 0 erdlo_div
x30 vout fb30 0 erdlo_div
x31 vout fb31 0 erdlo_div
x32 vout fb32 0 erdlo_div
x33 vout fb33 0 erdlo_div
x34 vout fb34 0 erdlo_div
x35 vout fb35 0 erdlo_div
x36 vout fb36 0 erdlo_div
x37 vout fb37 0 erdlo_div
x38 vout fb38 0 erdlo_div
x39 vout fb39 0 erdlo_div
x40 vout fb40 0 erdlo_div

.control
set num_threads=1
set rndseed=1
op
* VOUT error of each sample in mV
let n = 40
let e = vector(40)
let k = 0
repeat 40
  let k = k + 1
  let e[k-1] = 1e3*(1.2*1.8/v(fb$&k) - 1.8)
end
let mu = mean(e)
let sd = sqrt(mean((e-mu)*(e-mu))*n/(n-1))
echo "n = $&n"
echo "vout_mean_mv = $&mu"
echo "sigma_vout_mv = $&sd"
.endc
.end
