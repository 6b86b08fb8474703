* Frame-memory column

.subckt column col bus vref vout0 vhold ibias clamp write ref fb flip az oclamp integ colsel read sel0 sel1
+ sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sleep park vdda vddd vssa

* Buffer and memory
xbuffer col mline clamp_on clamp_off write_on write_off park_on park_off vref nbias pbias vdda vssa column_buffer
xmemory mline sel0_on sel1_on sel2_on sel3_on sel4_on sel5_on sel6_on sel7_on sel8_on sel9_on
+ sel10_on sel11_on sel12_on sel13_on sel14_on sel15_on sel16_on sel0_off sel1_off sel2_off sel3_off
+ sel4_off sel5_off sel6_off sel7_off sel8_off sel9_off sel10_off sel11_off sel12_off sel13_off
+ sel14_off sel15_off sel16_off vdda vssa memory_column

* Integrator
* tie the OTA's inverting input to S here, outside the drawn cell
xintegrator s s p out out_col bus mline vref vout0 ibias nbias pbias ref_on ref_off fb_on fb_off flip_on
+ flip_off az_on az_off oclamp_on oclamp_off integ_on integ_off colsel_on colsel_off read_on read_off sleep_on
+ sleep_off vdda vssa integrator

* Switch level shifters
xshift_clamp clamp clamp_on clamp_off vddd vdda vdda vssa level_shifter
xshift_write write write_on write_off vddd vdda vdda vssa level_shifter
xshift_ref ref ref_on ref_off vddd vdda vdda vssa level_shifter
xshift_fb fb fb_on fb_off vddd vdda vdda vssa level_shifter
xshift_flip flip flip_on flip_off vddd vdda vdda vssa level_shifter
xshift_az az az_on az_off vddd vdda vdda vssa level_shifter
xshift_oclamp oclamp oclamp_on oclamp_off vddd vdda vdda vssa level_shifter
xshift_integ integ integ_on integ_off vddd vdda vdda vssa level_shifter
xshift_colsel colsel colsel_on colsel_off vddd vdda vdda vssa level_shifter
xshift_read read read_on read_off vddd vdda vdda vssa level_shifter

* Standby shifters
xshift_sleep sleep sleep_on sleep_off vddd vdda vdda vssa level_shifter
xshift_park park park_on park_off vddd vdda vdda vssa level_shifter

* Memory select shifters, complement off at VHOLD
xshift_sel0 sel0 sel0_on sel0_off vddd vdda vhold vssa level_shifter
xshift_sel1 sel1 sel1_on sel1_off vddd vdda vhold vssa level_shifter
xshift_sel2 sel2 sel2_on sel2_off vddd vdda vhold vssa level_shifter
xshift_sel3 sel3 sel3_on sel3_off vddd vdda vhold vssa level_shifter
xshift_sel4 sel4 sel4_on sel4_off vddd vdda vhold vssa level_shifter
xshift_sel5 sel5 sel5_on sel5_off vddd vdda vhold vssa level_shifter
xshift_sel6 sel6 sel6_on sel6_off vddd vdda vhold vssa level_shifter
xshift_sel7 sel7 sel7_on sel7_off vddd vdda vhold vssa level_shifter
xshift_sel8 sel8 sel8_on sel8_off vddd vdda vhold vssa level_shifter
xshift_sel9 sel9 sel9_on sel9_off vddd vdda vhold vssa level_shifter
xshift_sel10 sel10 sel10_on sel10_off vddd vdda vhold vssa level_shifter
xshift_sel11 sel11 sel11_on sel11_off vddd vdda vhold vssa level_shifter
xshift_sel12 sel12 sel12_on sel12_off vddd vdda vhold vssa level_shifter
xshift_sel13 sel13 sel13_on sel13_off vddd vdda vhold vssa level_shifter
xshift_sel14 sel14 sel14_on sel14_off vddd vdda vhold vssa level_shifter
xshift_sel15 sel15 sel15_on sel15_off vddd vdda vhold vssa level_shifter
xshift_sel16 sel16 sel16_on sel16_off vddd vdda vhold vssa level_shifter

* Wire loads between the drawn blocks and from the shifters
* The blocks draw their own wires, which their extracted netlists hold. These stand for the
* wires of the strip (layout/column.py) at 0.12 fF/um of 0.5 um Metal2, and for the shifter bank,
* which stands beside the strip with each shifter at its pin's height, about 25 um from its pin.
cw_mline mline vssa 26.5f $ 221 um, buffer to the memory's MLINE and the memory to the integrator
cw_nbias nbias vssa 57f $ 476 um, the integrator's bias down the strip to the buffer
cw_pbias pbias vssa 53f $ 440 um, the same for pbias
* gate lines, 25 um from each shifter to its pin
cw_clamp_on clamp_on vssa 3f
cw_clamp_off clamp_off vssa 3f
cw_write_on write_on vssa 3f
cw_write_off write_off vssa 3f
cw_ref_on ref_on vssa 3f
cw_ref_off ref_off vssa 3f
cw_fb_on fb_on vssa 3f
cw_fb_off fb_off vssa 3f
cw_flip_on flip_on vssa 3f
cw_flip_off flip_off vssa 3f
cw_az_on az_on vssa 3f
cw_az_off az_off vssa 3f
cw_oclamp_on oclamp_on vssa 3f
cw_oclamp_off oclamp_off vssa 3f
cw_integ_on integ_on vssa 3f
cw_integ_off integ_off vssa 3f
cw_colsel_on colsel_on vssa 3f
cw_colsel_off colsel_off vssa 3f
cw_read_on read_on vssa 3f
cw_read_off read_off vssa 3f
cw_sleep_on sleep_on vssa 3f
cw_sleep_off sleep_off vssa 3f
cw_park_on park_on vssa 3f
cw_park_off park_off vssa 3f
cw_sel0_on sel0_on vssa 3f
cw_sel0_off sel0_off vssa 3f
cw_sel1_on sel1_on vssa 3f
cw_sel1_off sel1_off vssa 3f
cw_sel2_on sel2_on vssa 3f
cw_sel2_off sel2_off vssa 3f
cw_sel3_on sel3_on vssa 3f
cw_sel3_off sel3_off vssa 3f
cw_sel4_on sel4_on vssa 3f
cw_sel4_off sel4_off vssa 3f
cw_sel5_on sel5_on vssa 3f
cw_sel5_off sel5_off vssa 3f
cw_sel6_on sel6_on vssa 3f
cw_sel6_off sel6_off vssa 3f
cw_sel7_on sel7_on vssa 3f
cw_sel7_off sel7_off vssa 3f
cw_sel8_on sel8_on vssa 3f
cw_sel8_off sel8_off vssa 3f
cw_sel9_on sel9_on vssa 3f
cw_sel9_off sel9_off vssa 3f
cw_sel10_on sel10_on vssa 3f
cw_sel10_off sel10_off vssa 3f
cw_sel11_on sel11_on vssa 3f
cw_sel11_off sel11_off vssa 3f
cw_sel12_on sel12_on vssa 3f
cw_sel12_off sel12_off vssa 3f
cw_sel13_on sel13_on vssa 3f
cw_sel13_off sel13_off vssa 3f
cw_sel14_on sel14_on vssa 3f
cw_sel14_off sel14_off vssa 3f
cw_sel15_on sel15_on vssa 3f
cw_sel15_off sel15_off vssa 3f
cw_sel16_on sel16_on vssa 3f
cw_sel16_off sel16_off vssa 3f

.ends column
