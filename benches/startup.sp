Column start-up, both supply orders

.include cells/column.spice
.include benches/pixel.spice

* Solver
* KLU orders the matrix alike at every corner, and gave this deck's figures to their printed
* precision in less time than Sparse 1.3
.option klu

* One column bench in reset
* analog_start and digital_start set the supply order, the later one starts at 2 us
* sleep_start and sleep_end put the column to sleep once it is ready, as the sequencer would, and
* park_end ends the park of MLINE two ticks before the wake count runs out
.subckt reset_bench vdda vddd params: analog_start=0 digital_start=2u sleep_start=1 sleep_end=1 park_end=1

* Supplies, 1 us ramps from 0
vsupply_analog vdda 0 pulse(0 {vdd} {analog_start} 1u 1u 1 2)
vsupply_digital vddd 0 pulse(0 {vddd} {digital_start} 1u 1u 1 2)

* References through 1 kOhm, ramped with VDDA
vvref vref_source 0 pulse(0 1.9 {analog_start} 1u 1u 1 2)
rvref vref_source vref 1k
vvout0 vout0_source 0 pulse(0 0.7 {analog_start} 1u 1u 1 2)
rvout0 vout0_source vout0 1k
vvhold vhold_source 0 pulse(0 2.6 {analog_start} 1u 1u 1 2)
rvhold vhold_source vhold 1k

* Bias current from a kit PMOS mirror on the array's bias line, ramped with VDDA
* The column opens its IBIAS path in sleep, where a real line's mirror saturates with no current
iline line 0 pulse(0 5u {analog_start} 1u 1u 1 2)
xline_diode line line vdda vdda sg13_hv_pmos w=8u l=4u
* Give the line 1 pF of its own wire and gates, without which the run with the OTA's inputs exchanged
* stopped on a time step at sf
cline line vdda 1p
xline_mirror ibias line vdda vdda sg13_hv_pmos w=8u l=4u

* Pixel, not selected
rselect pixel_select 0 1k
rreset pixel_reset 0 1k
rtransfer pixel_transfer 0 1k
rsignal signal 0 1k
xpixel col pixel_select pixel_reset pixel_transfer signal vdda 0 pixel

* Bus, off this column while colsel is open
cbus bus 0 2p $ estimated horizontal bus wire

* Expected bias levels
* A kit unit of each mirror, diode-connected at its design current of 1 uA, gives the level that
* nbias and pbias must reach, independently of the OTA's own bias loop
iexpected_n vdda expected_nbias pulse(0 1u {analog_start} 1u 1u 1 2)
xexpected_n expected_nbias expected_nbias 0 0 sg13_hv_nmos w=2u l=4u
iexpected_p expected_pbias 0 pulse(0 1u {analog_start} 1u 1u 1 2)
xexpected_p expected_pbias expected_pbias vdda vdda sg13_hv_pmos w=4u l=4u

* Sequencer in reset
* inverter input on vddd gives a low control, on 0 a high one that rises with vddd
xinv_clamp clamp 0 vddd 0 sg13g2_inv_1
* write opens 20 ns before sleep and park close and closes 20 ns after park opens, as the sequencer
* orders them
vwrite_control write_control 0 pwl(0 0 {sleep_start-20n} 0 {sleep_start-19n} {vddd} {park_end+20n} {vddd}
+ {park_end+21n} 0)
xinv_write write write_control vddd 0 sg13g2_inv_1
vsleep sleep 0 pwl(0 0 {sleep_start} 0 {sleep_start+1n} {vddd} {sleep_end} {vddd} {sleep_end+1n} 0)
vpark park 0 pwl(0 0 {sleep_start} 0 {sleep_start+1n} {vddd} {park_end} {vddd} {park_end+1n} 0)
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

.ends reset_bench

* Both supply orders
xanalog_first analog_first_vdda analog_first_vddd reset_bench analog_start=0 digital_start=2u
xdigital_first digital_first_vdda digital_first_vddd reset_bench analog_start=2u digital_start=0

