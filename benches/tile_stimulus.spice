* Tile bench pulses, written by benches/tile_stimulus.py; do not edit

* Tile A: switch pulses into kit inverters at VDDD
vpulse_a_clamp a_clamp_n 0 pwl(0n 0 2000n 0 2001n {vddd} 3000n {vddd} 3001n 0 4000n 0 4001n {vddd} 5000n {vddd} 5001n 0 6000n 0 6001n {vddd} 7000n {vddd} 7001n 0 8000n 0 8001n {vddd} 9000n {vddd} 9001n 0 21320n 0 21321n {vddd})
vpulse_a_write a_write_n 0 pwl(0n 0 1000n 0 1001n {vddd} 1040n {vddd} 1041n 0 1900n 0 1901n {vddd} 2040n {vddd} 2041n 0 2240n 0 2241n {vddd} 2720n {vddd} 2721n 0 2980n 0 2981n {vddd} 3040n {vddd} 3041n 0 3900n 0 3901n {vddd} 4720n {vddd} 4721n 0 4980n 0 4981n {vddd} 5040n {vddd} 5041n 0 5900n 0 5901n {vddd} 6720n {vddd} 6721n 0 6980n 0 6981n {vddd} 7040n {vddd} 7041n 0 7900n 0 7901n {vddd} 8720n {vddd} 8721n 0 8980n 0 8981n {vddd} 9000n {vddd} 9001n 0 9800n 0 9801n {vddd} 15440n {vddd} 15441n 0 21320n 0 21321n {vddd})
vpulse_a_ref a_ref_n 0 pwl(0n 0 10540n 0 10541n {vddd} 15420n {vddd} 15421n 0 21320n 0 21321n {vddd})
vpulse_a_fb a_fb_n 0 pwl(0n 0 10540n 0 10541n {vddd} 15440n {vddd} 15441n 0 21320n 0 21321n {vddd})
vpulse_a_flip a_flip_n 0 pwl(0n {vddd} 10560n {vddd} 10561n 0 15400n 0 15401n {vddd})
vpulse_a_az a_az_n 0 pwl(0n 0 10140n 0 10141n {vddd} 10620n {vddd} 10621n 0 10900n 0 10901n {vddd} 11820n {vddd} 11821n 0 12100n 0 12101n {vddd} 13020n {vddd} 13021n 0 13300n 0 13301n {vddd} 14220n {vddd} 14221n 0 14500n 0 14501n {vddd} 15440n {vddd} 15441n 0 21320n 0 21321n {vddd})
vpulse_a_oclamp a_oclamp_n 0 pwl(0n 0 10600n 0 10601n {vddd} 10620n {vddd} 10621n 0 10900n 0 10901n {vddd} 11820n {vddd} 11821n 0 12100n 0 12101n {vddd} 13020n {vddd} 13021n 0 13300n 0 13301n {vddd} 14220n {vddd} 14221n 0 14500n 0 14501n {vddd} 15440n {vddd} 15441n 0 21320n 0 21321n {vddd})
vpulse_a_integ a_integ_n 0 pwl(0n {vddd} 10920n {vddd} 10921n 0 11800n 0 11801n {vddd} 12120n {vddd} 12121n 0 13000n 0 13001n {vddd} 13320n {vddd} 13321n 0 14200n 0 14201n {vddd} 14520n {vddd} 14521n 0 15400n 0 15401n {vddd})
vpulse_a_colsel a_colsel_n 0 pwl(0n {vddd} 9800n {vddd} 9801n 0 15440n 0 15441n {vddd})
vpulse_a_read a_read_n 0 pwl(0n {vddd} 9840n {vddd} 9841n 0 15400n 0 15401n {vddd})
vpulse_a_sel0 a_sel0_n 0 pwl(0n {vddd} 1040n {vddd} 1041n 0 1900n 0 1901n {vddd} 2720n {vddd} 2721n 0 2960n 0 2961n {vddd} 10940n {vddd} 10941n 0 11400n 0 11401n {vddd})
vpulse_a_sel1 a_sel1_n 0 pwl(0n {vddd} 3040n {vddd} 3041n 0 3900n 0 3901n {vddd} 4720n {vddd} 4721n 0 4960n 0 4961n {vddd} 12140n {vddd} 12141n 0 12600n 0 12601n {vddd})
vpulse_a_sel2 a_sel2_n 0 pwl(0n {vddd} 5040n {vddd} 5041n 0 5900n 0 5901n {vddd} 6720n {vddd} 6721n 0 6960n 0 6961n {vddd} 13340n {vddd} 13341n 0 13800n 0 13801n {vddd})
vpulse_a_sel3 a_sel3_n 0 pwl(0n {vddd} 7040n {vddd} 7041n 0 7900n 0 7901n {vddd} 8720n {vddd} 8721n 0 8960n 0 8961n {vddd} 14540n {vddd} 14541n 0 15000n 0 15001n {vddd})
vpulse_a_sel4 a_sel4_n 0 pwl(0n {vddd})
vpulse_a_sel5 a_sel5_n 0 pwl(0n {vddd})
vpulse_a_sel6 a_sel6_n 0 pwl(0n {vddd})
vpulse_a_sel7 a_sel7_n 0 pwl(0n {vddd})
vpulse_a_sel8 a_sel8_n 0 pwl(0n {vddd})
vpulse_a_sel9 a_sel9_n 0 pwl(0n {vddd})
vpulse_a_sel10 a_sel10_n 0 pwl(0n {vddd})
vpulse_a_sel11 a_sel11_n 0 pwl(0n {vddd})
vpulse_a_sel12 a_sel12_n 0 pwl(0n {vddd})
vpulse_a_sel13 a_sel13_n 0 pwl(0n {vddd})
vpulse_a_sel14 a_sel14_n 0 pwl(0n {vddd})
vpulse_a_sel15 a_sel15_n 0 pwl(0n {vddd})
vpulse_a_sel16 a_sel16_n 0 pwl(0n {vddd} 1040n {vddd} 1041n 0 1900n 0 1901n {vddd} 2040n {vddd} 2041n 0 2220n 0 2221n {vddd} 10160n {vddd} 10161n 0 10580n 0 10581n {vddd})
xinv_a_clamp a_clamp a_clamp_n vddd 0 sg13g2_inv_1
xinv_a_write a_write a_write_n vddd 0 sg13g2_inv_1
xinv_a_ref a_ref a_ref_n vddd 0 sg13g2_inv_1
xinv_a_fb a_fb a_fb_n vddd 0 sg13g2_inv_1
xinv_a_flip a_flip a_flip_n vddd 0 sg13g2_inv_1
xinv_a_az a_az a_az_n vddd 0 sg13g2_inv_1
xinv_a_oclamp a_oclamp a_oclamp_n vddd 0 sg13g2_inv_1
xinv_a_integ a_integ a_integ_n vddd 0 sg13g2_inv_1
xinv_a_colsel a_colsel a_colsel_n vddd 0 sg13g2_inv_1
xinv_a_read a_read a_read_n vddd 0 sg13g2_inv_1
xinv_a_sel0 a_sel0 a_sel0_n vddd 0 sg13g2_inv_1
xinv_a_sel1 a_sel1 a_sel1_n vddd 0 sg13g2_inv_1
xinv_a_sel2 a_sel2 a_sel2_n vddd 0 sg13g2_inv_1
xinv_a_sel3 a_sel3 a_sel3_n vddd 0 sg13g2_inv_1
xinv_a_sel4 a_sel4 a_sel4_n vddd 0 sg13g2_inv_1
xinv_a_sel5 a_sel5 a_sel5_n vddd 0 sg13g2_inv_1
xinv_a_sel6 a_sel6 a_sel6_n vddd 0 sg13g2_inv_1
xinv_a_sel7 a_sel7 a_sel7_n vddd 0 sg13g2_inv_1
xinv_a_sel8 a_sel8 a_sel8_n vddd 0 sg13g2_inv_1
xinv_a_sel9 a_sel9 a_sel9_n vddd 0 sg13g2_inv_1
xinv_a_sel10 a_sel10 a_sel10_n vddd 0 sg13g2_inv_1
xinv_a_sel11 a_sel11 a_sel11_n vddd 0 sg13g2_inv_1
xinv_a_sel12 a_sel12 a_sel12_n vddd 0 sg13g2_inv_1
xinv_a_sel13 a_sel13 a_sel13_n vddd 0 sg13g2_inv_1
xinv_a_sel14 a_sel14 a_sel14_n vddd 0 sg13g2_inv_1
xinv_a_sel15 a_sel15 a_sel15_n vddd 0 sg13g2_inv_1
xinv_a_sel16 a_sel16 a_sel16_n vddd 0 sg13g2_inv_1

