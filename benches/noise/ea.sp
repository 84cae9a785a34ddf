erdlo noise: the error amplifier's input-referred noise and the transfer of its bias lines
* The amplifier alone at the blocks' operating point (point.inc): its bias lines and enable are
* held at the bias block's values by noiseless sources, VOUT by a source, and OUT drives the pass
* gate. A servo holds OUT at the gate voltage that carries the load through FB and is open above
* a millihertz, so FB is an AC ground and inoise is the noise referred to the VREF input.
.include kit.inc
.include point.inc
Vbat vbat 0 {vbat_op}
Vin vin 0 dc {vrs_op} ac 1
Vbn vbn 0 dc {vbn_op} ac 0
Vbp vbp 0 dc {vbp_op} ac 0
Vcp vcp 0 dc {vcp_op} ac 0
Vcn vcn 0 dc {vcn_op} ac 0
Vena ena 0 {enea_op}
Vout vout 0 {vout_op}
xea vbat 0 vin fb out vout vbn vbp vcp vcn ena erdlo_ea

* FB SERVO
Bfb fbs 0 V = {fb_op} - 0.01 * (v(out) - {vg_op})
Lfb fbs fb 1e6
Cfb fb 0 1

* PASS GATE LOAD
Rw_vg out vg_p 30
Cw_vg vg_p 0 200f
xpass vbat vg_p vout erdlo_pass

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print all > ea_op.txt

noise v(out) vin dec 20 10 100k
setplot previous
wrdata ea_noise.dat inoise_spectrum onoise_spectrum

* TRANSFER TO OUT
ac dec 20 10 100k
let re = real(v(out))
let im = imag(v(out))
wrdata ea_ac_vin.dat re im

alter @vin[acmag] = 0
alter @vbn[acmag] = 1
ac dec 20 10 100k
let re = real(v(out))
let im = imag(v(out))
wrdata ea_ac_vbn.dat re im

alter @vbn[acmag] = 0
alter @vbp[acmag] = 1
ac dec 20 10 100k
let re = real(v(out))
let im = imag(v(out))
wrdata ea_ac_vbp.dat re im

alter @vbp[acmag] = 0
alter @vcp[acmag] = 1
ac dec 20 10 100k
let re = real(v(out))
let im = imag(v(out))
wrdata ea_ac_vcp.dat re im

alter @vcp[acmag] = 0
alter @vcn[acmag] = 1
ac dec 20 10 100k
let re = real(v(out))
let im = imag(v(out))
wrdata ea_ac_vcn.dat re im
.endc
.end
