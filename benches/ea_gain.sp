erdlo ea_gain: error amplifier DC gain at its regulator operating point, at 0, 0.1 and 20 mA
* The loop stays closed for DC and 1 V at 1 mHz is injected in series at VG, so the amplifier keeps
* its own operating point and its pass-gate load; gain_db is v(VGA) over the input pair's gate-to-gate
* voltage. Operating points are taken as in the stability bench. A load whose point differs from its
* power-up's, or whose pass side does not follow the injection (|v(vgb)| above 0.01), prints nan.
.include cells/erdlo_bias.spice
.include cells/erdlo_ea.spice
.include cells/erdlo_drive.spice
.include cells/erdlo_pass.spice
.include cells/erdlo_div.spice
.include cells/erdlo_sink.spice
.include cells/erdlo.spice
.include benches/settle.inc
.param iload=0
.option itl1=1000
VBAT vbat 0 dc {vdd} pwl(0 0 5u {vdd})
REN vbat en 1k
VREF ref_src 0 1.2
RREF ref_src vref 10k
Vgnd vss 0 0
Iload vout 0 dc {iload} pwl(0 0 100u 0 120u {iload})
Vinj vgb vga dc 0 ac 1
xdut vbat vss vout vref en vga vgb erdlo_loop

.control
set num_threads=1
foreach load 0 0.1m 20m
  alterparam iload = $load
  let k = 0
  foreach net $settle_nets
    let k = k + 1
    alterparam ns$&k = 0
  end
  reset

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

  * GAIN
  if settled
    ac lin 1 1m 1m
    let vb = mag(v(vgb))
    let g = db(mag(v(vga) / (v(xdut.vrs) - v(xdut.fb))))
    if vb gt 0.01
      echo "ea_gain: loop open at the AC operating point at $load, |v(vgb)| = $&vb"
      echo "gain_db = nan"
    else
      echo "gain_db = $&g"
    end
  else
    echo "ea_gain: the operating point at $load is not the power-up's settled state"
    echo "gain_db = nan"
  end
end
.endc
.end
