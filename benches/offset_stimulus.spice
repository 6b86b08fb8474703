* Offset bench pulses, written by benches/stimulus.py; do not edit

* Switch pulses into the kit inverters at VDDD
vpulse_clamp clamp_n 0 pwl(0n 0 1800n 0 1801n {vddd} 2500n {vddd} 2501n 0 24540n 0 24541n {vddd})
vpulse_write write_n 0 pwl(0n 0 3300n 0 3301n {vddd})
vpulse_ref ref_n 0 pwl(0n 0 5240n 0 5241n {vddd} 24520n {vddd} 24521n 0 24540n 0 24541n {vddd})
vpulse_fb fb_n 0 pwl(0n 0 3340n 0 3341n {vddd} 4540n {vddd} 4541n 0 5240n 0 5241n {vddd})
vpulse_flip flip_n 0 pwl(0n {vddd} 5260n {vddd} 5261n 0 24500n 0 24501n {vddd})
vpulse_az az_n 0 pwl(0n 0 3340n 0 3341n {vddd} 3360n {vddd} 3361n 0 3640n 0 3641n {vddd} 4540n {vddd} 4541n 0 4840n 0 4841n {vddd} 5320n {vddd} 5321n 0 5600n 0 5601n {vddd} 6500n {vddd} 6501n 0 23300n 0 23301n {vddd} 23320n {vddd} 23321n 0 23600n 0 23601n {vddd})
vpulse_oclamp oclamp_n 0 pwl(0n 0 3340n 0 3341n {vddd} 3360n {vddd} 3361n 0 3640n 0 3641n {vddd} 4540n {vddd} 4541n 0 5300n 0 5301n {vddd} 5320n {vddd} 5321n 0 5600n 0 5601n {vddd} 6500n {vddd} 6501n 0 23300n 0 23301n {vddd} 23320n {vddd} 23321n 0 23600n 0 23601n {vddd})
vpulse_integ integ_n 0 pwl(0n {vddd} 3660n {vddd} 3661n 0 4540n 0 4541n {vddd} 5620n {vddd} 5621n 0 6500n 0 6501n {vddd} 23620n {vddd} 23621n 0 24500n 0 24501n {vddd})
vpulse_read read_n 0 pwl(0n {vddd} 3340n {vddd} 3341n 0 24500n 0 24501n {vddd})
vpulse_sel0 sel0_n 0 pwl(0n {vddd} 100n {vddd} 101n 0 1700n 0 1701n {vddd} 2040n {vddd} 2041n 0 2200n 0 2201n {vddd} 3680n {vddd} 3681n 0 4140n 0 4141n {vddd})
vpulse_sel1 sel1_n 0 pwl(0n {vddd} 100n {vddd} 101n 0 1700n 0 1701n {vddd} 2240n {vddd} 2241n 0 2360n 0 2361n {vddd} 5640n {vddd} 5641n 0 6100n 0 6101n {vddd})
vpulse_sel2 sel2_n 0 pwl(0n {vddd} 100n {vddd} 101n 0 1700n 0 1701n {vddd} 2360n {vddd} 2361n 0 2480n 0 2481n {vddd} 23640n {vddd} 23641n 0 24100n 0 24101n {vddd})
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
vpulse_sel16 sel16_n 0 pwl(0n {vddd} 100n {vddd} 101n 0 1700n 0 1701n {vddd} 1840n {vddd} 1841n 0 2000n 0 2001n {vddd} 4860n {vddd} 4861n 0 5280n 0 5281n {vddd})

* Pixel row drive at VDDA, reset above it
vpixel_select pixel_select_drive 0 pwl(0n {vdd} 2500n {vdd} 2501n 0)
vpixel_reset pixel_reset_drive 0 pwl(0n {vdd+1.2} 600n {vdd+1.2} 601n 0)
vpixel_transfer pixel_transfer_drive 0 pwl(0n 0)

* Times for the measures, in seconds
.csparam t_before_select0=3680e-9
.csparam t_before_release0=4140e-9
.csparam t_before_valid=4340e-9
.csparam t_before_end=4520e-9
.csparam t_residual_select1=5640e-9
.csparam t_residual_release1=6100e-9
.csparam t_residual_valid=6300e-9
.csparam t_residual_end=6480e-9
.csparam t_last_select2=23640e-9
.csparam t_last_release2=24100e-9
.csparam t_last_valid=24300e-9
.csparam t_last_end=24480e-9
.csparam t_stop=24540e-9
