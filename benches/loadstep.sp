erdlo loadstep: full start from EN, then {ilow} -> 20 -> {ilow} with 100 ns edges, 20 us plateaus
.include cells/erdlo.spice
.param cload=0 ilow=0.1m
VBAT vbat 0 {vdd}
VEN en_src 0 pwl(0 0 1u 0 2u {vdd})
REN en_src en 1k
VREF ref_src 0 1.2
RREF ref_src vref 10k
Vgnd vss 0 0
Vil vout vl 0
* light load from 100 us, after the start
Iload vl 0 pwl(0 0 100u 0 101u {ilow} 130u {ilow} 130.1u 20m 150u 20m 150.1u {ilow})
CL vout 0 {cload}
* the loop's gate net is joined through a meter, so ipd is the amplifier's net pull-down current on VG
Vpd vgb vga 0
xdut vbat vss vout vref en vga vgb erdlo_loop
.tran 10n 170.1u 0 50n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) vil#branch vgnd#branch vpd#branch
run
let ipd = i(vpd)
wrdata loadstep.dat v(vout) i(vil) i(vgnd) ipd
.endc
.end
