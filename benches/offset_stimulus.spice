* Offset bench pulses, written by benches/stimulus.py; do not edit

* Switch pulses into the kit inverters at VDDD
vpulse_clamp clamp_n 0 pwl(0n 0 1800n 0 1801n {vddd} 2500n {vddd} 2501n 0 23740n 0 23741n {vddd})
vpulse_write write_n 0 pwl(0n 0 2500n 0 2501n {vddd})
vpulse_ref ref_n 0 pwl(0n 0 4440n 0 4441n {vddd} 23720n {vddd} 23721n 0 23740n 0 23741n {vddd})
vpulse_fb fb_n 0 pwl(0n 0 2540n 0 2541n {vddd} 3740n {vddd} 3741n 0 4440n 0 4441n {vddd})
vpulse_flip flip_n 0 pwl(0n {vddd} 4460n {vddd} 4461n 0 23700n 0 23701n {vddd})
vpulse_az az_n 0 pwl(0n 0 2540n 0 2541n {vddd} 2560n {vddd} 2561n 0 2840n 0 2841n {vddd} 3740n {vddd} 3741n 0 4040n 0 4041n {vddd} 4520n {vddd} 4521n 0 4800n 0 4801n {vddd} 5700n {vddd} 5701n 0 22500n 0 22501n {vddd} 22520n {vddd} 22521n 0 22800n 0 22801n {vddd})
vpulse_oclamp oclamp_n 0 pwl(0n 0 2540n 0 2541n {vddd} 2560n {vddd} 2561n 0 2840n 0 2841n {vddd} 3740n {vddd} 3741n 0 4500n 0 4501n {vddd} 4520n {vddd} 4521n 0 4800n 0 4801n {vddd} 5700n {vddd} 5701n 0 22500n 0 22501n {vddd} 22520n {vddd} 22521n 0 22800n 0 22801n {vddd})
vpulse_integ integ_n 0 pwl(0n {vddd} 2860n {vddd} 2861n 0 3740n 0 3741n {vddd} 4820n {vddd} 4821n 0 5700n 0 5701n {vddd} 22820n {vddd} 22821n 0 23700n 0 23701n {vddd})
vpulse_read read_n 0 pwl(0n {vddd} 2540n {vddd} 2541n 0 23700n 0 23701n {vddd})
vpulse_sel0 sel0_n 0 pwl(0n {vddd} 100n {vddd} 101n 0 1700n 0 1701n {vddd} 2040n {vddd} 2041n 0 2200n 0 2201n {vddd} 2880n {vddd} 2881n 0 3340n 0 3341n {vddd})
vpulse_sel1 sel1_n 0 pwl(0n {vddd} 100n {vddd} 101n 0 1700n 0 1701n {vddd} 2240n {vddd} 2241n 0 2360n 0 2361n {vddd} 4840n {vddd} 4841n 0 5300n 0 5301n {vddd})
vpulse_sel2 sel2_n 0 pwl(0n {vddd} 100n {vddd} 101n 0 1700n 0 1701n {vddd} 2360n {vddd} 2361n 0 2480n 0 2481n {vddd} 22840n {vddd} 22841n 0 23300n 0 23301n {vddd})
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
vpulse_sel16 sel16_n 0 pwl(0n {vddd} 100n {vddd} 101n 0 1700n 0 1701n {vddd} 1840n {vddd} 1841n 0 2000n 0 2001n {vddd} 4060n {vddd} 4061n 0 4480n 0 4481n {vddd})

* Pixel row drive at VDDA, reset above it
vpixel_select pixel_select_drive 0 pwl(0n {vdd} 2500n {vdd} 2501n 0)
vpixel_reset pixel_reset_drive 0 pwl(0n {vdd+1.2} 600n {vdd+1.2} 601n 0)
vpixel_transfer pixel_transfer_drive 0 pwl(0n 0)

* Times for the measures, in seconds
.csparam t_before_select0=2880e-9
.csparam t_before_valid=3540e-9
.csparam t_before_end=3720e-9
.csparam t_residual_select1=4840e-9
.csparam t_residual_valid=5500e-9
.csparam t_residual_end=5680e-9
.csparam t_last_select2=22840e-9
.csparam t_last_valid=23500e-9
.csparam t_last_end=23680e-9
.csparam t_stop=23740e-9
