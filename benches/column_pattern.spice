* Column bench pattern, written by benches/pattern.py; do not edit
.param signal_full_scale=1.0
vsignal signal_source 0 pwl(0.000n 0.000000 9435.000n 0.000000 9445.000n 0.500000 11435.000n 0.500000 11445.000n 0.000000 13435.000n 0.000000 13445.000n 0.857143 15435.000n 0.857143 15445.000n 0.214286 17435.000n 0.214286 17445.000n 2.500000 19435.000n 2.500000 19445.000n 0.642857 21435.000n 0.642857 21445.000n 0.071429 23435.000n 0.071429 23445.000n 1.000000 25435.000n 1.000000 25445.000n 0.357143 27435.000n 0.357143 27445.000n 0.714286 29435.000n 0.714286 29445.000n 0.142857 31435.000n 0.142857 31445.000n 0.928571 33435.000n 0.928571 33445.000n 0.428571 35435.000n 0.428571 35445.000n 0.785714 37435.000n 0.785714 37445.000n 0.285714 39435.000n 0.285714 39445.000n 0.571429)

* Frame and read starts, from the sequencer's tick table
vframe_start frame_start_drive 0 pwl(0 0 1200.000n 0 1201.000n {vddd} 1240.000n {vddd} 1241.000n 0)
vread_start read_start_drive 0 pwl(0 0 42440.000n 0 42441.000n {vddd} 42480.000n {vddd} 42481.000n 0)
vbin bin_drive 0 0
vstandby standby_drive 0 {vddd}

* The previous column releases the bus a tick before READ_START
.param t_previous_release=4.242000e-05

* Times for the measures, in seconds
.csparam t_frame_start=1.200000e-06
.csparam t_frame_rows=9.235000e-06
.csparam t_frame_end=4.123500e-05
.csparam t_read_start=4.244000e-05
.csparam t_read_open=4.747500e-05
.csparam t_suppress_end=4.827500e-05
.csparam t_bright_reset=5.787500e-05
.csparam t_bright_reset_end=5.817500e-05
.csparam t_stop=6.771500e-05