* Wake from sleep
* Both supplies from 0, ready by about 5 us, asleep from 8 to 10 us. A long sleep lets leakage pull
* S and OUT to VSSA (0.3 V/ms at ff and 85 C), so a kit switch pulls S there during the sleep.
* Park ends 248 ticks of 20 ns after sleep, two before the wake count of 250 runs out.
xwake wake_vdda wake_vddd reset_bench analog_start=0 digital_start=0 sleep_start=8u sleep_end=10u
+ park_end=14.96u
vpull pull 0 pwl(0 0 8.1u 0 8.101u {vdd} 9.9u {vdd} 9.901u 0)
xpull xwake.xcolumn.s pull 0 0 sg13_hv_nmos w=1u l=0.45u

.control
* Timing
* the later supply starts at 2 us and reaches 90% at 2.9 us, every figure counts from there
set t_stop = 20u
let ramp_end = 2.9u
set orders = ( analog_first digital_first )
set gates = ( clamp write ref oclamp az fb flip integ colsel read sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 )

* Saved nodes
foreach order $orders
  save {$order}_vdda {$order}_vddd x{$order}.vhold x{$order}.vref
  save x{$order}.xcolumn.nbias x{$order}.xcolumn.pbias x{$order}.xcolumn.s x{$order}.xcolumn.out
  save x{$order}.expected_nbias x{$order}.expected_pbias
  foreach name $gates
    save x{$order}.xcolumn.{$name}_on x{$order}.xcolumn.{$name}_off
  end
end

save xwake.xcolumn.nbias xwake.xcolumn.pbias xwake.xcolumn.s xwake.xcolumn.out xwake.vref v.xwake.vsupply_analog#branch

* Transient from zero supplies
* the operating point at t = 0 has every source at 0, so no uic is needed
* cap the step at 50 ns, which the ramps and edges undercut anyway: the ready time is taken
* at the first point inside its bands, so the cap can lengthen it by one step and never shorten it
echo "start-up transient to $t_stop"
tran 2n $t_stop 0 50n

* Ready time of each order
foreach order $orders
  echo "order $order"
  let last = length(time) - 1
  let vdda_final = v({$order}_vdda)[last]
  let vhold_final = v(x{$order}.vhold)[last]
  let nbias_final = v(x{$order}.xcolumn.nbias)[last]
  let pbias_final = v(x{$order}.xcolumn.pbias)[last]
  let nbias_expected = v(x{$order}.expected_nbias)[last]
  let pbias_expected = v(x{$order}.expected_pbias)[last]
  let vref_final = v(x{$order}.vref)[last]
  let out_final = v(x{$order}.xcolumn.out)[last]
  let s_final = v(x{$order}.xcolumn.s)[last]
  echo "  final nbias $&nbias_final V (expected $&nbias_expected), pbias $&pbias_final V (expected $&pbias_expected)"
  echo "  final out $&out_final V, s $&s_final V, vref $&vref_final V"

* Bias within 20 mV of a kit unit at 1 uA
  let nbias_outside = abs(v(x{$order}.xcolumn.nbias) - nbias_expected) gt 20m
  let pbias_outside = abs(v(x{$order}.xcolumn.pbias) - pbias_expected) gt 20m

* OTA output and S within 20 mV of VREF
* in reset az and ref close the OTA in unity gain on VREF, so a wrong loop sign latches OUT to a rail
  let out_outside = abs(v(x{$order}.xcolumn.out) - v(x{$order}.vref)) gt 20m
  let out_outside = out_outside + (abs(v(x{$order}.xcolumn.s) - v(x{$order}.vref)) gt 20m)

  let nbias_us = (vecmax(time*nbias_outside) - ramp_end)*1e6
  let pbias_us = (vecmax(time*pbias_outside) - ramp_end)*1e6
  let out_us = (vecmax(time*out_outside) - ramp_end)*1e6
  echo "  settled after the later supply, nbias $&nbias_us us, pbias $&pbias_us us, out and s $&out_us us"
  let outside = nbias_outside + pbias_outside + out_outside

