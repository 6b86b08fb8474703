Memory column droop over a 33 ms hold

* The memory column alone, extracted when signoff/memory.toml runs it. Its select gates are
* driven as in the column, through kit inverters at VDDD and level shifters whose complement
* runs from VHOLD. MLINE comes from a source behind the write gate's resistance. Cell 0 is
* written to 1.0 V and cell 1 to 2.0 V, every select opens, and both cells are held for 33 ms
* with MLINE at the dark level VD, where a real column leaves it.

* sign-off inserts the kit's sg13g2_inv_1 with the cells, so no stdcell include

* lower gmin so that it does not swamp femtoamp leakage
.option gmin=1e-15

* timing
.param t_all_off=100n t_low_ramp=200n t_low_off=650n t_high_ramp=700n
.param t_high_on=750n t_high_off=1250n t_idle=1300n
.param t_hold=1.5u t_end={1.5u+33m} t_stop={1.5u+33m+10u}
.csparam t_low_off={t_low_off} t_high_off={t_high_off}
.csparam t_hold={t_hold} t_end={t_end} t_stop={t_stop}

* levels
.param level_dark=1.9 level_low=1.0 level_high=2.0

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vssa vssa 0 0

* hold level through 1 kOhm, as the column's bench reference
vholdref holdref 0 2.6
rhold holdref vhold 1k

* MLINE source, at VD but while a cell is written
* 2 kOhm stands for the write gate, 1.0 to 1.7 kOhm from 1.0 to 2.0 V at tt, rounded up
vmline mline_source 0 pwl(0 {level_dark} {t_low_ramp} {level_dark} {t_low_ramp+10n} {level_low}
+ {t_high_ramp} {level_low} {t_high_ramp+10n} {level_high} {t_idle} {level_high} {t_idle+10n} {level_dark})
rmline mline_source mline 2k

* select stimuli, active low
* every select starts closed, so that the operating point leaves no cell floating
vstim_low stim_low_src 0 pwl(0 0 {t_low_off} 0 {t_low_off+1n} {vddd})
vstim_high stim_high_src 0 pwl(0 0 {t_all_off} 0 {t_all_off+1n} {vddd}
+ {t_high_on} {vddd} {t_high_on+1n} 0 {t_high_off} 0 {t_high_off+1n} {vddd})
vstim_idle stim_idle_src 0 pwl(0 0 {t_all_off} 0 {t_all_off+1n} {vddd})
rstim_low stim_low_src stim_low 1k
rstim_high stim_high_src stim_high 1k
rstim_idle stim_idle_src stim_idle 1k

* switch driver, kit inverter then level shifter
.subckt switch_driver stim sel sel_b vddd vdda vhold vssa
xinverter in stim vddd vssa sg13g2_inv_1
xshifter in sel sel_b vddd vdda vhold vssa level_shifter
.ends switch_driver

* memory column and its 17 drivers
xmemory mline sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 sel16 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6
+ sel_b7 sel_b8 sel_b9 sel_b10 sel_b11 sel_b12 sel_b13 sel_b14 sel_b15 sel_b16
+ vdda vssa memory_column
xdriver0 stim_low sel0 sel_b0 vddd vdda vhold vssa switch_driver
xdriver1 stim_high sel1 sel_b1 vddd vdda vhold vssa switch_driver
xdriver2 stim_idle sel2 sel_b2 vddd vdda vhold vssa switch_driver
xdriver3 stim_idle sel3 sel_b3 vddd vdda vhold vssa switch_driver
xdriver4 stim_idle sel4 sel_b4 vddd vdda vhold vssa switch_driver
xdriver5 stim_idle sel5 sel_b5 vddd vdda vhold vssa switch_driver
xdriver6 stim_idle sel6 sel_b6 vddd vdda vhold vssa switch_driver
xdriver7 stim_idle sel7 sel_b7 vddd vdda vhold vssa switch_driver
xdriver8 stim_idle sel8 sel_b8 vddd vdda vhold vssa switch_driver
xdriver9 stim_idle sel9 sel_b9 vddd vdda vhold vssa switch_driver
xdriver10 stim_idle sel10 sel_b10 vddd vdda vhold vssa switch_driver
xdriver11 stim_idle sel11 sel_b11 vddd vdda vhold vssa switch_driver
xdriver12 stim_idle sel12 sel_b12 vddd vdda vhold vssa switch_driver
xdriver13 stim_idle sel13 sel_b13 vddd vdda vhold vssa switch_driver
xdriver14 stim_idle sel14 sel_b14 vddd vdda vhold vssa switch_driver
xdriver15 stim_idle sel15 sel_b15 vddd vdda vhold vssa switch_driver
xdriver16 stim_idle sel16 sel_b16 vddd vdda vhold vssa switch_driver

.control
save v(xmemory.cell0) v(xmemory.cell1) v(xmemory.cell16) v(mline)

* write then hold
* no source edge after the write, so the steps grow to 1 ms
tran 1n $&t_stop 0 1m

* cell levels
meas tran low_written find v(xmemory.cell0) at=$&t_low_off
meas tran low_start find v(xmemory.cell0) at=$&t_hold
meas tran low_end find v(xmemory.cell0) at=$&t_end
meas tran high_written find v(xmemory.cell1) at=$&t_high_off
meas tran high_start find v(xmemory.cell1) at=$&t_hold
meas tran high_end find v(xmemory.cell1) at=$&t_end
meas tran dark_start find v(xmemory.cell16) at=$&t_hold
meas tran dark_end find v(xmemory.cell16) at=$&t_end
meas tran mline_held find v(mline) at=$&t_end

* figures
* droop is signed, positive when the cell rises
let droop_low = 1000*(low_end - low_start)
let droop_high = 1000*(high_end - high_start)
let droop_dark = 1000*(dark_end - dark_start)
let droop = max(abs(droop_low), abs(droop_high))
let pedestal_low = 1000*(low_start - low_written)
let pedestal_high = 1000*(high_start - high_written)
echo "stored_low_v = $&low_start"
echo "stored_high_v = $&high_start"
echo "droop_low_mv = $&droop_low"
echo "droop_high_mv = $&droop_high"
echo "droop_dark_mv = $&droop_dark"
echo "droop_mv = $&droop"
echo "pedestal_low_mv = $&pedestal_low"
echo "pedestal_high_mv = $&pedestal_high"
echo "mline_held_v = $&mline_held"
.endc

.end