* Tile A: pixel row drive at VDDA, reset above it, and the pixel signal
va_pixel_select a_pixel_select_drive 0 pwl(0n {vdd} 9000n {vdd} 9001n 0)
va_pixel_reset a_pixel_reset_drive 0 pwl(0n {vdd+1.2} 1400n {vdd+1.2} 1401n 0 3000n 0 3001n {vdd+1.2} 3400n {vdd+1.2} 3401n 0 5000n 0 5001n {vdd+1.2} 5400n {vdd+1.2} 5401n 0 7000n 0 7001n {vdd+1.2} 7400n {vdd+1.2} 7401n 0)
va_pixel_transfer a_pixel_transfer_drive 0 pwl(0n 0 2260n 0 2261n {vdd} 2460n {vdd} 2461n 0 4260n 0 4261n {vdd} 4460n {vdd} 4461n 0 6260n 0 6261n {vdd} 6460n {vdd} 6461n 0 8260n 0 8261n {vdd} 8460n {vdd} 8461n 0)
va_signal a_signal 0 pwl(0n 0.0 1200n 0.0 1210n 0.6 3200n 0.6 3210n 0.0 5200n 0.0 5210n 0.9 7200n 0.9 7210n 0.3)

* Tile B: switch pulses into kit inverters at VDDD
vpulse_b_clamp b_clamp_n 0 pwl(0n 0 2000n 0 2001n {vddd} 3000n {vddd} 3001n 0 4000n 0 4001n {vddd} 5000n {vddd} 5001n 0 6000n 0 6001n {vddd} 7000n {vddd} 7001n 0 8000n 0 8001n {vddd} 9000n {vddd} 9001n 0 21320n 0 21321n {vddd})
vpulse_b_write b_write_n 0 pwl(0n 0 1000n 0 1001n {vddd} 1040n {vddd} 1041n 0 1900n 0 1901n {vddd} 2040n {vddd} 2041n 0 2240n 0 2241n {vddd} 2720n {vddd} 2721n 0 2980n 0 2981n {vddd} 3040n {vddd} 3041n 0 3900n 0 3901n {vddd} 4720n {vddd} 4721n 0 4980n 0 4981n {vddd} 5040n {vddd} 5041n 0 5900n 0 5901n {vddd} 6720n {vddd} 6721n 0 6980n 0 6981n {vddd} 7040n {vddd} 7041n 0 7900n 0 7901n {vddd} 8720n {vddd} 8721n 0 8980n 0 8981n {vddd} 9000n {vddd} 9001n 0 15480n 0 15481n {vddd} 21120n {vddd} 21121n 0 21320n 0 21321n {vddd})
vpulse_b_ref b_ref_n 0 pwl(0n 0 16220n 0 16221n {vddd} 21100n {vddd} 21101n 0 21320n 0 21321n {vddd})
vpulse_b_fb b_fb_n 0 pwl(0n 0 16220n 0 16221n {vddd} 21120n {vddd} 21121n 0 21320n 0 21321n {vddd})
vpulse_b_flip b_flip_n 0 pwl(0n {vddd} 16240n {vddd} 16241n 0 21080n 0 21081n {vddd})
vpulse_b_az b_az_n 0 pwl(0n 0 15820n 0 15821n {vddd} 16300n {vddd} 16301n 0 16580n 0 16581n {vddd} 17500n {vddd} 17501n 0 17780n 0 17781n {vddd} 18700n {vddd} 18701n 0 18980n 0 18981n {vddd} 19900n {vddd} 19901n 0 20180n 0 20181n {vddd} 21120n {vddd} 21121n 0 21320n 0 21321n {vddd})
vpulse_b_oclamp b_oclamp_n 0 pwl(0n 0 16280n 0 16281n {vddd} 16300n {vddd} 16301n 0 16580n 0 16581n {vddd} 17500n {vddd} 17501n 0 17780n 0 17781n {vddd} 18700n {vddd} 18701n 0 18980n 0 18981n {vddd} 19900n {vddd} 19901n 0 20180n 0 20181n {vddd} 21120n {vddd} 21121n 0 21320n 0 21321n {vddd})
vpulse_b_integ b_integ_n 0 pwl(0n {vddd} 16600n {vddd} 16601n 0 17480n 0 17481n {vddd} 17800n {vddd} 17801n 0 18680n 0 18681n {vddd} 19000n {vddd} 19001n 0 19880n 0 19881n {vddd} 20200n {vddd} 20201n 0 21080n 0 21081n {vddd})
vpulse_b_colsel b_colsel_n 0 pwl(0n {vddd} 15480n {vddd} 15481n 0 21120n 0 21121n {vddd})
vpulse_b_read b_read_n 0 pwl(0n {vddd} 15520n {vddd} 15521n 0 21080n 0 21081n {vddd})
vpulse_b_sel0 b_sel0_n 0 pwl(0n {vddd} 1040n {vddd} 1041n 0 1900n 0 1901n {vddd} 2720n {vddd} 2721n 0 2960n 0 2961n {vddd} 16620n {vddd} 16621n 0 17080n 0 17081n {vddd})
vpulse_b_sel1 b_sel1_n 0 pwl(0n {vddd} 3040n {vddd} 3041n 0 3900n 0 3901n {vddd} 4720n {vddd} 4721n 0 4960n 0 4961n {vddd} 17820n {vddd} 17821n 0 18280n 0 18281n {vddd})
vpulse_b_sel2 b_sel2_n 0 pwl(0n {vddd} 5040n {vddd} 5041n 0 5900n 0 5901n {vddd} 6720n {vddd} 6721n 0 6960n 0 6961n {vddd} 19020n {vddd} 19021n 0 19480n 0 19481n {vddd})
vpulse_b_sel3 b_sel3_n 0 pwl(0n {vddd} 7040n {vddd} 7041n 0 7900n 0 7901n {vddd} 8720n {vddd} 8721n 0 8960n 0 8961n {vddd} 20220n {vddd} 20221n 0 20680n 0 20681n {vddd})
vpulse_b_sel4 b_sel4_n 0 pwl(0n {vddd})
vpulse_b_sel5 b_sel5_n 0 pwl(0n {vddd})
vpulse_b_sel6 b_sel6_n 0 pwl(0n {vddd})
vpulse_b_sel7 b_sel7_n 0 pwl(0n {vddd})
vpulse_b_sel8 b_sel8_n 0 pwl(0n {vddd})
vpulse_b_sel9 b_sel9_n 0 pwl(0n {vddd})
vpulse_b_sel10 b_sel10_n 0 pwl(0n {vddd})
vpulse_b_sel11 b_sel11_n 0 pwl(0n {vddd})
vpulse_b_sel12 b_sel12_n 0 pwl(0n {vddd})
vpulse_b_sel13 b_sel13_n 0 pwl(0n {vddd})
vpulse_b_sel14 b_sel14_n 0 pwl(0n {vddd})
vpulse_b_sel15 b_sel15_n 0 pwl(0n {vddd})
vpulse_b_sel16 b_sel16_n 0 pwl(0n {vddd} 1040n {vddd} 1041n 0 1900n 0 1901n {vddd} 2040n {vddd} 2041n 0 2220n 0 2221n {vddd} 15840n {vddd} 15841n 0 16260n 0 16261n {vddd})
xinv_b_clamp b_clamp b_clamp_n vddd 0 sg13g2_inv_1
xinv_b_write b_write b_write_n vddd 0 sg13g2_inv_1
xinv_b_ref b_ref b_ref_n vddd 0 sg13g2_inv_1
xinv_b_fb b_fb b_fb_n vddd 0 sg13g2_inv_1
xinv_b_flip b_flip b_flip_n vddd 0 sg13g2_inv_1
xinv_b_az b_az b_az_n vddd 0 sg13g2_inv_1
xinv_b_oclamp b_oclamp b_oclamp_n vddd 0 sg13g2_inv_1
xinv_b_integ b_integ b_integ_n vddd 0 sg13g2_inv_1
xinv_b_colsel b_colsel b_colsel_n vddd 0 sg13g2_inv_1
xinv_b_read b_read b_read_n vddd 0 sg13g2_inv_1
xinv_b_sel0 b_sel0 b_sel0_n vddd 0 sg13g2_inv_1
xinv_b_sel1 b_sel1 b_sel1_n vddd 0 sg13g2_inv_1
xinv_b_sel2 b_sel2 b_sel2_n vddd 0 sg13g2_inv_1
xinv_b_sel3 b_sel3 b_sel3_n vddd 0 sg13g2_inv_1
xinv_b_sel4 b_sel4 b_sel4_n vddd 0 sg13g2_inv_1
xinv_b_sel5 b_sel5 b_sel5_n vddd 0 sg13g2_inv_1
xinv_b_sel6 b_sel6 b_sel6_n vddd 0 sg13g2_inv_1
xinv_b_sel7 b_sel7 b_sel7_n vddd 0 sg13g2_inv_1
xinv_b_sel8 b_sel8 b_sel8_n vddd 0 sg13g2_inv_1
xinv_b_sel9 b_sel9 b_sel9_n vddd 0 sg13g2_inv_1
xinv_b_sel10 b_sel10 b_sel10_n vddd 0 sg13g2_inv_1
xinv_b_sel11 b_sel11 b_sel11_n vddd 0 sg13g2_inv_1
xinv_b_sel12 b_sel12 b_sel12_n vddd 0 sg13g2_inv_1
xinv_b_sel13 b_sel13 b_sel13_n vddd 0 sg13g2_inv_1
xinv_b_sel14 b_sel14 b_sel14_n vddd 0 sg13g2_inv_1
xinv_b_sel15 b_sel15 b_sel15_n vddd 0 sg13g2_inv_1
xinv_b_sel16 b_sel16 b_sel16_n vddd 0 sg13g2_inv_1

