erdlo noise: the gate drive's admittances at VOUT and VG
* VBAT and the bias lines at the blocks' operating point (point.inc), VOUT at the blocks' VOUT and
* VG at the gate voltage that carries the load. Each AC run drives one port and writes the currents
* into both. The drive sits on the amplifier's side of the break at VG, so its figures add to the
* amplifier's.
.include kit.inc
.include point.inc
Vbat vbat 0 {vbat_op}
Vvbn vbn 0 {vbn_op}
Vvbp vbp 0 {vbp_op}
Venb enb 0 {enb_op}
Vout vout 0 dc {vout_op} ac 0
Vg vg 0 dc {vg_op} ac 0
* sense and gate straps, the top level's estimated wire loads
Rw_dsen vout vout_d 0.5
Cw_dsen vout_d 0 20f
Rw_dvg vg vg_d 5
Cw_dvg vg_d 0 20f
xdrive vbat 0 vout_d vg_d vbn vbp enb erdlo_drive

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print all > drive_op.txt

alter @vout[acmag] = 1
ac dec 20 10 100meg
let ivr = -real(i(vout))
let ivi = -imag(i(vout))
let igr = -real(i(vg))
let igi = -imag(i(vg))
wrdata drive_y_vout.dat ivr ivi igr igi

alter @vout[acmag] = 0
alter @vg[acmag] = 1
ac dec 20 10 100meg
let ivr = -real(i(vout))
let ivi = -imag(i(vout))
let igr = -real(i(vg))
let igi = -imag(i(vg))
wrdata drive_y_vg.dat ivr ivi igr igi
.endc
.end
