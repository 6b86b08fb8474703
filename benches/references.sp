Reference and bus loads of one idle column

.include cells/column.spice
.include benches/pixel.spice

* Supplies from 0, ramped in 1 us like the start-up bench, so that no operating point is needed
* Each reference sits straight on its pin, so that its current is the pin's, and steps by 10 mV
* once the column has settled in idle.
.param step=10m
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
vvref vref 0 pwl(0 0 1u 1.9 12u 1.9 {12u+1n} {1.9+step})
vvout0 vout0 0 pwl(0 0 1u 0.7 14u 0.7 {14u+1n} {0.7+step})
vvhold vhold 0 pwl(0 0 1u 2.6 16u 2.6 {16u+1n} {2.6+step})
vbus bus 0 pwl(0 0 1u 1.5 18u 1.5 {18u+1n} {1.5+step})
ibias vdda ibias pwl(0 0 1u 5u)

* Pixel, not selected
rselect pixel_select 0 1k
rreset pixel_reset 0 1k
rtransfer pixel_transfer 0 1k
rsignal signal 0 1k
xpixel col pixel_select pixel_reset pixel_transfer signal vdda 0 pixel

* Sequencer in idle
* inverter input on 0 gives a closed switch, on vddd an open one
xinv_clamp clamp 0 vddd 0 sg13g2_inv_1
xinv_write write 0 vddd 0 sg13g2_inv_1
xinv_ref ref 0 vddd 0 sg13g2_inv_1
xinv_fb fb 0 vddd 0 sg13g2_inv_1
xinv_flip flip vddd vddd 0 sg13g2_inv_1
xinv_az az 0 vddd 0 sg13g2_inv_1
xinv_oclamp oclamp 0 vddd 0 sg13g2_inv_1
xinv_integ integ vddd vddd 0 sg13g2_inv_1
xinv_colsel colsel vddd vddd 0 sg13g2_inv_1
xinv_read read vddd vddd 0 sg13g2_inv_1
xinv_sel0 sel0 vddd vddd 0 sg13g2_inv_1
xinv_sel1 sel1 vddd vddd 0 sg13g2_inv_1
xinv_sel2 sel2 vddd vddd 0 sg13g2_inv_1
xinv_sel3 sel3 vddd vddd 0 sg13g2_inv_1
xinv_sel4 sel4 vddd vddd 0 sg13g2_inv_1
xinv_sel5 sel5 vddd vddd 0 sg13g2_inv_1
xinv_sel6 sel6 vddd vddd 0 sg13g2_inv_1
xinv_sel7 sel7 vddd vddd 0 sg13g2_inv_1
xinv_sel8 sel8 vddd vddd 0 sg13g2_inv_1
xinv_sel9 sel9 vddd vddd 0 sg13g2_inv_1
xinv_sel10 sel10 vddd vddd 0 sg13g2_inv_1
xinv_sel11 sel11 vddd vddd 0 sg13g2_inv_1
xinv_sel12 sel12 vddd vddd 0 sg13g2_inv_1
xinv_sel13 sel13 vddd vddd 0 sg13g2_inv_1
xinv_sel14 sel14 vddd vddd 0 sg13g2_inv_1
xinv_sel15 sel15 vddd vddd 0 sg13g2_inv_1
xinv_sel16 sel16 vddd vddd 0 sg13g2_inv_1

* Column
xcolumn col bus vref vout0 vhold ibias clamp write ref fb flip az oclamp integ colsel read
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 0 0
+ vdda vddd 0 column

.control
save vdda#branch vddd#branch vvref#branch vvout0#branch vvhold#branch vbus#branch
tran 2n 20u 0 20n uic

* DC current of each pin in idle, into the column, in uA
foreach source vdda vddd vvref vvout0 vvhold vbus
  meas tran idle_{$source} avg i($source) from=10u to=11.5u
  let idle = -1e6 * idle_{$source}
  echo "idle_{$source}_ua = $&idle"
end

* Load capacitance of each pin, C = Q / 10 mV over 1.5 us after its step, less the new DC current
* BUS's figure is the load that one idle column, its colsel open, adds to a shared bus
let start = 12u
foreach source vvref vvout0 vvhold vbus
  let end = start + 1.5u
  let late = end - 0.2u
  meas tran charge_{$source} integ i($source) from=$&start to=$&end
  meas tran late_{$source} avg i($source) from=$&late to=$&end
  let load = -1e15 * (charge_{$source} - late_{$source} * 1.5u) / 10m
  echo "load_{$source}_ff = $&load"
  let start = start + 2u
end
.endc

.end
