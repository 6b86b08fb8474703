column bench: write and read a scrambled pattern through the whole column

.include cells/column.spice
.include benches/pixel.spice
.include benches/column_pattern.spice

* Solver
* Use KLU, because Sparse 1.3 ordered this matrix at ss and 0 C with 4.6 times the fill-in of tt and
* spent eight times as long factoring it
.option klu

* Step control
.include benches/step_control.spice

* Supplies and references, each reference through 1 kOhm
vdda vdda 0 {vdd}
vddd_column vddd_column 0 {vddd}
vddd_logic vddd 0 {vddd}
* An array's shared driver shows each column its impedance times the number of columns
.param vref_impedance=1k vout0_impedance=1k vout0_level=0.7
vvref vref_source 0 1.9
rvref vref_source vref {vref_impedance}
vvout0 vout0_source 0 {vout0_level}
.csparam vout0_setting={vout0_level}
rvout0 vout0_source vout0 {vout0_impedance}
vvhold vhold_source 0 2.6
rvhold vhold_source vhold 1k

* IBIAS from a kit PMOS mirror on the array's bias line
* The column opens its IBIAS path in sleep, where a real line's mirror saturates with no current.
* The line has a supply of its own, so that VDDA's current is the column's.
vline line_supply 0 {vdd}
iline line 0 5u
xline_diode line line line_supply line_supply sg13_hv_pmos w=8u l=4u
xline_mirror ibias_meter line line_supply line_supply sg13_hv_pmos w=8u l=4u
vibias ibias_meter ibias 0

* Sequencer pins
* Start with no pixel selected, so COL sits at 0 V before the frame
* FRAME_START, READ_START, BIN and STANDBY come from benches/column_pattern.spice
vreset_n reset_n_drive 0 pwl(0 0 100n 0 101n {vddd})
vsuppress suppress_drive 0 {vddd}
ainputs [reset_n_drive bin_drive suppress_drive frame_start_drive read_start_drive standby_drive]
+ [reset_n bin suppress frame_start read_start standby] input_model
.model input_model adc_bridge in_low={vddd/2} in_high={vddd/2}

* Clock, 50 MHz, rising edges at 15 ns and every 20 ns after
* Keep every edge a quarter period off the sequencer's 10 ns time grid. The Icarus shim rounds each
* input's time down to that grid, so an edge right on a grid line lands a step early or on time at
* random, and a rising edge that lands in the step of the falling edge before it is lost.
aclock 0 clock clock_model
.model clock_model d_osc cntl_array=[-1 1] freq_array=[50meg 50meg] init_phase=-90

* Sequencer, compiled from rtl/sequencer.sv
* Take the switch outputs inverted, so the kit inverters below restore them
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
asequencer [clock reset_n bin suppress frame_start read_start standby] [ ~clamp_d ~write_d ~ref_d ~fb_d
+ ~flip_d ~az_d ~oclamp_d ~integ_d ~read_d ~colsel_d ~sel16_d ~sel15_d ~sel14_d ~sel13_d ~sel12_d ~sel11_d
+ ~sel10_d ~sel9_d ~sel8_d ~sel7_d ~sel6_d ~sel5_d ~sel4_d ~sel3_d ~sel2_d ~sel1_d ~sel0_d
+ pixel_select_d pixel_reset_d pixel_transfer_d row_valid_d read_done_d ~sleep_d ~park_d ] sequencer_model

