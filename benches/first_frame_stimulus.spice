* First frame bench stimulus, written by benches/first_frame_stimulus.py; do not edit
vsignal signal_source 0 pwl(0.000n 0.000000 9585.000n 0.000000 9595.000n 0.500000 11585.000n 0.500000 11595.000n 1.000000 13585.000n 1.000000 13595.000n 0.000000 15585.000n 0.000000 15595.000n 0.750000 17585.000n 0.750000 17595.000n 0.250000 19585.000n 0.250000 19595.000n 0.916667 21585.000n 0.916667 21595.000n 0.000000 23585.000n 0.000000 23595.000n 0.083333 25585.000n 0.083333 25595.000n 0.000000 27585.000n 0.000000 27595.000n 0.000000 29585.000n 0.000000 29595.000n 0.666667 31585.000n 0.666667 31595.000n 0.333333 33585.000n 0.333333 33595.000n 0.833333 35585.000n 0.833333 35595.000n 0.166667 37585.000n 0.166667 37595.000n 0.583333 39585.000n 0.583333 39595.000n 0.416667)

* Reset, frame and read, from the sequencer's tick table
vreset_n reset_n_drive 0 pwl(0 0 1200.000n 0 1201.000n {vddd})
vframe_start frame_start_drive 0 pwl(0 0 1500.000n 0 1501.000n {vddd} 1540.000n {vddd} 1541.000n 0)
vread_start read_start_drive 0 pwl(0 0 41740.000n 0 41741.000n {vddd} 41780.000n {vddd} 41781.000n 0)

* Supply ramp
.param ramp=1.000000e-06

* Times for the measures, in seconds
.csparam t_ramp=1.000000e-06
.csparam t_preamble=6.535000e-06
.csparam t_rows=9.535000e-06
.csparam t_read_start=4.174000e-05
.csparam t_stop=6.282000e-05
.csparam t_written0=1.153500e-05
.csparam t_written1=1.353500e-05
.csparam t_written2=1.553500e-05
.csparam t_written3=1.753500e-05
.csparam t_written4=1.953500e-05
.csparam t_written5=2.153500e-05
.csparam t_written6=2.353500e-05
.csparam t_written7=2.553500e-05
.csparam t_written8=2.753500e-05
.csparam t_written9=2.953500e-05
.csparam t_written10=3.153500e-05
.csparam t_written11=3.353500e-05
.csparam t_written12=3.553500e-05
.csparam t_written13=3.753500e-05
.csparam t_written14=3.953500e-05
.csparam t_written15=4.153500e-05
.csparam t_written16=1.153500e-05
