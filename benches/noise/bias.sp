erdlo noise: the reference feed at vrs and the bias lines, the bias alone
* Its inner nets start from the regulator's operating point (point.inc) as nodesets only. VREF is
* fed through 10 kOhm as in every bench, FB is held at VREF (the regulated state), and the top
* level's wire loads sit on the lines. Its operating point sets the other blocks' bias.
.include kit.inc
.include point.inc
Vbat vbat 0 {vbat_op}
REN vbat en 1k
VREF ref_src 0 dc 1.2 ac 1
RREF ref_src vref 10k
Vfb fb 0 {fbb_op}
xbias vbat 0 en fb vref vbn vbp vcp vcn vqfg ena enb qrst vrs enea erdlo_bias
Cw_vbn  vbn  0    15f
Cw_vbp  vbp  vbat 15f
Cw_vcp  vcp  vbat 15f
Cw_vcn  vcn  0    15f
Cw_vqfg vqfg 0    20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print all > bias_op.txt
foreach line vrs vbn vbp vcp vcn
  noise v($line) vref dec 20 10 100k
  setplot previous
  wrdata bias_{$line}.dat onoise_spectrum
end
.endc
.end
