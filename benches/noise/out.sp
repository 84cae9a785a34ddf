erdlo noise: the pass device's and the sink's current noise at VOUT and their admittances
* Gate, supply and the sink's control lines are held at the regulator's operating point
* (point.inc). Each current is read through a 0 V meter and a 1 ohm transresistance, so onoise
* is its density in A/rtHz.
.include kit.inc
.include point.inc
Vbat vbat 0 {vbat_op}
Vg vg 0 dc {vg_op} ac 1
Vo vo 0 dc {vout_op} ac 0
Vqfg vqfg 0 {vqfg_op}
Venb enb 0 {enb_op}
Vqrst qrst 0 {qrst_op}
Vena ena 0 {ena_op}

* PASS DEVICE
Vmp vo dp 0
xpass vbat vg dp erdlo_pass
Hp np 0 Vmp 1

* SINK
Vms vo ds 0
xsink ds 0 vqfg enb qrst ena erdlo_sink
Hs ns 0 Vms 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print all > out_op.txt
noise v(np) vg dec 20 10 100k
setplot previous
wrdata pass_noise.dat onoise_spectrum
noise v(ns) vg dec 20 10 100k
setplot previous
wrdata sink_noise.dat onoise_spectrum
alter @vg[acmag] = 0
alter @vo[acmag] = 1
ac dec 20 10 100k
let ypr = real(i(vmp))
let ypi = imag(i(vmp))
let ysr = real(i(vms))
let ysi = imag(i(vms))
wrdata out_ac.dat ypr ypi ysr ysi
.endc
.end
