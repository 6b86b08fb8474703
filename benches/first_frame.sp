First frame bench: write a frame right after power-up from 0 V and read it with suppression

.include cells/column.spice
.include benches/pixel.spice
.include benches/first_frame_stimulus.spice

* Solver
.option klu

* Step control
.include benches/step_control.spice

* Supplies, both ramped from 0 V in 1 us
vdda vdda 0 pwl(0 0 {ramp} {vdd})
vddd vddd 0 pwl(0 0 {ramp} {vddd})

* References through 1 kOhm, ramped with VDDA
vvref vref_source 0 pwl(0 0 {ramp} 1.9)
rvref vref_source vref 1k
vvout0 vout0_source 0 pwl(0 0 {ramp} 0.7)
rvout0 vout0_source vout0 1k
vvhold vhold_source 0 pwl(0 0 {ramp} 2.6)
rvhold vhold_source vhold 1k

* IBIAS from a kit PMOS mirror on a bias line at VDDA
iline line 0 pwl(0 0 {ramp} 5u)
xline_diode line line vdda vdda sg13_hv_pmos w=4u l=4u
xline_mirror ibias line vdda vdda sg13_hv_pmos w=4u l=4u
cline line vdda 1p $ the line's own wire and gates

* Sequencer pins
* STANDBY stays low, so the column is awake from its reset to the end of the read
vbin bin_drive 0 0
vsuppress suppress_drive 0 {vddd}
vstandby standby_drive 0 0
ainputs [reset_n_drive bin_drive suppress_drive frame_start_drive read_start_drive standby_drive]
+ [reset_n bin suppress frame_start read_start standby] input_model
.model input_model adc_bridge in_low={vddd/2} in_high={vddd/2}

* Clock, 50 MHz, rising edges at 15 ns and every 20 ns after, off the sequencer's 10 ns grid
aclock 0 clock clock_model
.model clock_model d_osc cntl_array=[-1 1] freq_array=[50meg 50meg] init_phase=-90

* Sequencer, compiled from rtl/sequencer.sv
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
asequencer [clock reset_n bin suppress frame_start read_start standby] [ clamp_d write_d ref_d fb_d
+ flip_d az_d oclamp_d integ_d read_d colsel_d sel16_d sel15_d sel14_d sel13_d sel12_d sel11_d
+ sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d
+ pixel_select_d pixel_reset_d pixel_transfer_d row_valid_d read_done_d sleep_d park_d ] sequencer_model

* Sequencer outputs through kit buffers at VDDD
* The buffers ramp with VDDD, so every control rises with the logic supply as a real sequencer's does
aswitches [ clamp_d write_d ref_d fb_d flip_d az_d oclamp_d integ_d colsel_d read_d
+ sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d sel8_d sel9_d sel10_d sel11_d sel12_d
+ sel13_d sel14_d sel15_d sel16_d sleep_d park_d ] [ clamp_l write_l ref_l fb_l flip_l az_l oclamp_l integ_l
+ colsel_l read_l sel0_l sel1_l sel2_l sel3_l sel4_l sel5_l sel6_l sel7_l sel8_l sel9_l sel10_l sel11_l sel12_l
+ sel13_l sel14_l sel15_l sel16_l sleep_l park_l ] logic_model
.model logic_model dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
xbuf_clamp clamp clamp_l vddd 0 sg13g2_buf_2
xbuf_write write write_l vddd 0 sg13g2_buf_2
xbuf_ref ref ref_l vddd 0 sg13g2_buf_2
xbuf_fb fb fb_l vddd 0 sg13g2_buf_2
xbuf_flip flip flip_l vddd 0 sg13g2_buf_2
xbuf_az az az_l vddd 0 sg13g2_buf_2
xbuf_oclamp oclamp oclamp_l vddd 0 sg13g2_buf_2
xbuf_integ integ integ_l vddd 0 sg13g2_buf_2
xbuf_colsel colsel colsel_l vddd 0 sg13g2_buf_2
xbuf_read read read_l vddd 0 sg13g2_buf_2
xbuf_sel0 sel0 sel0_l vddd 0 sg13g2_buf_2
xbuf_sel1 sel1 sel1_l vddd 0 sg13g2_buf_2
xbuf_sel2 sel2 sel2_l vddd 0 sg13g2_buf_2
xbuf_sel3 sel3 sel3_l vddd 0 sg13g2_buf_2
xbuf_sel4 sel4 sel4_l vddd 0 sg13g2_buf_2
xbuf_sel5 sel5 sel5_l vddd 0 sg13g2_buf_2
xbuf_sel6 sel6 sel6_l vddd 0 sg13g2_buf_2
xbuf_sel7 sel7 sel7_l vddd 0 sg13g2_buf_2
xbuf_sel8 sel8 sel8_l vddd 0 sg13g2_buf_2
xbuf_sel9 sel9 sel9_l vddd 0 sg13g2_buf_2
xbuf_sel10 sel10 sel10_l vddd 0 sg13g2_buf_2
xbuf_sel11 sel11 sel11_l vddd 0 sg13g2_buf_2
xbuf_sel12 sel12 sel12_l vddd 0 sg13g2_buf_2
xbuf_sel13 sel13 sel13_l vddd 0 sg13g2_buf_2
xbuf_sel14 sel14 sel14_l vddd 0 sg13g2_buf_2
xbuf_sel15 sel15 sel15_l vddd 0 sg13g2_buf_2
xbuf_sel16 sel16 sel16_l vddd 0 sg13g2_buf_2
xbuf_sleep sleep sleep_l vddd 0 sg13g2_buf_2
xbuf_park park park_l vddd 0 sg13g2_buf_2

