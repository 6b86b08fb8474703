Reference and bus loads of one idle column

.include cells/column.spice
.include benches/pixel.spice

* Supplies, and each reference straight on its pin so that its AC current is the pin's
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vvref vref 0 dc 1.9 ac 0
vvout0 vout0 0 dc 0.7 ac 0
vvhold vhold 0 dc 2.6 ac 0
vbus bus 0 dc 1.5 ac 0
ibias vdda ibias 5u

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
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16
+ vdda vddd 0 column

* Start the held cells at mid range, since each sits behind an open select
.nodeset v(xcolumn.xmemory.cell0)=1.5 v(xcolumn.xmemory.cell1)=1.5 v(xcolumn.xmemory.cell2)=1.5
+ v(xcolumn.xmemory.cell3)=1.5 v(xcolumn.xmemory.cell4)=1.5 v(xcolumn.xmemory.cell5)=1.5
+ v(xcolumn.xmemory.cell6)=1.5 v(xcolumn.xmemory.cell7)=1.5 v(xcolumn.xmemory.cell8)=1.5
+ v(xcolumn.xmemory.cell9)=1.5 v(xcolumn.xmemory.cell10)=1.5 v(xcolumn.xmemory.cell11)=1.5
+ v(xcolumn.xmemory.cell12)=1.5 v(xcolumn.xmemory.cell13)=1.5 v(xcolumn.xmemory.cell14)=1.5
+ v(xcolumn.xmemory.cell15)=1.5 v(xcolumn.xmemory.cell16)=1.5

.control
* DC current of each pin in idle, into the column, in uA
op
let idle_vdda = -1e6 * i(vdda)
let idle_vddd = -1e6 * i(vddd)
let idle_vref = -1e6 * i(vvref)
let idle_vout0 = -1e6 * i(vvout0)
let idle_vhold = -1e6 * i(vvhold)
let idle_bus = -1e6 * i(vbus)
echo "idle_vdda_ua = $&idle_vdda"
echo "idle_vddd_ua = $&idle_vddd"
echo "idle_vref_ua = $&idle_vref"
echo "idle_vout0_ua = $&idle_vout0"
echo "idle_vhold_ua = $&idle_vhold"
echo "idle_bus_ua = $&idle_bus"

* Load capacitance of each pin at 1 MHz, C = Im(I) / (2 pi f), in fF
* BUS's figure is the load that one idle column, its colsel open, adds to a shared bus
foreach source vvref vvout0 vvhold vbus
  alter $source acmag=1
  ac lin 1 1meg 1meg
  let load = -1e15 * imag(i($source)) / (2 * pi * 1e6)
  echo "load_{$source}_ff = $&load"
  alter $source acmag=0
end
.endc

.end
