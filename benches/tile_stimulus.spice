* Tile bench pulses, written by benches/tile_stimulus.py; do not edit

* Tile A: switch pulses into kit inverters at VDDD
vpulse_a_clamp a_clamp_n 0 pwl(0n 0 8200n 0 8201n {vddd} 9200n {vddd} 9201n 0 10200n 0 10201n {vddd} 11200n {vddd} 11201n 0 12200n 0 12201n {vddd} 13200n {vddd} 13201n 0 14200n 0 14201n {vddd} 15200n {vddd} 15201n 0 28440n 0 28441n {vddd})
vpulse_a_write a_write_n 0 pwl(0n 0 7200n 0 7201n {vddd} 7240n {vddd} 7241n 0 8100n 0 8101n {vddd} 8240n {vddd} 8241n 0 8440n 0 8441n {vddd} 8920n {vddd} 8921n 0 9180n 0 9181n {vddd} 9240n {vddd} 9241n 0 10100n 0 10101n {vddd} 10920n {vddd} 10921n 0 11180n 0 11181n {vddd} 11240n {vddd} 11241n 0 12100n 0 12101n {vddd} 12920n {vddd} 12921n 0 13180n 0 13181n {vddd} 13240n {vddd} 13241n 0 14100n 0 14101n {vddd} 14920n {vddd} 14921n 0 15180n 0 15181n {vddd} 15200n {vddd} 15201n 0 16000n 0 16001n {vddd} 21640n {vddd} 21641n 0 28440n 0 28441n {vddd})
vpulse_a_ref a_ref_n 0 pwl(0n 0 16740n 0 16741n {vddd} 21620n {vddd} 21621n 0 28440n 0 28441n {vddd})
vpulse_a_fb a_fb_n 0 pwl(0n 0 16740n 0 16741n {vddd} 21640n {vddd} 21641n 0 28440n 0 28441n {vddd})
vpulse_a_flip a_flip_n 0 pwl(0n {vddd} 16760n {vddd} 16761n 0 21600n 0 21601n {vddd})
vpulse_a_az a_az_n 0 pwl(0n 0 16340n 0 16341n {vddd} 16820n {vddd} 16821n 0 17100n 0 17101n {vddd} 18020n {vddd} 18021n 0 18300n 0 18301n {vddd} 19220n {vddd} 19221n 0 19500n 0 19501n {vddd} 20420n {vddd} 20421n 0 20700n 0 20701n {vddd} 21640n {vddd} 21641n 0 28440n 0 28441n {vddd})
vpulse_a_oclamp a_oclamp_n 0 pwl(0n 0 16800n 0 16801n {vddd} 16820n {vddd} 16821n 0 17100n 0 17101n {vddd} 18020n {vddd} 18021n 0 18300n 0 18301n {vddd} 19220n {vddd} 19221n 0 19500n 0 19501n {vddd} 20420n {vddd} 20421n 0 20700n 0 20701n {vddd} 21640n {vddd} 21641n 0 28440n 0 28441n {vddd})
vpulse_a_integ a_integ_n 0 pwl(0n {vddd} 17120n {vddd} 17121n 0 18000n 0 18001n {vddd} 18320n {vddd} 18321n 0 19200n 0 19201n {vddd} 19520n {vddd} 19521n 0 20400n 0 20401n {vddd} 20720n {vddd} 20721n 0 21600n 0 21601n {vddd})
vpulse_a_colsel a_colsel_n 0 pwl(0n {vddd} 16000n {vddd} 16001n 0 21640n 0 21641n {vddd})
vpulse_a_read a_read_n 0 pwl(0n {vddd} 16040n {vddd} 16041n 0 21600n 0 21601n {vddd})
vpulse_a_sel0 a_sel0_n 0 pwl(0n {vddd} 7240n {vddd} 7241n 0 8100n 0 8101n {vddd} 8920n {vddd} 8921n 0 9160n 0 9161n {vddd} 17140n {vddd} 17141n 0 17600n 0 17601n {vddd})
vpulse_a_sel1 a_sel1_n 0 pwl(0n {vddd} 9240n {vddd} 9241n 0 10100n 0 10101n {vddd} 10920n {vddd} 10921n 0 11160n 0 11161n {vddd} 18340n {vddd} 18341n 0 18800n 0 18801n {vddd})
vpulse_a_sel2 a_sel2_n 0 pwl(0n {vddd} 11240n {vddd} 11241n 0 12100n 0 12101n {vddd} 12920n {vddd} 12921n 0 13160n 0 13161n {vddd} 19540n {vddd} 19541n 0 20000n 0 20001n {vddd})
vpulse_a_sel3 a_sel3_n 0 pwl(0n {vddd} 13240n {vddd} 13241n 0 14100n 0 14101n {vddd} 14920n {vddd} 14921n 0 15160n 0 15161n {vddd} 20740n {vddd} 20741n 0 21200n 0 21201n {vddd})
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
vpulse_a_sel16 a_sel16_n 0 pwl(0n {vddd} 7240n {vddd} 7241n 0 8100n 0 8101n {vddd} 8240n {vddd} 8241n 0 8420n 0 8421n {vddd} 16360n {vddd} 16361n 0 16780n 0 16781n {vddd})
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
vpulse_a_sleep a_sleep_n 0 pwl(0n {vddd})
xinv_a_sleep a_sleep a_sleep_n vddd 0 sg13g2_inv_1
vpulse_a_park a_park_n 0 pwl(0n {vddd})
xinv_a_park a_park a_park_n vddd 0 sg13g2_inv_1