* Pixel row driver
* Select and transfer at VDDA, reset at VDDA + 1.2 V, each through 2 kOhm and 0.1 pF
apixel [pixel_select_d pixel_transfer_d] [pixel_select_drive pixel_transfer_drive] pixel_model
.model pixel_model dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
apixel_reset [pixel_reset_d] [pixel_reset_drive] pixel_reset_model
.model pixel_reset_model dac_bridge out_low=0 out_high={vdd+1.2} t_rise=2n t_fall=2n
rselect pixel_select_drive pixel_select 2k
cselect pixel_select 0 0.1p
rreset pixel_reset_drive pixel_reset 2k
creset pixel_reset 0 0.1p
rtransfer pixel_transfer_drive pixel_transfer 2k
ctransfer pixel_transfer 0 0.1p
rsignal signal_source signal 1k
xpixel col pixel_select pixel_reset pixel_transfer signal vdda 0 pixel
ccol col 0 0.5p $ column wire

* Column and its bus
xcolumn col bus vref vout0 vhold ibias clamp write ref fb flip az oclamp integ colsel read sel0 sel1 sel2
+ sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sleep park vdda vddd 0
+ column
cbus bus 0 2p $ horizontal bus wire

* No initial condition on any node
* The operating point at t = 0 has every source at 0 V, so every cell enters the frame from where
* the power-up leaves it

.control
save bus signal vdda xcolumn.mline vvref#branch
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  save xcolumn.xmemory.cell{$cell}
end

* Cap the step at 5 ns, as the column bench does
* Keep the truncation tolerance at its default of 7, which the benches without XSPICE devices use.
* ngspice lowers it to 1 for a circuit with XSPICE devices unless xtrtol is set.
set xtrtol=7
tran 2n $&t_stop 0 5n

* Each cell from its write to READ_START
* A cell that moves here moves the read of its row, since the read integrates the cell's charge
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let written_at = t_written{$cell}
  meas tran cell_written find v(xcolumn.xmemory.cell{$cell}) at=$&written_at
  meas tran cell_read find v(xcolumn.xmemory.cell{$cell}) at=$&t_read_start
  let cell_move_mv = 1e3 * (cell_read - cell_written)
  echo "cell {$cell}: $&cell_written V written, moved $&cell_move_mv mV before the read"
end

* Cells at the end of the supply ramp and as the first row starts
meas tran cell_ramp_end find v(xcolumn.xmemory.cell0) at=$&t_ramp
echo "cell 0 at the end of the ramp: $&cell_ramp_end V"
foreach cell 0 8 15 16
  meas tran cell_rows find v(xcolumn.xmemory.cell{$cell}) at=$&t_rows
  echo "cell {$cell} as the first row starts: $&cell_rows V"
end

* Charge that VREF gives in the preamble, into the column, in pC
meas tran vref_preamble integ i(vvref) from=$&t_preamble to=$&t_rows
let vref_preamble_pc = -1e12 * vref_preamble
echo "vref_preamble_pc = $&vref_preamble_pc"

* Waveforms for benches/first_frame_post.py
wrdata first_frame.dat v(bus) v(signal)
eprvcd clock pixel_transfer_d row_valid_d > first_frame.vcd
.endc

.end
