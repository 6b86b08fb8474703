* Column bench pattern, written by benches/pattern.py; do not edit
.param signal_full_scale=1.0
vsignal signal_source 0 pwl(0.000n 0.000000 4235.000n 0.000000 4245.000n 0.500000 6235.000n 0.500000 6245.000n 0.000000 8235.000n 0.000000 8245.000n 0.857143 10235.000n 0.857143 10245.000n 0.214286 12235.000n 0.214286 12245.000n 2.500000 14235.000n 2.500000 14245.000n 0.642857 16235.000n 0.642857 16245.000n 0.071429 18235.000n 0.071429 18245.000n 1.000000 20235.000n 1.000000 20245.000n 0.357143 22235.000n 0.357143 22245.000n 0.714286 24235.000n 0.714286 24245.000n 0.142857 26235.000n 0.142857 26245.000n 0.928571 28235.000n 0.928571 28245.000n 0.428571 30235.000n 0.428571 30245.000n 0.785714 32235.000n 0.785714 32245.000n 0.285714 34235.000n 0.285714 34245.000n 0.571429)

* Frame and read starts, from the sequencer's tick table
vframe_start frame_start_drive 0 pwl(0 0 1000.000n 0 1001.000n {vddd} 1040.000n {vddd} 1041.000n 0)
vread_start read_start_drive 0 pwl(0 0 36240.000n 0 36241.000n {vddd} 36280.000n {vddd} 36281.000n 0)
vbin bin_drive 0 0

* The previous column releases the bus a tick before READ_START
.param t_previous_release=3.622000e-05

* Times for the measures, in seconds
.csparam t_frame_rows=4.035000e-06
.csparam t_frame_end=3.603500e-05
.csparam t_read_start=3.624000e-05
.csparam t_read_open=3.685500e-05
.csparam t_suppress_end=3.765500e-05
.csparam t_bright_reset=4.725500e-05
.csparam t_bright_reset_end=4.755500e-05
.csparam t_stop=5.709500e-05
