known loop: a transconductor and two unequal admittances, broken as the stability bench breaks VG
* T(s) = g / (Yx + Yy) = 1e-3 / (2e-6 + s*(Cx + Cy)): T(0) = 500, one pole at 2e-6/2.2e-12 rad/s,
* phase margin just above 90 degrees. Vinj and Iinj are the stability bench's, node for node:
* vga is the driving side (x), vgb the driven side (y).
Rx vga 0 1meg
Cx vga 0 0.2p
Ry vgb 0 1meg
Cy vgb 0 2p
* the transconductor pulls g*v(y) out of x: an inverting loop, negative feedback
G1 vga 0 vgb 0 1m
Vinj vgb vga dc 0 ac 0
Iinj 0 vgb dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
foreach val 0.1m
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 20 10 1g
  let vxr = real(v(vga))
  let vxi = imag(v(vga))
  let vyr = real(v(vgb))
  let vyi = imag(v(vgb))
  wrdata stab_{$val}_v.dat vxr vxi vyr vyi
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 10 1g
  let ixr = real(i(vinj))
  let ixi = imag(i(vinj))
  wrdata stab_{$val}_i.dat ixr ixi
end
.endc
.end