* Tile A: pixel row drive at VDDA, reset above it, and the pixel signal
va_pixel_select a_pixel_select_drive 0 pwl(0n 0 6200n 0 6201n {vdd} 15200n {vdd} 15201n 0)
va_pixel_reset a_pixel_reset_drive 0 pwl(0n {vdd+1.2} 7600n {vdd+1.2} 7601n 0 9200n 0 9201n {vdd+1.2} 9600n {vdd+1.2} 9601n 0 11200n 0 11201n {vdd+1.2} 11600n {vdd+1.2} 11601n 0 13200n 0 13201n {vdd+1.2} 13600n {vdd+1.2} 13601n 0)
va_pixel_transfer a_pixel_transfer_drive 0 pwl(0n 0 8460n 0 8461n {vdd} 8660n {vdd} 8661n 0 10460n 0 10461n {vdd} 10660n {vdd} 10661n 0 12460n 0 12461n {vdd} 12660n {vdd} 12661n 0 14460n 0 14461n {vdd} 14660n {vdd} 14661n 0)
va_signal a_signal 0 pwl(0n 0.0 7400n 0.0 7410n 0.6 9400n 0.6 9410n 0.0 11400n 0.0 11410n 0.9 13400n 0.9 13410n 0.3)

* Tile B: switch pulses into kit inverters at VDDD
vpulse_b_clamp b_clamp_n 0 pwl(0n 0 8200n 0 8201n {vddd} 9200n {vddd} 9201n 0 10200n 0 10201n {vddd} 11200n {vddd} 11201n 0 12200n 0 12201n {vddd} 13200n {vddd} 13201n 0 14200n 0 14201n {vddd} 15200n {vddd} 15201n 0 28440n 0 28441n {vddd})
vpulse_b_write b_write_n 0 pwl(0n 0 200n 0 201n {vddd} 6180n {vddd} 6181n 0 7200n 0 7201n {vddd} 7240n {vddd} 7241n 0 8100n 0 8101n {vddd} 8240n {vddd} 8241n 0 8440n 0 8441n {vddd} 8920n {vddd} 8921n 0 9180n 0 9181n {vddd} 9240n {vddd} 9241n 0 10100n 0 10101n {vddd} 10920n {vddd} 10921n 0 11180n 0 11181n {vddd} 11240n {vddd} 11241n 0 12100n 0 12101n {vddd} 12920n {vddd} 12921n 0 13180n 0 13181n {vddd} 13240n {vddd} 13241n 0 14100n 0 14101n {vddd} 14920n {vddd} 14921n 0 15180n 0 15181n {vddd} 15200n {vddd} 15201n 0 16400n 0 16401n {vddd} 22580n {vddd} 22581n 0 22600n 0 22601n {vddd} 28240n {vddd} 28241n 0 28440n 0 28441n {vddd})
vpulse_b_ref b_ref_n 0 pwl(0n 0 23340n 0 23341n {vddd} 28220n {vddd} 28221n 0 28440n 0 28441n {vddd})
vpulse_b_fb b_fb_n 0 pwl(0n 0 23340n 0 23341n {vddd} 28240n {vddd} 28241n 0 28440n 0 28441n {vddd})
vpulse_b_flip b_flip_n 0 pwl(0n {vddd} 23360n {vddd} 23361n 0 28200n 0 28201n {vddd})
vpulse_b_az b_az_n 0 pwl(0n 0 22940n 0 22941n {vddd} 23420n {vddd} 23421n 0 23700n 0 23701n {vddd} 24620n {vddd} 24621n 0 24900n 0 24901n {vddd} 25820n {vddd} 25821n 0 26100n 0 26101n {vddd} 27020n {vddd} 27021n 0 27300n 0 27301n {vddd} 28240n {vddd} 28241n 0 28440n 0 28441n {vddd})
vpulse_b_oclamp b_oclamp_n 0 pwl(0n 0 23400n 0 23401n {vddd} 23420n {vddd} 23421n 0 23700n 0 23701n {vddd} 24620n {vddd} 24621n 0 24900n 0 24901n {vddd} 25820n {vddd} 25821n 0 26100n 0 26101n {vddd} 27020n {vddd} 27021n 0 27300n 0 27301n {vddd} 28240n {vddd} 28241n 0 28440n 0 28441n {vddd})
vpulse_b_integ b_integ_n 0 pwl(0n {vddd} 23720n {vddd} 23721n 0 24600n 0 24601n {vddd} 24920n {vddd} 24921n 0 25800n 0 25801n {vddd} 26120n {vddd} 26121n 0 27000n 0 27001n {vddd} 27320n {vddd} 27321n 0 28200n 0 28201n {vddd})
vpulse_b_colsel b_colsel_n 0 pwl(0n {vddd} 22600n {vddd} 22601n 0 28240n 0 28241n {vddd})
vpulse_b_read b_read_n 0 pwl(0n {vddd} 22640n {vddd} 22641n 0 28200n 0 28201n {vddd})
vpulse_b_sel0 b_sel0_n 0 pwl(0n {vddd} 7240n {vddd} 7241n 0 8100n 0 8101n {vddd} 8920n {vddd} 8921n 0 9160n 0 9161n {vddd} 23740n {vddd} 23741n 0 24200n 0 24201n {vddd})
vpulse_b_sel1 b_sel1_n 0 pwl(0n {vddd} 9240n {vddd} 9241n 0 10100n 0 10101n {vddd} 10920n {vddd} 10921n 0 11160n 0 11161n {vddd} 24940n {vddd} 24941n 0 25400n 0 25401n {vddd})
vpulse_b_sel2 b_sel2_n 0 pwl(0n {vddd} 11240n {vddd} 11241n 0 12100n 0 12101n {vddd} 12920n {vddd} 12921n 0 13160n 0 13161n {vddd} 26140n {vddd} 26141n 0 26600n 0 26601n {vddd})
vpulse_b_sel3 b_sel3_n 0 pwl(0n {vddd} 13240n {vddd} 13241n 0 14100n 0 14101n {vddd} 14920n {vddd} 14921n 0 15160n 0 15161n {vddd} 27340n {vddd} 27341n 0 27800n 0 27801n {vddd})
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
vpulse_b_sel16 b_sel16_n 0 pwl(0n {vddd} 7240n {vddd} 7241n 0 8100n 0 8101n {vddd} 8240n {vddd} 8241n 0 8420n 0 8421n {vddd} 22960n {vddd} 22961n 0 23380n 0 23381n {vddd})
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
vpulse_b_sleep b_sleep_n 0 pwl(0n {vddd} 220n {vddd} 221n 0 1200n 0 1201n {vddd} 16420n {vddd} 16421n 0 17600n 0 17601n {vddd})
xinv_b_sleep b_sleep b_sleep_n vddd 0 sg13g2_inv_1
vpulse_b_park b_park_n 0 pwl(0n {vddd} 220n {vddd} 221n 0 6160n 0 6161n {vddd} 16420n {vddd} 16421n 0 22560n 0 22561n {vddd})
xinv_b_park b_park b_park_n vddd 0 sg13g2_inv_1

