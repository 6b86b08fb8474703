binning bench: two binned pairs at two pixel steps

* Reduced deck: buffer, memory, integrator and the shifters that toggle
.include benches/pixel.spice
.include benches/binning_stimulus.spice

* Solver
* KLU orders the matrix alike at every corner, and gave this deck's figures to their printed
* precision in less time than Sparse 1.3
.option klu

* Step control
.include benches/step_control.spice

* Pixel steps of the two pairs
.param signal_low=0.1
.param signal_high=1.0

* Supplies and references, each through 1 kOhm
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vvref vref_source 0 1.9
rvref vref_source vref 1k
vvout0 vout0_source 0 0.7
rvout0 vout0_source vout0 1k
vvhold vhold_source 0 2.6
rvhold vhold_source vhold 1k
ibias vdda ibias 5u

* Pixel
rselect pixel_select_drive pixel_select 1k
rreset pixel_reset_drive pixel_reset 1k
rtransfer pixel_transfer_drive pixel_transfer 1k
xpixel col pixel_select pixel_reset pixel_transfer signal vdda 0 pixel

* Column blocks
xbuffer col mline clamp_on clamp_off write_on write_off 0 vdda vref nbias pbias vdda 0 column_buffer
xmemory mline sel0_on sel1_on sel2_on sel3_on idle_on idle_on idle_on idle_on idle_on idle_on idle_on
+ idle_on idle_on idle_on idle_on idle_on sel16_on
+ sel0_off sel1_off sel2_off sel3_off vhold vhold vhold vhold vhold vhold vhold vhold vhold vhold vhold vhold
+ sel16_off vdda 0 memory_column
vidle idle_on 0 0
xintegrator s s p out out_col bus mline vref vout0 ibias nbias pbias ref_on ref_off fb_on fb_off flip_on
+ flip_off az_on az_off oclamp_on oclamp_off integ_on integ_off colsel_on colsel_off read_on read_off 0 vdda vdda 0
+ integrator
cbus bus 0 2p $ horizontal bus wire

* Kit inverters and level shifters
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
xinv_sel16 sel16 sel16_n vddd 0 sg13g2_inv_1
xshift_clamp clamp clamp_on clamp_off vddd vdda vdda 0 level_shifter
xshift_write write write_on write_off vddd vdda vdda 0 level_shifter
xshift_ref ref ref_on ref_off vddd vdda vdda 0 level_shifter
xshift_fb fb fb_on fb_off vddd vdda vdda 0 level_shifter
xshift_flip flip flip_on flip_off vddd vdda vdda 0 level_shifter
xshift_az az az_on az_off vddd vdda vdda 0 level_shifter
xshift_oclamp oclamp oclamp_on oclamp_off vddd vdda vdda 0 level_shifter
xshift_integ integ integ_on integ_off vddd vdda vdda 0 level_shifter
xshift_colsel colsel colsel_on colsel_off vddd vdda vdda 0 level_shifter
xshift_read read read_on read_off vddd vdda vdda 0 level_shifter
xshift_sel0 sel0 sel0_on sel0_off vddd vdda vhold 0 level_shifter
xshift_sel1 sel1 sel1_on sel1_off vddd vdda vhold 0 level_shifter
xshift_sel2 sel2 sel2_on sel2_off vddd vdda vhold 0 level_shifter
xshift_sel3 sel3 sel3_on sel3_off vddd vdda vhold 0 level_shifter
xshift_sel16 sel16 sel16_on sel16_off vddd vdda vhold 0 level_shifter

* Start every cell at mid range, because a cell behind its open select has no DC path
.ic v(xmemory.cell0)=1.5 v(xmemory.cell1)=1.5 v(xmemory.cell2)=1.5 v(xmemory.cell3)=1.5 v(xmemory.cell4)=1.5 v(xmemory.cell5)=1.5 v(xmemory.cell6)=1.5 v(xmemory.cell7)=1.5 v(xmemory.cell8)=1.5 v(xmemory.cell9)=1.5 v(xmemory.cell10)=1.5 v(xmemory.cell11)=1.5 v(xmemory.cell12)=1.5 v(xmemory.cell13)=1.5 v(xmemory.cell14)=1.5 v(xmemory.cell15)=1.5 v(xmemory.cell16)=1.5

.control
save bus vout0 xmemory.cell0 xmemory.cell1 xmemory.cell2 xmemory.cell3 xmemory.cell16
tran 1n $&t_stop

* Stored levels, before the read
let t_stored = t_low_select0 - 100e-9
meas tran cell0 find v(xmemory.cell0) at=$&t_stored
meas tran cell1 find v(xmemory.cell1) at=$&t_stored
meas tran cell2 find v(xmemory.cell2) at=$&t_stored
meas tran cell3 find v(xmemory.cell3) at=$&t_stored

* Binned outputs
meas tran low_out avg v(bus) from=$&t_low_valid to=$&t_low_end
meas tran high_out avg v(bus) from=$&t_high_valid to=$&t_high_end

* Gain against the mean step of one cell
let gain = 2 * (high_out - low_out) / ((cell0 + cell1) - (cell2 + cell3))
let fullscale = high_out
echo "gain = $&gain"
echo "fullscale_out_v = $&fullscale"

* Second cell settling, from its select to 1 mV of the value a tick before its release
let t_end = t_high_release3 - 20e-9
meas tran final find v(bus) at=$&t_end
let outside = (time gt t_high_select3) * (time lt t_end) * (abs(v(bus) - final) gt 1e-3)
let settled = vecmax(outside * time)
let settle = 1e9 * (settled - t_high_select3)
echo "settle_ns = $&settle"
.endc

.end
