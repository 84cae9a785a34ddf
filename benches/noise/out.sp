erdlo noise: the pass device's and the sink's current noise and small-signal figures at VOUT
* Gate, supply and the sink's control lines are held at the blocks' operating point (point.inc),
* the gate at the pass device's need. Each current is read through a 0 V meter and a 1 ohm
* transresistance, so onoise is its density in A/rtHz. The straps are the top level's estimated
* wire loads, and they count in the pass device's figures.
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
Rw_vg vg vg_p 30
Cw_vg vg_p 0 200f
Rw_src vbat vbat_p 0.1
Vmp vo dm 0
Rw_drn dm dp 0.1
Cw_drn dp 0 150f
xpass vbat_p vg_p dp erdlo_pass
Hp np 0 Vmp 1

* SINK
Vms vo dms 0
Rw_sink dms ds 0.5
Cw_sink ds 0 30f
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

* PASS DEVICE AT 10 KHZ
* Currents into the gate (-i(vg)) and into the drain (i(vmp)), gate driven, then drain driven
ac lin 1 10k 10k
let w = 2 * pi * real(frequency)
let pass_gm = real(i(vmp))
let pass_cgg = -imag(i(vg)) / w
print pass_gm pass_cgg > pass_pi.txt
alter @vg[acmag] = 0
alter @vo[acmag] = 1
ac lin 1 10k 10k
let w = 2 * pi * real(frequency)
let pass_gds = real(i(vmp))
let pass_cgd = imag(i(vg)) / w
let pass_cdd = imag(i(vmp)) / w
print pass_gds pass_cgd pass_cdd >> pass_pi.txt

* SINK'S ADMITTANCE
ac dec 20 10 100meg
let ysr = real(i(vms))
let ysi = imag(i(vms))
wrdata out_ac.dat ysr ysi
.endc
.end
