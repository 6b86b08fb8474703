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

* IBIAS from a kit PMOS mirror on the array's bias line
* The column opens its IBIAS path in sleep, so the mirror's output must saturate with no current, as a
* real line's would. The line has a supply of its own and the pin a meter, so that VDDA's current is
* the column's alone.
vline line_supply 0 pwl(0 0 1u {vdd})
iline line 0 pwl(0 0 1u 5u)
xline_diode line line line_supply line_supply sg13_hv_pmos w=8u l=4u
xline_mirror ibias_meter line line_supply line_supply sg13_hv_pmos w=8u l=4u
vibias ibias_meter ibias 0

* Pixel, not selected
rselect pixel_select 0 1k
rreset pixel_reset 0 1k
rtransfer pixel_transfer 0 1k
rsignal signal 0 1k
xpixel col pixel_select pixel_reset pixel_transfer signal vdda 0 pixel

* Sequencer in idle
* inverter input on 0 gives a closed switch, on vddd an open one
xinv_clamp clamp 0 vddd 0 sg13g2_inv_1

* Sleep after the idle figures
* write opens at 20 us, park and sleep close a tick later, as the sequencer orders them
vwrite write_control 0 pwl(0 0 20u 0 20.001u {vddd})
xinv_write write write_control vddd 0 sg13g2_inv_1
vsleep sleep 0 pwl(0 0 20.02u 0 20.021u {vddd})
vpark park 0 pwl(0 0 20.02u 0 20.021u {vddd})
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
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sleep park
+ vdda vddd 0 column

.control
save vdda#branch vddd#branch vvref#branch vvout0#branch vvhold#branch vbus#branch vibias#branch
tran 2n 26u 0 20n uic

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

* Standby current
* Sum the magnitudes of the pins that an array's drivers feed, IBIAS's mirror included, over the
* last 2 us of a 6 us sleep. The floating nodes still settle then, so the figure overstates the
* leakage: on the schematic, a run to 46 us gave 0.92 nA at tt and 8.7 nA at ff from 42 to 46 us,
* against 4.4 and 12.0 nA here. The short run keeps the bench's CPU time down.
let standby = 0
foreach source vdda vvref vvout0 vvhold vibias
  meas tran asleep_{$source} avg i($source) from=24u to=26u
  let asleep = -1e6 * asleep_{$source}
  echo "asleep_{$source}_ua = $&asleep"
  let standby = standby + abs(asleep)
end
echo "standby_ua = $&standby"

* VDDD's current, printed beside it
meas tran asleep_vddd avg i(vddd) from=24u to=26u
let asleep = -1e6 * asleep_vddd
echo "asleep_vddd_ua = $&asleep"
.endc

.end
