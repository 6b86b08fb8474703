* Binning bench pulses, written by benches/stimulus.py; do not edit

* Switch pulses into the kit inverters at VDDD
vpulse_clamp clamp_n 0 pwl(0n 0 2000n 0 2001n {vddd} 3000n {vddd} 3001n 0 4000n 0 4001n {vddd} 5000n {vddd} 5001n 0 6000n 0 6001n {vddd} 7000n {vddd} 7001n 0 8000n 0 8001n {vddd} 9000n {vddd} 9001n 0 14040n 0 14041n {vddd})
vpulse_write write_n 0 pwl(0n 0 1000n 0 1001n {vddd} 1040n {vddd} 1041n 0 1900n 0 1901n {vddd} 2040n {vddd} 2041n 0 2240n 0 2241n {vddd} 2720n {vddd} 2721n 0 2980n 0 2981n {vddd} 3040n {vddd} 3041n 0 3900n 0 3901n {vddd} 4720n {vddd} 4721n 0 4980n 0 4981n {vddd} 5040n {vddd} 5041n 0 5900n 0 5901n {vddd} 6720n {vddd} 6721n 0 6980n 0 6981n {vddd} 7040n {vddd} 7041n 0 7900n 0 7901n {vddd} 8720n {vddd} 8721n 0 8980n 0 8981n {vddd} 9000n {vddd} 9001n 0 9800n 0 9801n {vddd})
vpulse_ref ref_n 0 pwl(0n 0 10540n 0 10541n {vddd} 14020n {vddd} 14021n 0 14040n 0 14041n {vddd})
vpulse_fb fb_n 0 pwl(0n 0 10540n 0 10541n {vddd})
vpulse_flip flip_n 0 pwl(0n {vddd} 10560n {vddd} 10561n 0 14000n 0 14001n {vddd})
vpulse_az az_n 0 pwl(0n 0 10140n 0 10141n {vddd} 10620n {vddd} 10621n 0 10900n 0 10901n {vddd} 12320n {vddd} 12321n 0 12600n 0 12601n {vddd})
vpulse_oclamp oclamp_n 0 pwl(0n 0 10600n 0 10601n {vddd} 10620n {vddd} 10621n 0 10900n 0 10901n {vddd} 12320n {vddd} 12321n 0 12600n 0 12601n {vddd})
vpulse_integ integ_n 0 pwl(0n {vddd} 10920n {vddd} 10921n 0 12300n 0 12301n {vddd} 12620n {vddd} 12621n 0 14000n 0 14001n {vddd})
vpulse_colsel colsel_n 0 pwl(0n {vddd} 9800n {vddd} 9801n 0 14040n 0 14041n {vddd})
vpulse_read read_n 0 pwl(0n {vddd} 9840n {vddd} 9841n 0 14000n 0 14001n {vddd})
vpulse_sel0 sel0_n 0 pwl(0n {vddd} 1040n {vddd} 1041n 0 1900n 0 1901n {vddd} 2720n {vddd} 2721n 0 2960n 0 2961n {vddd} 10940n {vddd} 10941n 0 11400n 0 11401n {vddd})
vpulse_sel1 sel1_n 0 pwl(0n {vddd} 3040n {vddd} 3041n 0 3900n 0 3901n {vddd} 4720n {vddd} 4721n 0 4960n 0 4961n {vddd} 11420n {vddd} 11421n 0 11900n 0 11901n {vddd})
vpulse_sel2 sel2_n 0 pwl(0n {vddd} 5040n {vddd} 5041n 0 5900n 0 5901n {vddd} 6720n {vddd} 6721n 0 6960n 0 6961n {vddd} 12640n {vddd} 12641n 0 13100n 0 13101n {vddd})
vpulse_sel3 sel3_n 0 pwl(0n {vddd} 7040n {vddd} 7041n 0 7900n 0 7901n {vddd} 8720n {vddd} 8721n 0 8960n 0 8961n {vddd} 13120n {vddd} 13121n 0 13600n 0 13601n {vddd})
vpulse_sel4 sel4_n 0 pwl(0n {vddd})
vpulse_sel5 sel5_n 0 pwl(0n {vddd})
vpulse_sel6 sel6_n 0 pwl(0n {vddd})
vpulse_sel7 sel7_n 0 pwl(0n {vddd})
vpulse_sel8 sel8_n 0 pwl(0n {vddd})
vpulse_sel9 sel9_n 0 pwl(0n {vddd})
vpulse_sel10 sel10_n 0 pwl(0n {vddd})
vpulse_sel11 sel11_n 0 pwl(0n {vddd})
vpulse_sel12 sel12_n 0 pwl(0n {vddd})
vpulse_sel13 sel13_n 0 pwl(0n {vddd})
vpulse_sel14 sel14_n 0 pwl(0n {vddd})
vpulse_sel15 sel15_n 0 pwl(0n {vddd})
vpulse_sel16 sel16_n 0 pwl(0n {vddd} 1040n {vddd} 1041n 0 1900n 0 1901n {vddd} 2040n {vddd} 2041n 0 2220n 0 2221n {vddd} 10160n {vddd} 10161n 0 10580n 0 10581n {vddd})

* Pixel row drive at VDDA, reset above it
vpixel_select pixel_select_drive 0 pwl(0n {vdd} 9000n {vdd} 9001n 0)
vpixel_reset pixel_reset_drive 0 pwl(0n {vdd+1.2} 1400n {vdd+1.2} 1401n 0 3000n 0 3001n {vdd+1.2} 3400n {vdd+1.2} 3401n 0 5000n 0 5001n {vdd+1.2} 5400n {vdd+1.2} 5401n 0 7000n 0 7001n {vdd+1.2} 7400n {vdd+1.2} 7401n 0)
vpixel_transfer pixel_transfer_drive 0 pwl(0n 0 2260n 0 2261n {vdd} 2460n {vdd} 2461n 0 4260n 0 4261n {vdd} 4460n {vdd} 4461n 0 6260n 0 6261n {vdd} 6460n {vdd} 6461n 0 8260n 0 8261n {vdd} 8460n {vdd} 8461n 0)

* Pixel signal of each row
vsignal signal 0 pwl(0n 0 1200n 0 1210n {signal_low} 3200n {signal_low} 3210n {signal_low} 5200n {signal_low} 5210n {signal_high} 7200n {signal_high} 7210n {signal_high})

* Times for the measures, in seconds
.csparam t_transfer0=2360e-9
.csparam t_transfer1=4360e-9
.csparam t_transfer2=6360e-9
.csparam t_transfer3=8360e-9
.csparam t_low_select0=10940e-9
.csparam t_low_release0=11400e-9
.csparam t_low_select1=11420e-9
.csparam t_low_release1=11900e-9
.csparam t_low_valid=12100e-9
.csparam t_low_end=12280e-9
.csparam t_high_select2=12640e-9
.csparam t_high_release2=13100e-9
.csparam t_high_select3=13120e-9
.csparam t_high_release3=13600e-9
.csparam t_high_valid=13800e-9
.csparam t_high_end=13980e-9
.csparam t_stop=14040e-9
