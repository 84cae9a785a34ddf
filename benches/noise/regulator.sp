erdlo noise: the whole regulator's output noise and loop gain at 0.1 and 20 mA
* Each load's operating point is Newton's from the last state of a transient power-up, as in the
* stability bench (review D4): from ngspice's own guess the operating point of .noise does not
* converge at tt. The point is written to op_<load>.txt for the block decks, and a load whose
* point differs from its power-up's writes no noise.
.include kit.inc
.include settle.inc
.param iload=0.1m
.option itl1=1000
VBAT vbat 0 dc {vdd} pwl(0 0 5u {vdd})
REN vbat en 1k
VREF ref_src 0 dc 1.2 ac 0
RREF ref_src vref 10k
Vgnd vss 0 0
Iload vout 0 dc {iload} pwl(0 0 100u 0 120u {iload})
CL vout 0 {cload}
Vinj vgb vga dc 0 ac 0
Iinj 0 vgb dc 0 ac 0
xdut vbat vss vout vref en vga vgb erdlo_loop

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach load 0.1m 20m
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
  echo "vout_op_v = $&vout_o"
  echo "vout_tran_v = $vout_tran"
  echo "vg_op_v = $&vg_o"
  echo "vg_tran_v = $vg_tran"
  let settled = abs(vout_o - $vout_tran) lt 1e-4 and abs(vg_o - $vg_tran) lt 1e-4 and abs(ib_o / $ib_tran - 1) lt 1e-3
  if settled
    print all > op_{$load}.txt

    * OUTPUT NOISE
    alter @vref[acmag] = 1
    noise v(vout) vref dec 20 10 100k 1
    setplot previous
    wrdata noise_{$load}.dat all
    alter @vref[acmag] = 0

    * LOOP GAIN AT VG
    alter @vinj[acmag] = 1
    alter @iinj[acmag] = 0
    ac dec 20 10 100meg
    let vxr = real(v(vga))
    let vxi = imag(v(vga))
    let vyr = real(v(vgb))
    let vyi = imag(v(vgb))
    wrdata loop_{$load}_v.dat vxr vxi vyr vyi
    alter @vinj[acmag] = 0
    alter @iinj[acmag] = 1
    ac dec 20 10 100meg
    let ixr = real(i(vinj))
    let ixi = imag(i(vinj))
    wrdata loop_{$load}_i.dat ixr ixi
    alter @iinj[acmag] = 0
  else
    echo "noise: the operating point at $load is not the power-up's settled state"
  end
end
.endc
.end
