Memory droop over a 33 ms hold

* Two cells of the memory column are written at 1.1 V and 1.9 V through the column
* buffer, then held for 33 ms with the clock stopped, the clamp and write closed and
* MLINE idle at VD. The same column and buffer are built twice: the first turns the
* select pmos off at vhold as designed, the second at vdda to show why vhold is used.
* The specification's limit is judged at ff.

* sign-off inserts the kit's sg13g2_inv_1 with the cells, so no stdcell include

* lower gmin so that it does not swamp femtoamp leakage
.option gmin=1e-15

* timing
.param t_all_off=100n t_clamp_off=150n t_low_ramp=200n t_low_off=650n t_high_ramp=700n
.param t_high_on=750n t_high_off=1250n t_clamp_on=1300n
.param t_hold=1.5u t_end={1.5u+33m} t_stop={1.5u+33m+10u}
.csparam t_low_off={t_low_off} t_high_on={t_high_on} t_high_off={t_high_off}
.csparam t_hold={t_hold} t_end={t_end} t_stop={t_stop} half_vdd={vdd/2} half_vddd={vddd/2}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vssa vssa 0 0

* hold level through 1 kOhm
vholdref holdref 0 2.6
rhold holdref vhold 1k

* references through 1 kOhm, one for each copy
* give each buffer its own resistor, so that one replica current does not move the other's VD
vvref vref_source 0 1.9
rvref vref_source vref 1k
rvref_vdda vref_source vref_vdda 1k

* bias from the OTA's mirror
ibias vdda ibias 5u
xota vref vref ota_out ibias nbias pbias vssa vdda vdda vssa ota
cbus ota_out vssa 2p $ estimated bus wire

* pixel column line through 1 kOhm
* dark level tracks vdda like the pixel's reset, 2.1 V at tt
* step down by 0.8 V over the chain gain of 0.998, so that VBUF reaches about 1.1 V
.param col_dark={vdd-1.2} col_step={0.8/0.998}
vcol col_source 0 pwl(0 {col_dark} {t_low_ramp} {col_dark} {t_low_ramp+10n} {col_dark-col_step}
+ {t_high_ramp} {col_dark-col_step} {t_high_ramp+10n} {col_dark})
rcol col_source col 1k
rcol_vdda col_source col_vdda 1k

* clamp and write stimuli, active low
* clamp opens for the two writes, write stays closed throughout
vstim_clamp stim_clamp_src 0 pwl(0 0 {t_clamp_off} 0 {t_clamp_off+1n} {vddd}
+ {t_clamp_on} {vddd} {t_clamp_on+1n} 0)
vstim_write stim_write_src 0 0
rstim_clamp stim_clamp_src stim_clamp 1k
rstim_write stim_write_src stim_write 1k

* select stimuli, active low
* every select starts closed so that the operating point has no floating cell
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

* column buffer and memory column with their drivers
.subckt held_column col mline vref nbias pbias stim_clamp stim_write stim_low stim_high stim_idle
+ vddd vdda vhold vssa
xbuffer col mline clamp clamp_b write write_b vssa vdda vref nbias pbias vdda vssa column_buffer
xclamp_driver stim_clamp clamp clamp_b vddd vdda vdda vssa switch_driver
xwrite_driver stim_write write write_b vddd vdda vdda vssa switch_driver

xcolumn mline sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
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

* wire load estimate on the high cell's selects
xwire1 sel1 vssa cap_cmim w=5.8u l=5.8u      $ 50 fF, long select wire
xwire_b1 sel_b1 vssa cap_cmim w=5.8u l=5.8u  $ 50 fF, long select wire
.ends held_column

* pmos off at vhold, as designed
xhold col mline vref nbias pbias stim_clamp stim_write stim_low stim_high stim_idle
+ vddd vdda vhold vssa held_column

* pmos off at vdda, for comparison only
xvdda col_vdda mline_vdda vref_vdda nbias pbias stim_clamp stim_write stim_low stim_high stim_idle
+ vddd vdda vdda vssa held_column

.control
save v(xhold.xcolumn.cell0) v(xhold.xcolumn.cell1) v(xvdda.xcolumn.cell0)
+ v(xvdda.xcolumn.cell1) v(stim_high) v(xhold.sel1) v(xhold.sel_b1)

* junction areas from the kit's own formula
op
show n.xhold.xcolumn.xselp0.nsg13_hv_pmos : w as ad ps pd
show n.xhold.xcolumn.xseln0.nsg13_hv_nmos : w as ad ps pd

* write then hold
* no source edge after the write, so the steps grow to 1 ms
tran 1n $&t_stop 0 1m

* level shifter delay with 50 fF, stimulus to half swing
meas tran shift_on_n trig v(stim_high) val=$&half_vddd fall=1 targ v(xhold.sel1) val=$&half_vdd rise=1
meas tran shift_on_p trig v(stim_high) val=$&half_vddd fall=1 targ v(xhold.sel_b1) val=1.3 fall=1
meas tran shift_off_n trig v(stim_high) val=$&half_vddd rise=2 targ v(xhold.sel1) val=$&half_vdd fall=2
meas tran shift_off_p trig v(stim_high) val=$&half_vddd rise=2 targ v(xhold.sel_b1) val=1.3 rise=2

* cell levels
meas tran low_written find v(xhold.xcolumn.cell0) at=$&t_low_off
meas tran low_start find v(xhold.xcolumn.cell0) at=$&t_hold
meas tran low_end find v(xhold.xcolumn.cell0) at=$&t_end
meas tran high_written find v(xhold.xcolumn.cell1) at=$&t_high_off
meas tran high_start find v(xhold.xcolumn.cell1) at=$&t_hold
meas tran high_end find v(xhold.xcolumn.cell1) at=$&t_end
meas tran vdda_low_start find v(xvdda.xcolumn.cell0) at=$&t_hold
meas tran vdda_low_end find v(xvdda.xcolumn.cell0) at=$&t_end
meas tran vdda_high_start find v(xvdda.xcolumn.cell1) at=$&t_hold
meas tran vdda_high_end find v(xvdda.xcolumn.cell1) at=$&t_end

* figures
* droop is signed, positive when the cell rises
let droop_low = 1000*(low_end - low_start)
let droop_high = 1000*(high_end - high_start)
let droop = max(abs(droop_low), abs(droop_high))
let droop_vdda = max(abs(1000*(vdda_low_end - vdda_low_start)), abs(1000*(vdda_high_end - vdda_high_start)))
let pedestal_low = 1000*(low_start - low_written)
let pedestal_high = 1000*(high_start - high_written)
let shift_delay = 1e9*max(max(shift_on_n, shift_on_p), max(shift_off_n, shift_off_p))

* stored levels, at the start of the hold
let stored_low = low_start
let stored_high = high_start
echo "stored_low_v = $&stored_low"
echo "stored_high_v = $&stored_high"
echo "droop_low_mv = $&droop_low"
echo "droop_high_mv = $&droop_high"
echo "droop_mv = $&droop"
echo "droop_at_vdda_mv = $&droop_vdda"
echo "pedestal_low_mv = $&pedestal_low"
echo "pedestal_high_mv = $&pedestal_high"
echo "shift_delay_ns = $&shift_delay"
.endc

.end