* Tile B: pixel row drive at VDDA, reset above it, and the pixel signal
vb_pixel_select b_pixel_select_drive 0 pwl(0n 0 6200n 0 6201n {vdd} 15200n {vdd} 15201n 0)
vb_pixel_reset b_pixel_reset_drive 0 pwl(0n {vdd+1.2} 7600n {vdd+1.2} 7601n 0 9200n 0 9201n {vdd+1.2} 9600n {vdd+1.2} 9601n 0 11200n 0 11201n {vdd+1.2} 11600n {vdd+1.2} 11601n 0 13200n 0 13201n {vdd+1.2} 13600n {vdd+1.2} 13601n 0)
vb_pixel_transfer b_pixel_transfer_drive 0 pwl(0n 0 8460n 0 8461n {vdd} 8660n {vdd} 8661n 0 10460n 0 10461n {vdd} 10660n {vdd} 10661n 0 12460n 0 12461n {vdd} 12660n {vdd} 12661n 0 14460n 0 14461n {vdd} 14660n {vdd} 14661n 0)
vb_signal b_signal 0 pwl(0n 0.0 7400n 0.0 7410n 0.15 9400n 0.15 9410n 1.0 11400n 1.0 11410n 0.45 13400n 0.45 13410n 0.75)

* Times for the measures, in seconds
.csparam t_a_open=16000e-9
.csparam t_a_closed=21640e-9
.csparam t_b_sleep=16400e-9
.csparam t_b_wake=17600e-9
.csparam t_b_open=22600e-9
.csparam t_b_closed=28240e-9
.csparam t_stop=28440e-9
