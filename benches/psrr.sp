erdlo psrr: supply rejection at 1 kHz, 20 mA, and its spectrum from 10 Hz to 100 MHz
* The operating point is Newton's, started from a transient power-up's last state on every net
* (as in the stability bench); psrr_db is printed only where the two agree.
.include cells/erdlo.spice
.include benches/settle.inc
.param cload=0
.option itl1=1000
VBAT vbat 0 dc {vdd} ac 1 pwl(0 0 5u {vdd})
REN vbat en 1k
VREF ref_src 0 1.2
RREF ref_src vref 10k
Vgnd vss 0 0
Iload vout 0 dc 20m pwl(0 0 100u 0 120u 20m)
CL vout 0 {cload}
Vgate vgb vga 0
xdut vbat vss vout vref en vga vgb erdlo_loop

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* POWER-UP
save $settle_nets @m.xdut.xbias.xmnb.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 0.1u 300u 0 0.5u
let last = length(time) - 1
let k = 0
foreach net $settle_nets
  let k = k + 1
  let val = v($net)[last]
  alterparam ns$&k = $&val
end
let vout_t = v(vout)[last]
let vg_t = v(vga)[last]
let ib_t = @m.xdut.xbias.xmnb.msky130_fd_pr__nfet_g5v0d10v5[id][last]
set vout_tran = "$&vout_t"
set vg_tran = "$&vg_t"
set ib_tran = "$&ib_t"
reset

* OPERATING POINT
save all @m.xdut.xbias.xmnb.msky130_fd_pr__nfet_g5v0d10v5[id]
op
let vout_o = v(vout)
let vg_o = v(vga)
let ib_o = @m.xdut.xbias.xmnb.msky130_fd_pr__nfet_g5v0d10v5[id]
let ib_ou = ib_o * 1e6
let ib_tu = $ib_tran * 1e6
echo "vout_op_v = $&vout_o"
echo "vout_tran_v = $vout_tran"
echo "vg_op_v = $&vg_o"
echo "vg_tran_v = $vg_tran"
echo "ibias_op_ua = $&ib_ou"
echo "ibias_tran_ua = $&ib_tu"
let settled = abs(vout_o - $vout_tran) lt 1e-4 and abs(vg_o - $vg_tran) lt 1e-4 and abs(ib_o / $ib_tran - 1) lt 1e-3

* REJECTION
if settled
  ac dec 10 10 100meg
  meas ac vout_db find vdb(vout) at=1e3
  let psrr = -vout_db
  echo "psrr_db = $&psrr"
  let psrr_db = -vdb(vout)
  wrdata psrr.dat psrr_db
else
  echo "psrr: the operating point is not the power-up's settled state"
end
.endc
.end
