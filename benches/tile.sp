tile bench: two columns write at once and read one after the other on one bus

* Reduced schedules through kit inverters, from benches/tile_stimulus.py
.include cells/column.spice
.include benches/pixel.spice
.include benches/tile_stimulus.spice

* Order the matrix with KLU
* Use KLU because Sparse 1.3 orders this matrix badly at ss, where it ran past 13 CPU-minutes against
* about 4 with KLU. At tt KLU gave the same rows to 0.01 mV in no more CPU time.
.option klu

* Step control
.include benches/step_control.spice

* Supplies and references, shared, each reference through 1 kOhm
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vvref vref_source 0 1.9
rvref vref_source vref 1k
vvout0 vout0_source 0 0.7
rvout0 vout0_source vout0 1k
vvhold vhold_source 0 2.6
rvhold vhold_source vhold 1k

* Bias currents, one for each column, from kit PMOS mirrors on the array's bias line
* A sleeping column opens its IBIAS path, where a real line's mirror saturates with no current
iline line 0 10u
xline_diode line line vdda vdda sg13_hv_pmos w=8u l=4u
xline_diode_twin line line vdda vdda sg13_hv_pmos w=8u l=4u
xline_a a_ibias line vdda vdda sg13_hv_pmos w=8u l=4u
xline_b b_ibias line vdda vdda sg13_hv_pmos w=8u l=4u

* Pixels, each with its own pattern
ra_select a_pixel_select_drive a_pixel_select 1k
ra_reset a_pixel_reset_drive a_pixel_reset 1k
ra_transfer a_pixel_transfer_drive a_pixel_transfer 1k
xpixel_a a_col a_pixel_select a_pixel_reset a_pixel_transfer a_signal vdda 0 pixel
rb_select b_pixel_select_drive b_pixel_select 1k
rb_reset b_pixel_reset_drive b_pixel_reset 1k
rb_transfer b_pixel_transfer_drive b_pixel_transfer 1k
xpixel_b b_col b_pixel_select b_pixel_reset b_pixel_transfer b_signal vdda 0 pixel

* Tiles and the bus
xtile_a a_col bus vref vout0 vhold a_ibias a_clamp a_write a_ref a_fb a_flip a_az a_oclamp a_integ a_colsel
+ a_read a_sel0 a_sel1 a_sel2 a_sel3 a_sel4 a_sel5 a_sel6 a_sel7 a_sel8 a_sel9 a_sel10 a_sel11 a_sel12 a_sel13
+ a_sel14 a_sel15 a_sel16 a_sleep a_park vdda vddd 0 column
xtile_b b_col bus vref vout0 vhold b_ibias b_clamp b_write b_ref b_fb b_flip b_az b_oclamp b_integ b_colsel
+ b_read b_sel0 b_sel1 b_sel2 b_sel3 b_sel4 b_sel5 b_sel6 b_sel7 b_sel8 b_sel9 b_sel10 b_sel11 b_sel12 b_sel13
+ b_sel14 b_sel15 b_sel16 b_sleep b_park vdda vddd 0 column
cbus bus 0 2p $ the whole bus, wire and the other columns' off colsel switches

* Start every cell at mid range, because a cell behind its open select has no DC path
.ic v(xtile_a.xmemory.cell0)=1.5 v(xtile_a.xmemory.cell1)=1.5 v(xtile_a.xmemory.cell2)=1.5 v(xtile_a.xmemory.cell3)=1.5 v(xtile_a.xmemory.cell4)=1.5 v(xtile_a.xmemory.cell5)=1.5 v(xtile_a.xmemory.cell6)=1.5 v(xtile_a.xmemory.cell7)=1.5 v(xtile_a.xmemory.cell8)=1.5 v(xtile_a.xmemory.cell9)=1.5 v(xtile_a.xmemory.cell10)=1.5 v(xtile_a.xmemory.cell11)=1.5 v(xtile_a.xmemory.cell12)=1.5 v(xtile_a.xmemory.cell13)=1.5 v(xtile_a.xmemory.cell14)=1.5 v(xtile_a.xmemory.cell15)=1.5 v(xtile_a.xmemory.cell16)=1.5
.ic v(xtile_b.xmemory.cell0)=1.5 v(xtile_b.xmemory.cell1)=1.5 v(xtile_b.xmemory.cell2)=1.5 v(xtile_b.xmemory.cell3)=1.5 v(xtile_b.xmemory.cell4)=1.5 v(xtile_b.xmemory.cell5)=1.5 v(xtile_b.xmemory.cell6)=1.5 v(xtile_b.xmemory.cell7)=1.5 v(xtile_b.xmemory.cell8)=1.5 v(xtile_b.xmemory.cell9)=1.5 v(xtile_b.xmemory.cell10)=1.5 v(xtile_b.xmemory.cell11)=1.5 v(xtile_b.xmemory.cell12)=1.5 v(xtile_b.xmemory.cell13)=1.5 v(xtile_b.xmemory.cell14)=1.5 v(xtile_b.xmemory.cell15)=1.5 v(xtile_b.xmemory.cell16)=1.5

.control
save bus vdda vout0 xtile_a.colsel_on xtile_a.colsel_off xtile_b.colsel_on xtile_b.colsel_off xtile_a.out_col
+ xtile_b.out_col xtile_b.xmemory.cell0 xtile_b.xmemory.cell1 xtile_b.xmemory.cell2 xtile_b.xmemory.cell3
+ xtile_b.xmemory.cell16
* Cap the step at 40 ns, as the offset bench does, for the quiet stretches between pulses
tran 1n $&t_stop 0 40n

* Waveforms for benches/tile_post.py
wrdata tile.dat v(bus) v(vdda) v(vout0) v(xtile_a.colsel_on) v(xtile_a.colsel_off) v(xtile_b.colsel_on)
+ v(xtile_b.colsel_off) v(xtile_a.out_col) v(xtile_b.out_col) v(xtile_b.xmemory.cell0) v(xtile_b.xmemory.cell1)
+ v(xtile_b.xmemory.cell2) v(xtile_b.xmemory.cell3) v(xtile_b.xmemory.cell16)
.endc

.end