* Logic levels at VDDD, then kit inverters into the column
* Hold clamp, write, ref, fb, az and oclamp closed while RST_N is low, as the sequencer's reset does.
* d_cosim gives 0 on every output until Icarus first runs, at the first time step, so at the
* operating point every switch would be open and S, P, OUT, G and MLINE would float.
areset_clamp [clamp_d reset_n] clamp_reset reset_model
areset_write [write_d reset_n] write_reset reset_model
areset_ref [ref_d reset_n] ref_reset reset_model
areset_fb [fb_d reset_n] fb_reset reset_model
areset_az [az_d reset_n] az_reset reset_model
areset_oclamp [oclamp_d reset_n] oclamp_reset reset_model
.model reset_model d_and rise_delay=1p fall_delay=1p
aswitches [ clamp_reset write_reset ref_reset fb_reset flip_d az_reset oclamp_reset integ_d colsel_d read_d
+ sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d sel8_d sel9_d sel10_d sel11_d sel12_d
+ sel13_d sel14_d sel15_d sel16_d sleep_d park_d ] [ clamp_n write_n ref_n fb_n flip_n az_n oclamp_n integ_n
+ colsel_n read_n sel0_n sel1_n sel2_n sel3_n sel4_n sel5_n sel6_n sel7_n sel8_n sel9_n sel10_n sel11_n sel12_n
+ sel13_n sel14_n sel15_n sel16_n sleep_n park_n ] logic_model
.model logic_model dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
xinv_clamp clamp clamp_n vddd 0 sg13g2_inv_1
xinv_write write write_n vddd 0 sg13g2_inv_1
xinv_ref ref ref_n vddd 0 sg13g2_inv_1
xinv_fb fb fb_n vddd 0 sg13g2_inv_1
xinv_flip flip flip_n vddd 0 sg13g2_inv_1
xinv_az az az_n vddd 0 sg13g2_inv_1
xinv_oclamp oclamp oclamp_n vddd 0 sg13g2_inv_1
xinv_integ integ integ_n vddd 0 sg13g2_inv_1
xinv_colsel colsel colsel_n vddd 0 sg13g2_inv_1
xinv_read read read_n vddd 0 sg13g2_inv_1
xinv_sel0 sel0 sel0_n vddd 0 sg13g2_inv_1
xinv_sel1 sel1 sel1_n vddd 0 sg13g2_inv_1
xinv_sel2 sel2 sel2_n vddd 0 sg13g2_inv_1
xinv_sel3 sel3 sel3_n vddd 0 sg13g2_inv_1
xinv_sel4 sel4 sel4_n vddd 0 sg13g2_inv_1
xinv_sel5 sel5 sel5_n vddd 0 sg13g2_inv_1
xinv_sel6 sel6 sel6_n vddd 0 sg13g2_inv_1
xinv_sel7 sel7 sel7_n vddd 0 sg13g2_inv_1
xinv_sel8 sel8 sel8_n vddd 0 sg13g2_inv_1
xinv_sel9 sel9 sel9_n vddd 0 sg13g2_inv_1
xinv_sel10 sel10 sel10_n vddd 0 sg13g2_inv_1
xinv_sel11 sel11 sel11_n vddd 0 sg13g2_inv_1
xinv_sel12 sel12 sel12_n vddd 0 sg13g2_inv_1
xinv_sel13 sel13 sel13_n vddd 0 sg13g2_inv_1
xinv_sel14 sel14 sel14_n vddd 0 sg13g2_inv_1
xinv_sel15 sel15 sel15_n vddd 0 sg13g2_inv_1
xinv_sel16 sel16 sel16_n vddd 0 sg13g2_inv_1
xinv_sleep sleep sleep_n vddd 0 sg13g2_inv_1
xinv_park park park_n vddd 0 sg13g2_inv_1

* Long sleep
* Leakage pulls S, OUT, X and Y, which float together in sleep, to VSSA at about 0.3 V/ms at ff and
* 85 C. The bench's sleeps last about 1 us, so a kit switch pulls S there while the column sleeps.
xpull xcolumn.s sleep 0 0 sg13_hv_nmos w=4u l=0.45u

* Pixel row drive, reset above VDDA
apixel [pixel_select_d pixel_transfer_d] [pixel_select_drive pixel_transfer_drive] pixel_model
.model pixel_model dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
apixel_reset [pixel_reset_d] [pixel_reset_drive] pixel_reset_model
.model pixel_reset_model dac_bridge out_low=0 out_high={vdd+1.2} t_rise=2n t_fall=2n
rselect pixel_select_drive pixel_select 1k
rreset pixel_reset_drive pixel_reset 1k
rtransfer pixel_transfer_drive pixel_transfer 1k
rsignal signal_source signal 1k
xpixel col pixel_select pixel_reset pixel_transfer signal vdda 0 pixel
arow_valid [row_valid_d] [row_valid] logic_model

* Column and its bus
xcolumn col bus vref vout0 vhold ibias clamp write ref fb flip az oclamp integ colsel read sel0 sel1 sel2
+ sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sleep park vdda vddd_column 0
+ column
cbus bus 0 2p $ horizontal bus wire

* Previous column on the bus
* A real bus holds the last row of the column read before this one when colsel closes, at most
* 2.4 V for a binned full-scale row. Hold the bus there through a kit switch that opens before
* READ_START, as the previous column's colsel would.
vprevious previous_source 0 2.4
rprevious previous_source previous 1k
vprevious_on previous_on 0 pwl(0 {vdd} {t_previous_release} {vdd} {t_previous_release+1n} 0)
vprevious_off previous_off 0 pwl(0 0 {t_previous_release} 0 {t_previous_release+1n} {vdd})
xprevious_n bus previous_on previous 0 sg13_hv_nmos w=12u l=0.45u
xprevious_p bus previous_off previous vdda sg13_hv_pmos w=32u l=0.45u

