erdlo_pass: drain current against gate voltage at VOUT = 1.8 V
* Run from build/blocks/CORNER/, where kit.spice sets the corner, temperature and vdd (make blocks).
.include kit.spice
.include ../../../cells/erdlo_pass.spice

* SOURCES
Vbat vbat 0 {vdd}
Vout vout 0 1.8
Vg   vg   0 0

* BLOCK
xdut vbat vg vout erdlo_pass

* ANALYSIS
.dc Vg 0 3.6 0.002
* sizing point, VG = 0.5 V
.meas dc id_vg05   find i(vout) at=0.5
.meas dc vg_20ma   find v(vg) when i(vout)=20m
* the amplifier's highest reachable VG
.meas dc id_top035 find i(vout) at={vdd-0.35}
.meas dc id_top045 find i(vout) at={vdd-0.45}

.control
set num_threads=1
.endc
.end
