erdlo noise: the pass device's gate voltage against its current, at the blocks' VOUT
* VOUT is held at vrs / beta of the bias and the divider (point.inc). The operating point gives
* the sink's current there, and the gate sweep the pass device's current, from which the bench
* takes the gate voltage that carries the load, the divider and the sink. The straps are the top
* level's estimated wire loads.
.include kit.inc
.include point.inc
Vbat vbat 0 {vbat_op}
Vg vg 0 {vbat_op}
Vo vo 0 {vout_op}
Vqfg vqfg 0 {vqfg_op}
Venb enb 0 {enb_op}
Vqrst qrst 0 {qrst_op}
Vena ena 0 {ena_op}

* PASS DEVICE
Rw_vg vg vg_p 30
Rw_src vbat vbat_p 0.1
Vmp vo dm 0
Rw_drn dm dp 0.1
xpass vbat_p vg_p dp erdlo_pass

* SINK
Vms vo dms 0
Rw_sink dms ds 0.5
xsink ds 0 vqfg enb qrst ena erdlo_sink

.dc Vg 0 {vbat_op} 1m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print all > pass_op.txt
run
let ipass = -i(vmp)
wrdata pass_sweep.dat ipass
.endc
.end