* Start every cell at mid range, because a cell behind its open select has no DC path
* Start the pixel's FD at its reset level and its photogate empty, since both float until the frame
.ic v(xpixel.fd)={vdd} v(xpixel.photogate)=0
.ic v(xcolumn.xmemory.cell0)=1.5 v(xcolumn.xmemory.cell1)=1.5 v(xcolumn.xmemory.cell2)=1.5 v(xcolumn.xmemory.cell3)=1.5 v(xcolumn.xmemory.cell4)=1.5 v(xcolumn.xmemory.cell5)=1.5 v(xcolumn.xmemory.cell6)=1.5 v(xcolumn.xmemory.cell7)=1.5 v(xcolumn.xmemory.cell8)=1.5 v(xcolumn.xmemory.cell9)=1.5 v(xcolumn.xmemory.cell10)=1.5 v(xcolumn.xmemory.cell11)=1.5 v(xcolumn.xmemory.cell12)=1.5 v(xcolumn.xmemory.cell13)=1.5 v(xcolumn.xmemory.cell14)=1.5 v(xcolumn.xmemory.cell15)=1.5 v(xcolumn.xmemory.cell16)=1.5

.control
save bus row_valid pixel_transfer pixel_select az signal integ park vibias#branch xcolumn.s sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10
+ sel11 sel12 sel13 sel14 sel15 col xcolumn.xbuffer.g vdda vddd_column vdda#branch vddd_column#branch vvref#branch vvout0#branch vvhold#branch
* Cap the step at 5 ns, not at the 2 ns print step, which takes a third more time points for the same figures
tran 2n $&t_stop 0 5n

* Power of every supply and reference, awake
* Average over the time that park is open, so the figure stays the power of an awake column over its
* frame and read. Park closes with sleep and opens two ticks before the wake count ends, so both
* sleeps and both wakes, with their bias still coming up, stay out of the average. IBIAS counts at
* VDDA, as an array's bias line feeds it from there, and flows into the column through vibias, so
* its current counts with the opposite sign of a supply's.
let awake = v(park) lt 0.5 * v(vddd_column)
let supplies = -1e6 * (i(vdda) * v(vdda) - i(vibias) * v(vdda) + i(vddd_column) * v(vddd_column))
let references = -1e6 * (i(vvref) * 1.9 + i(vvout0) * vout0_setting + i(vvhold) * 2.6)
let awake_power = (supplies + references) * awake
meas tran awake_energy integ awake_power
meas tran awake_time integ awake
let power = awake_energy / awake_time
let awake_us = awake_time * 1e6
echo "awake_us = $&awake_us"
echo "power_uw = $&power"

* Charge of each reference and supply in the events that an array's drivers must deliver
* The frame end lasts the sequencer's SETTLE wait, the suppression runs from OPEN to the end of S3,
* and the row reset is the one after the full-scale row. Charge flows into the column, in pC.
let t_settle_end = t_frame_end + 0.8u
foreach source vvref vvout0 vvhold vdda
  meas tran {$source}_frame_end integ i($source) from=$&t_frame_end to=$&t_settle_end
  meas tran {$source}_suppression integ i($source) from=$&t_read_open to=$&t_suppress_end
  meas tran {$source}_row_reset integ i($source) from=$&t_bright_reset to=$&t_bright_reset_end
  let charge_frame_end = -1e12 * {$source}_frame_end
  let charge_suppression = -1e12 * {$source}_suppression
  let charge_row_reset = -1e12 * {$source}_row_reset
  echo "charge_{$source}_frame_end_pc = $&charge_frame_end"
  echo "charge_{$source}_suppression_pc = $&charge_suppression"
  echo "charge_{$source}_row_reset_pc = $&charge_row_reset"
end

* S at the end of each sleep, which the pull switch must bring to VSSA
meas tran frame_sleep_s find v(xcolumn.s) at=$&t_frame_start
meas tran read_sleep_s find v(xcolumn.s) at=$&t_read_start
echo "frame_sleep_s_v = $&frame_sleep_s"
echo "read_sleep_s_v = $&read_sleep_s"

* Lowest G, in the saturated row too
meas tran g_min min v(xcolumn.xbuffer.g) from=$&t_frame_rows to=$&t_frame_end
echo "g_min_v = $&g_min"

* Waveforms for benches/column_post.py
let select = v(sel0) + v(sel1) + v(sel2) + v(sel3) + v(sel4) + v(sel5) + v(sel6) + v(sel7) + v(sel8) + v(sel9) + v(sel10) + v(sel11) + v(sel12) + v(sel13) + v(sel14) + v(sel15)
wrdata column.dat v(bus) v(row_valid) v(pixel_transfer) v(signal) v(integ) select v(pixel_select) v(az)

* Clock and sequencer outputs at their own event times, for the row lengths and the measuring windows
* Switch outputs are inverted here, so each _d node is high while its switch is open
eprvcd clock pixel_select_d pixel_transfer_d row_valid_d az_d integ_d colsel_d sel0_d sel1_d sel2_d sel3_d sel4_d
+ sel5_d sel6_d sel7_d sel8_d sel9_d sel10_d sel11_d sel12_d sel13_d sel14_d sel15_d > column.vcd
.endc

.end
