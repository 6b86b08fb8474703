* Offset bench pulses, written by benches/stimulus.py; do not edit

* Switch pulses into the kit inverters at VDDD
vpulse_clamp clamp_n 0 pwl(0n 0 2000n 0 2001n {vddd} 3000n {vddd} 3001n 0 4000n 0 4001n {vddd} 5000n {vddd} 5001n 0 6000n 0 6001n {vddd} 7000n {vddd} 7001n 0 29040n 0 29041n {vddd})
vpulse_write write_n 0 pwl(0n 0 1000n 0 1001n {vddd} 1040n {vddd} 1041n 0 1900n 0 1901n {vddd} 2040n {vddd} 2041n 0 2240n 0 2241n {vddd} 2720n {vddd} 2721n 0 2980n 0 2981n {vddd} 3040n {vddd} 3041n 0 3900n 0 3901n {vddd} 4720n {vddd} 4721n 0 4980n 0 4981n {vddd} 5040n {vddd} 5041n 0 5900n 0 5901n {vddd} 6720n {vddd} 6721n 0 6980n 0 6981n {vddd} 7000n {vddd} 7001n 0 7800n 0 7801n {vddd})
vpulse_ref ref_n 0 pwl(0n 0 9740n 0 9741n {vddd} 29020n {vddd} 29021n 0 29040n 0 29041n {vddd})
vpulse_fb fb_n 0 pwl(0n 0 7840n 0 7841n {vddd} 9040n {vddd} 9041n 0 9740n 0 9741n {vddd})
vpulse_flip flip_n 0 pwl(0n {vddd} 9760n {vddd} 9761n 0 29000n 0 29001n {vddd})
vpulse_az az_n 0 pwl(0n 0 7840n 0 7841n {vddd} 7860n {vddd} 7861n 0 8140n 0 8141n {vddd} 9040n {vddd} 9041n 0 9340n 0 9341n {vddd} 9820n {vddd} 9821n 0 10100n 0 10101n {vddd} 11000n {vddd} 11001n 0 27800n 0 27801n {vddd} 27820n {vddd} 27821n 0 28100n 0 28101n {vddd})
vpulse_oclamp oclamp_n 0 pwl(0n 0 7840n 0 7841n {vddd} 7860n {vddd} 7861n 0 8140n 0 8141n {vddd} 9040n {vddd} 9041n 0 9800n 0 9801n {vddd} 9820n {vddd} 9821n 0 10100n 0 10101n {vddd} 11000n {vddd} 11001n 0 27800n 0 27801n {vddd} 27820n {vddd} 27821n 0 28100n 0 28101n {vddd})
vpulse_integ integ_n 0 pwl(0n {vddd} 8160n {vddd} 8161n 0 9040n 0 9041n {vddd} 10120n {vddd} 10121n 0 11000n 0 11001n {vddd} 28120n {vddd} 28121n 0 29000n 0 29001n {vddd})
vpulse_colsel colsel_n 0 pwl(0n {vddd} 7800n {vddd} 7801n 0 29040n 0 29041n {vddd})
vpulse_read read_n 0 pwl(0n {vddd} 7840n {vddd} 7841n 0 29000n 0 29001n {vddd})
vpulse_sel0 sel0_n 0 pwl(0n {vddd} 1040n {vddd} 1041n 0 1900n 0 1901n {vddd} 2720n {vddd} 2721n 0 2960n 0 2961n {vddd} 8180n {vddd} 8181n 0 8640n 0 8641n {vddd})
vpulse_sel1 sel1_n 0 pwl(0n {vddd} 3040n {vddd} 3041n 0 3900n 0 3901n {vddd} 4720n {vddd} 4721n 0 4960n 0 4961n {vddd} 10140n {vddd} 10141n 0 10600n 0 10601n {vddd})
vpulse_sel2 sel2_n 0 pwl(0n {vddd} 5040n {vddd} 5041n 0 5900n 0 5901n {vddd} 6720n {vddd} 6721n 0 6960n 0 6961n {vddd} 28140n {vddd} 28141n 0 28600n 0 28601n {vddd})
vpulse_sel3 sel3_n 0 pwl(0n {vddd})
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
vpulse_sel16 sel16_n 0 pwl(0n {vddd} 1040n {vddd} 1041n 0 1900n 0 1901n {vddd} 2040n {vddd} 2041n 0 2220n 0 2221n {vddd} 9360n {vddd} 9361n 0 9780n 0 9781n {vddd})

* Pixel row drive at VDDA, reset above it
vpixel_select pixel_select_drive 0 pwl(0n {vdd} 7000n {vdd} 7001n 0)
vpixel_reset pixel_reset_drive 0 pwl(0n {vdd+1.2} 1400n {vdd+1.2} 1401n 0 3000n 0 3001n {vdd+1.2} 3400n {vdd+1.2} 3401n 0 5000n 0 5001n {vdd+1.2} 5400n {vdd+1.2} 5401n 0)
vpixel_transfer pixel_transfer_drive 0 pwl(0n 0 2260n 0 2261n {vdd} 2460n {vdd} 2461n 0 4260n 0 4261n {vdd} 4460n {vdd} 4461n 0 6260n 0 6261n {vdd} 6460n {vdd} 6461n 0)

* Times for the measures, in seconds
.csparam t_transfer0=2360e-9
.csparam t_transfer1=4360e-9
.csparam t_transfer2=6360e-9
.csparam t_before_select0=8180e-9
.csparam t_before_release0=8640e-9
.csparam t_before_valid=8840e-9
.csparam t_before_end=9020e-9
.csparam t_residual_select1=10140e-9
.csparam t_residual_release1=10600e-9
.csparam t_residual_valid=10800e-9
.csparam t_residual_end=10980e-9
.csparam t_last_select2=28140e-9
.csparam t_last_release2=28600e-9
.csparam t_last_valid=28800e-9
.csparam t_last_end=28980e-9
.csparam t_stop=29040e-9