* Tile B: pixel row drive at VDDA, reset above it, and the pixel signal
vb_pixel_select b_pixel_select_drive 0 pwl(0n {vdd} 9000n {vdd} 9001n 0)
vb_pixel_reset b_pixel_reset_drive 0 pwl(0n {vdd+1.2} 1400n {vdd+1.2} 1401n 0 3000n 0 3001n {vdd+1.2} 3400n {vdd+1.2} 3401n 0 5000n 0 5001n {vdd+1.2} 5400n {vdd+1.2} 5401n 0 7000n 0 7001n {vdd+1.2} 7400n {vdd+1.2} 7401n 0)
vb_pixel_transfer b_pixel_transfer_drive 0 pwl(0n 0 2260n 0 2261n {vdd} 2460n {vdd} 2461n 0 4260n 0 4261n {vdd} 4460n {vdd} 4461n 0 6260n 0 6261n {vdd} 6460n {vdd} 6461n 0 8260n 0 8261n {vdd} 8460n {vdd} 8461n 0)
vb_signal b_signal 0 pwl(0n 0.0 1200n 0.0 1210n 0.15 3200n 0.15 3210n 1.0 5200n 1.0 5210n 0.45 7200n 0.45 7210n 0.75)

* Times for the measures, in seconds
.csparam t_a_open=9800e-9
.csparam t_a_closed=15440e-9
.csparam t_b_open=15480e-9
.csparam t_b_closed=21120e-9
.csparam t_stop=21320e-9
