# noise_blocks_tt_20m

Written by the noise bench (benches/noise.py) and copied unchanged from its run folder:
`signoff sim signoff/erdlo.toml noise --corner tt --at temp=-40 --at cload=0 -j 1` at 79de06e,
amplifier and divider extracted, 20 mA load. The block runs' files (ea_y_*.dat from
benches/noise/ea_loop.sp, drive_y_*.dat from drive.sp, pass_pi.txt and out_ac.dat from out.sp,
div_ac.dat and div_fb.dat from div.sp) set the composed loop, and loop_20m_v.dat and
loop_20m_i.dat hold the whole regulator's double injection at VG (regulator.sp). The bench printed loop_err_db_hi = 0.08472 and
ugf_mhz_hi = 9.3364 (ugf_model_mhz_hi = 9.2988) from them.
