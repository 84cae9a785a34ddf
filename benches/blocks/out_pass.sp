erdlo_pass block bench: drain current against gate voltage at VOUT = 1.8 V
* The corner (models, temperature, vdd = VBAT) comes from kit.spice in the run folder.
* Prints: id_vg05 (current at VG = 0.5 V, the slow corner's sizing point: 20 mA x 1.3 wanted
* at ss, -40 C and ss, 120 C with vdd = 2.1 V), vg_20ma (gate voltage that passes 20 mA),
* id_top035 and id_top045 (current at VG = VBAT - 0.35 V and VBAT - 0.45 V, the amplifier's
* highest reachable output; at ff, 120 C, 3.6 V it must stay below 2.5 uA, design review R4).
.include kit.spice
.include ../../../cells/erdlo_pass.spice

Vbat vbat 0 {vdd}
Vout vout 0 1.8
Vg   vg   0 0
xdut vbat vg vout erdlo_pass

.dc Vg 0 3.6 0.002
.meas dc id_vg05   find i(vout) at=0.5
.meas dc vg_20ma   find v(vg) when i(vout)=20m
.meas dc id_top035 find i(vout) at={vdd-0.35}
.meas dc id_top045 find i(vout) at={vdd-0.45}
.control
set num_threads=1
.endc
.end