* Switch gates within 10% of their swing
* the first six are closed in reset, the rest open, sel*_off swings to VHOLD
  let band = 0.1*vdda_final
  let stuck = 0
  let slowest_last = 0
  set slowest = none
  let index = 0
  foreach name $gates
    if index lt 6
      let level_on = vdda_final
      let level_off = 0
      let band_off = band
    else
      let level_on = 0
      let level_off = vdda_final
      let band_off = band
    end
    if index ge 10
      let level_off = vhold_final
      let band_off = 0.1*vhold_final
    end
    let gate_outside = (abs(v(x{$order}.xcolumn.{$name}_on) - level_on) gt band)
    let gate_outside = gate_outside + (abs(v(x{$order}.xcolumn.{$name}_off) - level_off) gt band_off)
    let outside = outside + gate_outside
    if gate_outside[last] gt 0
      let stuck_on = v(x{$order}.xcolumn.{$name}_on)[last]
      let stuck_off = v(x{$order}.xcolumn.{$name}_off)[last]
      echo "  $name not in reset, on $&stuck_on V, off $&stuck_off V"
      let stuck = stuck + 1
    end
    let gate_last = vecmax(time*(gate_outside gt 0))
    if gate_last gt slowest_last
      let slowest_last = gate_last
      set slowest = $name
    end
    let index = index + 1
  end
  let slowest_us = (slowest_last - ramp_end)*1e6
  echo "  slowest gate $slowest, $&slowest_us us, $&stuck gates not in reset"

* First time point after the last one outside, from the later supply at 90%
* take the point after, not the last one outside, so that a coarse step never shortens the figure
  let last_outside = vecmax(time*(outside gt 0))
  let ready = (vecmin(time + (time le last_outside)) - ramp_end)*1e6
  if ready lt 0
    let ready = 0
  end
  let ready_{$order}_us = ready
end

* Wake time
* from the end of sleep until nbias and pbias are within 20 mV of their levels before the sleep, and S
* and OUT within 20 mV of VREF, at the first time point inside the bands
meas tran awake_nbias avg v(xwake.xcolumn.nbias) from=7u to=7.9u
meas tran awake_pbias avg v(xwake.xcolumn.pbias) from=7u to=7.9u
meas tran asleep_s find v(xwake.xcolumn.s) at=9.95u
echo "S at the end of the sleep $&asleep_s V"
let wake_outside = (abs(v(xwake.xcolumn.nbias) - awake_nbias) gt 20m) + (abs(v(xwake.xcolumn.pbias) - awake_pbias) gt 20m)
let wake_outside = wake_outside + (abs(v(xwake.xcolumn.s) - v(xwake.vref)) gt 20m)
let wake_outside = wake_outside + (abs(v(xwake.xcolumn.out) - v(xwake.vref)) gt 20m)
let wake_outside = wake_outside * (time ge 10u)
let wake_last = vecmax(time*(wake_outside gt 0))
if wake_last lt 10u
  echo "wake check failed: nothing left the bands after the sleep"
  quit 1
end
let wake_us = (vecmin(time + (time le wake_last)) - 10u)*1e6
echo "wake_us = $&wake_us"

* Charge of one wake
* VDDA's charge over the wake count of 5 us, IBIAS's mirror included, beside 5 us of the awake
* column's idle current, taken once the start-up has settled
meas tran wake_integral integ i(v.xwake.vsupply_analog) from=10u to=15u
meas tran awake_current avg i(v.xwake.vsupply_analog) from=4u to=7.9u
let wake_charge_pc = -1e12 * wake_integral
let awake_charge_pc = -1e12 * awake_current * 5u
echo "wake_charge_pc = $&wake_charge_pc"
echo "awake_charge_pc = $&awake_charge_pc"

* Figures
let ready_vdda_first_us = ready_analog_first_us
let ready_vddd_first_us = ready_digital_first_us
let ready_us = ready_vdda_first_us
if ready_vddd_first_us gt ready_us
  let ready_us = ready_vddd_first_us
end
echo "ready_vdda_first_us = $&ready_vdda_first_us"
echo "ready_vddd_first_us = $&ready_vddd_first_us"
echo "ready_us = $&ready_us"
.endc

.end
