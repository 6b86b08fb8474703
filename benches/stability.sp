Integrator loop stability by double injection

* switch states, 1 closed and 0 open, set again for each phase below
.param on_ref=0 on_fb=0 on_flip=1 on_az=1 on_oclamp=1 on_integ=0 on_colsel=1 on_read=1 on_select=0
* dc level of OUT above S
.param shift=0
* injection amplitudes, one at a time
.param inject_v=1 inject_i=0

* supplies and references
vsupply vdda 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias dc 5u
vref_source vref_source 0 1.9
xvref_res vref_source vref 0 rppd w=1u l=3.6u
vout0_source vout0_source 0 0.7
xvout0_res vout0_source vout0 0 rppd w=1u l=3.6u

* switch gates, static levels through 1 kOhm
vref_g ref_g 0 {on_ref*vdd}
xref_g ref_g ref 0 rppd w=1u l=3.6u
vref_gb ref_gb 0 {(1-on_ref)*vdd}
xref_gb ref_gb ref_b 0 rppd w=1u l=3.6u
vfb_g fb_g 0 {on_fb*vdd}
xfb_g fb_g fb 0 rppd w=1u l=3.6u
vfb_gb fb_gb 0 {(1-on_fb)*vdd}
xfb_gb fb_gb fb_b 0 rppd w=1u l=3.6u
vflip_g flip_g 0 {on_flip*vdd}
xflip_g flip_g flip 0 rppd w=1u l=3.6u
vflip_gb flip_gb 0 {(1-on_flip)*vdd}
xflip_gb flip_gb flip_b 0 rppd w=1u l=3.6u
vaz_g az_g 0 {on_az*vdd}
xaz_g az_g az 0 rppd w=1u l=3.6u
vaz_gb az_gb 0 {(1-on_az)*vdd}
xaz_gb az_gb az_b 0 rppd w=1u l=3.6u
voclamp_g oclamp_g 0 {on_oclamp*vdd}
xoclamp_g oclamp_g oclamp 0 rppd w=1u l=3.6u
voclamp_gb oclamp_gb 0 {(1-on_oclamp)*vdd}
xoclamp_gb oclamp_gb oclamp_b 0 rppd w=1u l=3.6u
vinteg_g integ_g 0 {on_integ*vdd}
xinteg_g integ_g integ 0 rppd w=1u l=3.6u
vinteg_gb integ_gb 0 {(1-on_integ)*vdd}
xinteg_gb integ_gb integ_b 0 rppd w=1u l=3.6u
vcolsel_g colsel_g 0 {on_colsel*vdd}
xcolsel_g colsel_g colsel 0 rppd w=1u l=3.6u
vcolsel_gb colsel_gb 0 {(1-on_colsel)*vdd}
xcolsel_gb colsel_gb colsel_b 0 rppd w=1u l=3.6u
vread_g read_g 0 {on_read*vdd}
xread_g read_g read 0 rppd w=1u l=3.6u
vread_gb read_gb 0 {(1-on_read)*vdd}
xread_gb read_gb read_b 0 rppd w=1u l=3.6u
vselect_g select_g 0 {on_select*vdd}
xselect_g select_g select 0 rppd w=1u l=3.6u
vselect_gb select_gb 0 {(1-on_select)*vdd}
xselect_gb select_gb select_b 0 rppd w=1u l=3.6u

* integrator, with the loop opened between S and the OTA's inverting input
xintegrator s s_amp p out out_col bus mline vref vout0 ibias nbias pbias ref ref_b fb fb_b flip flip_b az az_b
+ oclamp oclamp_b integ integ_b colsel colsel_b read read_b 0 vdda vdda 0 integrator

* double injection at the inverting input
vinject s_amp s dc 0 ac {inject_v}
iinject 0 s_amp dc 0 ac {inject_i}

* dc paths for nodes that only capacitors reach in some phases
* 1 kH is a short at dc and open at the crossover, so the loop is unchanged there
* the shift source sets OUT - S, as charge on Cint would in the real phase
lhold_out out hold_shift 1k
vhold_shift hold_shift s dc {shift}
lhold_p p vref 1k
lhold_cell cell mline 1k
* the bus keeps the level of out_col while colsel is open in S2
lhold_bus bus out_col 1k

* Start the loop's nodes near VREF
* Without this guess the operating point at sf on the extracted integrator fails gmin and source
* stepping and comes only from the transient fallback, which leaves the margin 0.1 deg off
.nodeset v(s)=1.9 v(s_amp)=1.9 v(out)=1.9 v(p)=1.9
* Shunt every node with 1 TOhm, because on the extracted integrator at ss in S2 gmin stepping still
* fails and the transient fallback leaves OUT at the rail; the margins move by less than 0.01 deg
.option rshunt=1e12

* bus, behind colsel
xbus bus 0 cap_cmim w=36.5u l=36.5u

* memory line, 0.3 pF, and one cell behind a memory-cell gate
xline mline 0 cap_cmim w=14.1u l=14.1u
xselect_n mline select cell 0 sg13_hv_nmos w=1u l=0.45u
xselect_p mline select_b cell vdda sg13_hv_pmos w=2u l=0.45u
xcell cell 0 cap_cmim w=36.5u l=36.5u

* unit bias loads, each should carry 1 uA
vunit_n unit_n 0 1.0
xunit_n unit_n nbias 0 0 sg13_hv_nmos w=2u l=4u
vunit_ps unit_ps 0 {vdd}
vunit_pd unit_pd 0 {vdd-1.0}
xunit_p unit_pd pbias unit_ps unit_ps sg13_hv_pmos w=4u l=4u

.control
save out s s_amp p i(vinject) i(vsupply) i(vunit_n) i(vunit_ps)

* bias and supply current
op
let supply_ua = -i(vsupply)*1e6
let nbias_ua = -i(vunit_n)*1e6
let pbias_ua = -i(vunit_ps)*1e6
echo "ota_supply_ua = $&supply_ua"
echo "nbias_unit_ua = $&nbias_ua"
echo "pbias_unit_ua = $&pbias_ua"

* phases: 1 az (row reset), 2 S2 (dummy onto Cf), 3 integrate
* colsel is closed in az and integrate, with the bus behind it, and open in S2
foreach phase 1 2 3
  if $phase = 1
    set name = az
    alterparam on_ref=0
    alterparam on_fb=0
    alterparam on_flip=1
    alterparam on_az=1
    alterparam on_oclamp=1
    alterparam on_integ=0
    alterparam on_colsel=1
    alterparam on_select=0
    alterparam shift=0
  end
  if $phase = 2
    set name = s2
    alterparam on_ref=1
    alterparam on_fb=1
    alterparam on_flip=0
    alterparam on_az=0
    alterparam on_oclamp=1
    alterparam on_integ=0
    alterparam on_colsel=0
    alterparam on_select=1
    alterparam shift=0
  end
  if $phase = 3
    set name = integrate
    alterparam on_ref=0
    alterparam on_fb=0
    alterparam on_flip=1
    alterparam on_az=0
    alterparam on_oclamp=0
    alterparam on_integ=1
    alterparam on_colsel=1
    alterparam on_select=1
    alterparam shift=-0.8
  end

* voltage injection
  alterparam inject_v=1
  alterparam inject_i=0
  reset
  ac dec 20 1 1g
  let v_return = v(s)
  let v_drive = v(s_amp)
  set voltage_plot = $curplot

* current injection
  alterparam inject_v=0
  alterparam inject_i=1
  reset
  ac dec 20 1 1g
  let i_return = i(vinject)
  let i_drive = 1 - i(vinject)

* combine, T = (Tv Ti - 1) / (Tv + Ti + 2)
  let tv = -{$voltage_plot}.v_return/{$voltage_plot}.v_drive
  let ti = i_return/i_drive
  let t = (tv*ti - 1)/(tv + ti + 2)
  let t_db = db(t)
  let t_deg = 180/pi*cph(t)
  meas ac crossover_hz when t_db=0 cross=last
  meas ac crossover_deg find t_deg when t_db=0 cross=last
  meas ac loop_gain_1hz_db find t_db at=1
  let pm = 180 + crossover_deg
* fold into one turn, because cph can start a turn away when the low-frequency phase sits at 180
  let pm = pm - 360*(pm gt 180) + 360*(pm le -180)
  let ugf_mhz = crossover_hz/1e6
  echo "pm_$name = $&pm"
  echo "ugf_{$name}_mhz = $&ugf_mhz"
  if $phase = 1
    let aol = loop_gain_1hz_db
    echo "aol_db = $&aol"
    set pm_worst = "$&pm"
  else
    let worst = $pm_worst
    if pm < worst
      set pm_worst = "$&pm"
    end
  end
end

echo "phase_margin_deg = $pm_worst"
.endc

.end
