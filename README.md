# Frame-memory column

One column of analog frame memory and readout for a snapshot-shutter machine-vision imager on IHP
SG13G2. During frame transfer an ac-coupled PMOS follower writes each pixel's clamped signal onto
one of 16 passive 2 pF memory cells. During readout a column charge integration amplifier moves the
charge of one cell, or of two cells when binning, onto its integration capacitor and drives the 2 pF
horizontal bus directly through its column select. One capacitor flip per frame cancels the OTA's
offset together with the buffer's, which a dummy cell stores at the start of the frame.

The column is a tile of an imager's readout. Every column of an array shares the bus and the
references, and each has its own sequencer, level shifters and memory selects. The column select
joins a column's output to the bus only while that column reads, and the sequencer's READ_DONE
tells the array's controller when to start the next column.

Every analog device is sg13_hv MOS, cap_cmim or rppd. The analog supply is 3.0 to 3.6 V, the
switch logic runs at 1.08 to 1.32 V, and the column works from 0 to 85 C. A SystemVerilog sequencer
runs frame transfer, offset suppression, row reset, integration and binning.

```
 pixel model (bench)          column_buffer                memory_column (16 + dummy)
 FD --SF--sel--> COL --Cc--+-- G --PMOS SF--> VBUF --write--+-- MLINE --sel[k]--| Cm |-- VSSA
                   |       |                                  |
                 clip      +-- clamp to VCLP = VREF - Vsg     read
                                                               |
            integrator = ota + flip_network                    S (OTA -)
                 VREF --ref-- P (OTA +)      Cf: fb (X-S, Y-OUT) or flip (X-P, Y-VREF)
                 Cint: A on S, B on OUT_COL        az: OUT-S
                 OUT_COL on VOUT0 (oclamp) in reset, or on OUT (integ)
                 OUT_COL --colsel--> BUS (2 pF, shared by every column)
 sequencer (rtl/, VDDD) --> kit inverters --> 29 level_shifter --> switch gates, sleep and park
```

## Results

The figures come from the sign-off run that `.ci/run` made through `make check` on a clean clone of
commit fe7a0bc, `signoff run` of signoff/column.toml, signoff/core.toml, signoff/memory.toml and
signoff/buffer.toml. In every column bench the integrator, the memory column and the column buffer
are their extracted layouts, and the level shifters are schematics with estimated wire loads, which
the Netlist column calls extracted. Worst means the worst corner of the five, or the worst corner's
sigma over 20 mismatch samples. The memory, buffer and core configurations end in SIGNOFF PASS. The
column's ends in SIGNOFF OPEN: every row holds, and 6 of its 7 planted faults are caught, while
pcasc_unheld, which standby_current cannot see, stands in `signoff/pending` as a miss. The stretch
row of the binned SNR gain is missed and printed, and gates nothing.

| Row | Limit | Worst | Corner | Netlist | Bench |
|---|---|---|---|---|---|
| Pattern rows read back wrong, frame and read each entered from sleep | 0 | 0 | every corner | extracted | column |
| Residual column offset after suppression, sigma | 1.5 mV | 0.254 mV | ff | extracted | offset |
| Residual offset of a row read at the end of a frame, sigma | 1.5 mV | 0.252 mV | ff | extracted | offset |
| Offset before suppression, sigma (stretch, printed) | none | 4.00 mV | fs | extracted | offset |
| Offset suppression ratio (stretch) | 6 | 15.2 | the rows' worst figures | extracted | offset |
| INL over 1 V of pixel-model input, least-squares line, the column bench's pattern | 0.3% | 0.184% | fs | extracted | column |
| INL of the first frame after a power-up from 0 V, read with suppression, the first-frame bench's pattern | 0.3% | 0.165% | fs | extracted | first_frame |
| Integrate settling to 1 mV | 400 ns | 261 ns | fs | extracted | column |
| Integrate settling to 1 mV, ss at 85 C | 400 ns | 216 ns | ss, 85 C | extracted | column |
| Settling of a binned pair's second cell | 400 ns | 240 ns | fs | extracted | binning |
| Settling of a binned pair's second cell, ss at 85 C | 400 ns | 207 ns | ss, 85 C | extracted | binning |
| Binned gain | 2.00 within 1.5% | 2.012 | ff | extracted | binning |
| Memory droop in 33 ms | 15 mV | 7.03 mV | ff | extracted | droop |
| Memory droop in 33 ms, drawn memory column alone | 15 mV | 7.72 mV | ff | extracted | memory in memory.toml |
| INL of the stored level, drawn buffer alone | 0.3% | 0.112% | ss | extracted | buffer in buffer.toml |
| Power per column, awake, averaged over its frame and read | 360 uW | 313 uW | tt | extracted | column |
| Phase margin, worst feedback phase | 60 deg | 66.2 deg | ss | extracted | stability |
| Phase margin of the core alone | 60 deg | 66.2 deg | ss | extracted | stability in core.toml |
| Start-up time, both supply orders | 10 us | 3.53 us | fs | extracted | startup |
| Lowest G with a saturated row | -0.2 V | -0.050 V | ss | extracted | column |
| Stored level of a saturated row | 1.0 V | 1.044 V | ss | extracted | buffer |
| Shift of an in-range level by the clip | 0.2 mV | 0.058 mV | ff | extracted | buffer |
| Core area (recorded) | none | 12,635 um2 | | layout | core.toml |
| Read noise at COL, unbinned, 85 C | 350 uV | 308 uV | fs | model on extracted | noise |
| Read noise common to every row of a read, 85 C (stretch, printed) | none | 221 uV | ff | model on extracted | noise |
| Read noise of each row, 85 C (stretch, printed) | none | 219 uV | fs | model on extracted | noise |
| Binned SNR gain, 85 C (stretch) | 4.5 dB | 1.74 dB, missed | ff | model on extracted | noise |
| Model against the transistor chain | 3 mV | 1.25 mV | fs | model and extracted | model |
| Sequencer bench failures | 0 | 0 | RTL | Icarus | sequencer |
| Outputs unknown after reset | 0 | 0 | RTL | Icarus | sequencer |
| Routing and DRC violations of the sequencer | 0 | 0 | slow and fast | stock flow | flow |
| Worst setup slack, 5% derate | 0 ns | 14.16 ns | slow and fast | stock flow | flow |
| Worst hold slack, 5% derate | 0 ns | 0.099 ns | slow and fast | stock flow | flow |
| Rows read back wrong, two tiles on one bus | 0 | 0 | tt and ss | extracted | tile |
| Time both columns' colsel are closed | 0 ns | 0 ns | tt and ss | extracted | tile |
| Largest move of a held cell in the other column's read | 2.5 uV | 0.090 uV | tt | extracted | tile |
| Largest move of a held cell through its column's sleep entry and exit | 2.5 uV | 0.263 uV | tt | extracted | tile |
| Current of a sleeping column into VDDA, VREF, VOUT0, VHOLD and IBIAS | 1 uA | 0.0130 uA | ff | extracted | references |
| Wake time, end of sleep to bias, S and OUT within 20 mV | 5 us | 3.86 us | fs | extracted | startup |

Both INL rows are measured with their own bench's pattern. Each cell couples to its neighbours by
about 2 fF in the extracted memory column of that run, and the dummy to cells 6, 8 and 9, so the
INL and the level of a whole read depend on the image.

The power row is the locked power of an awake column. The column bench averages it over the time
that park is open, its frame and its read, and leaves out both sleeps of about 1 us and both wake
counts of 5 us. An
array of 1,000 columns that reads one column at a time averages about 1.24 uW a column at tt, as
the datasheet's section Power of an array works out.

The read noise is an estimate from .noise in each sampling event's switch state plus sampled kT/C,
summed by the Python model, because ngspice has no periodic noise analysis. The datasheet,
doc/datasheet.rst, has every row at every corner, the main curves and what was not run. That CI run
took 26.5 minutes of wall time on 8 otherwise idle cores, within its aim of 30. CI on clean clones
of commits 55ba105, 96492c5 and 3e95a3d, with the same benches, took 43.7, 48.5 and 32.4 minutes,
because the machine's speed varies from run to run. The CI time therefore stays in
`signoff/pending`, and the design review's CPU table says where the time goes.

Rows that are not met, and parts not built yet, stand in `signoff/pending`, which CI prints.

## Setting up and running

The project needs the tools of the `chip` machine kind: ngspice 45 with its Icarus bridge, Icarus
Verilog, Yosys, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which
judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. A
run that ends in SIGNOFF OPEN has passed everything except the rows in `signoff/pending`.

On a fresh machine, install the Python packages into a virtual environment of the project's own,
as CI does, and run the whole column at the typical corner:

```
python3 -m venv build/venv
build/venv/bin/python -m pip install -r requirements.txt
export PATH=$PWD/build/venv/bin:$PATH
make column
```

A system Python refuses `pip install` outside a virtual environment (PEP 668), so install nothing
into it. The benches' scripts run as `python3` from PATH.

Run the tests and the whole sign-off, as CI does:

```
make check
```

`make bench BENCH=offset CORNER=ss` runs one bench at one corner while you work. `make records`
runs the model's long records (64-level linearity, droop against hold time, noise against
temperature) from the parameters of the last sign-off run, and `make plots` draws the datasheet's
plots and row table from that run. `make sequencer` and `make flow` run the sequencer's bench and
its stock flow on their own.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit for each block, with `column.spice` above the leaf cells |
| layout/ | the klayout.db scripts of the integrator, the memory column and the column buffer, the strip that stacks them, and the script that renders their pictures |
| rtl/ | the sequencer |
| flow/ | the sequencer's OpenROAD flow settings and constraints, and the script that runs the flow and reads its reports |
| tb/ | the sequencer's self-checking bench around a column model, and its reset test |
| model/ | the Python model of the column, its parameter file reader and its long records |
| benches/ | the ngspice decks, the pixel model, the model and noise benches, and the scripts that write their stimulus and read their results |
| signoff/ | the sign-off configuration, its locked limits and the list of open items |
| tests/ | pytest cases of the measurement code, the model, the sequencer's timing, the benches' schedules and the flow's report reading, and the planted faults in tests/faults/ |
| doc/ | the datasheet and its plots with their generator, the design review, the design failures, the runs over corners and mismatch, and the layout pictures |

## Blocks

| Block | Ports |
|---|---|
| column_buffer | col mline clamp clamp_b write write_b park park_b vref nbias pbias vdda vssa |
| memory_column | mline sel0..sel16 sel_b0..sel_b16 vdda vssa |
| ota | inp inn out ibias nbias pbias sleep sleep_b vdda vssa |
| flip_network | s p out out_col bus mline vref vout0 ref ref_b fb fb_b flip flip_b az az_b oclamp oclamp_b integ integ_b colsel colsel_b read read_b vdda vssa |
| level_shifter | in out out_b vddd vdda vhold vssa |
| integrator | s inn p out out_col bus mline vref vout0 ibias nbias pbias, the eight gate pairs, sleep sleep_b, vdda vssa |
| column | col bus vref vout0 vhold ibias, the 27 switch controls, sleep park, vdda vddd vssa |

## The drawn signal path

The column's signal path is drawn in three blocks, each by a short klayout.db script from the kit's
PCells: the integrator (`layout/integrator.py`), the memory column (`layout/memory_column.py`) and
the column buffer (`layout/column_buffer.py`). `make gds` writes them to `build/gds/`, and
`layout/column.py` stacks them into the column's strip, buffer at the bottom where COL enters from
the pixel array, memory in the middle and the integrator on top beside the bus. The strip places
the blocks only and draws no wire between them. The level shifters stay schematics with estimated
wire loads.

| Block | Size | Area | Extracted devices | Sign-off of its own |
|---|---|---|---|---|
| column_buffer | 93.0 by 64.2 um | 5,972 um2 | 44 MOS, 3 cap_cmim | signoff/buffer.toml, row buffer_inl |
| memory_column | 93.8 by 379.6 um | 35,606 um2 | 34 MOS, 34 storage and 32 dummy cap_cmim units | signoff/memory.toml, row memory_droop |
| integrator | 93.8 by 134.7 um | 12,635 um2 | 108 MOS, 10 of them shorted dummies | signoff/core.toml, row core_stability |
| strip | 93.8 by 582.5 um | 54,639 um2 | | placement only |

The areas and the extracted devices come from each block's sign-off in the clean-clone CI run of
commit fe7a0bc, and the strip's size from `make gds`. The standby devices, the IBIAS gate and the
four bias holds in the integrator and the park gate in the column buffer, are drawn in free space
inside each block's outline, so neither area grew.
Every port of a block is labelled on metal in its top cell, and so is every inner net that a bench
probes or starts with `.ic`: cell0 to cell16 in the memory, and g, vbuf, vclp, clip_gate and lift in
the buffer. The benches find switches by the nets on their gates, never by device name, so no
figure is lost to extraction. In signoff/column.toml every bench simulates the three extracted
blocks in place of their schematics.

Every storage capacitor, Cint, Cf, Cc and the 17 memory cells, is made of one unit, a cap_cmim of
18.25 by 36.5 um, two units a capacitor, all in one orientation.

### Integrator

| Group | Drawn |
|---|---|
| input pair | four fingers of 18 um each side, in units of two about a shared drain in the order A BB A, shorted dummies on the tail at both ends |
| folding sources | one row of eight two-finger units in the order LRRL RLLR, so both centroids are the row's, dummies at both ends |
| NMOS mirror | one 10 um finger each in the order L RR L sharing sources, dummies on VSSA in diffusions of their own at both ends, each cascode finger over its mirror finger, the cascodes without dummies |
| PMOS cascodes | A BB A in units of two 20 um fingers, both dummies shorted to fold_l |
| bias | the reference's five 2 um fingers in one row with the pbias and pcasc sinks that must track it, dummies at both ends, each cascode over its sink; the tail, which matches nothing, in five wide fingers beside the input pair |
| Cint and Cf | two equal units each, in one row in the order A BB A, one orientation, dummy units at both ends |
| switches | each pair at equal distance either side of the centre line, the right column in mirrored diffusion order |
| ties | substrate tie strips below, between and above the two bias rows, the last under the middle band, and above the NMOS switches, NWell ties above and below the PMOS cascodes, and a substrate tie rising beside the NMOS mirror to the top of its cascodes, so that every N+ diffusion lies within 19 um of a substrate tie (LU.b), by a KLayout check of each part of each diffusion run by hand on the GDS of `make gds` |
| standby | the IBIAS gate's NMOS and the holds of the stack and nbias in the stack row, the IBIAS gate's PMOS and the holds of pbias and pcasc in a free corner of the PMOS cascodes' well, sleep and sleep_b labelled |

Only three switch pairs are mirror images of each other: fb_s and flip_p, which share the X lane on
the centre line, fb_out and flip_vref, and integ and colsel. read (2/8 um) faces ref (1/2 um) and az
(2/6 um) faces oclamp (2/4 um), so those pairs are placed alike but not mirrored. Every gate line
leaves at the left edge, so the gate wiring is not mirrored either. Both PMOS cascode dummies sit on
fold_l, so Magic's extraction gives fold_l 93 um2 of junction against 46 um2 on fold_r.

### Memory column

| Group | Drawn |
|---|---|
| storage units | four columns by nine rows at the integrator's column positions, 2 um apart across and 4 um between rows, each cell two units side by side with their top plates strapped in TopMetal1 |
| edge dummies | a ring of 4 um dummy units round the array, both plates on VSSA, so every active unit sees a MIM edge at the same distance |
| dummy cell | cell 16 in the middle row's left slot, with row cells above, below and beside it, so its wire capacitance in the extracted netlist of signoff/memory.toml (19.6 fF) equals a row cell's (19.4 to 19.6 fF) |
| selects | one NMOS and one PMOS of one finger each under the inner units of every row, the PMOS in a well on VDDA |
| MLINE | Metal3 along the centre line over the whole height, tapped in every row |
| VSSA plane | Metal5 under every bottom plate, cut only where a cell node drops through, which shields the cells from the gate lines below |

### Column buffer

| Group | Drawn |
|---|---|
| Cc | two units side by side, bottom plate on COL |
| follower, replica and reference follower | common-centroid by well in the order follower, replica, reference follower, replica, follower, because their wells sit on VBUF, VREF and REFERENCE |
| pbias sources | interdigitated 4 um units, twelve of the follower's about the reference source's one, both centroids at the row's centre |
| nbias sinks | interdigitated 2 um units of the replica, the clip reference and the comparator, the replica's centroid 0.2 pitch off the row's centre |
| load, clip, comparator, divider | each alone, as they match nothing, the clip in four 10 um fingers |
| clamp, lift, write gate | one small finger each, for the least charge onto G and MLINE |
| park gate | one 1 um finger of each type beside the write gate, from MLINE to VREF, park and park_b labelled |

The wire between the blocks, MLINE from the buffer to the memory and on to the integrator, and the
bias lines from the integrator down to the buffer, is not drawn. `layout/column.py` prints its
length from the strip's pins, and cells/column.spice carries it as a load at 0.12 fF per um of
0.5 um Metal2: 26.5 fF on MLINE (221 um), 57 fF on NBIAS (476 um) and 53 fF on PBIAS (440 um). Each
switch gate line carries 3 fF for 25 um from a shifter bank that stands beside the strip. `make
picture` renders the pictures below with KLayout (generated files, committed with their generator).

| Column strip | Integrator | Memory column | Column buffer |
|---|---|---|---|
| ![Column strip](doc/column_layout.png) | ![Integrator](doc/integrator_layout.png) | ![Memory column](doc/memory_column_layout.png) | ![Column buffer](doc/column_buffer_layout.png) |

## Pins of the column

| Pin | Level | Use |
|---|---|---|
| VDDA | 3.0 to 3.6 V | analog supply |
| VDDD | 1.08 to 1.32 V | switch logic supply |
| VSSA | 0 V | ground |
| IBIAS | 5 uA into the pin | bias reference |
| VREF | 1.9 V | clamp replica and OTA reference |
| VOUT0 | 0.7 V | output level of a dark row |
| VHOLD | 2.6 V | off level of the memory cells' PMOS gates |
| COL | dark level about VDDA - 1.2 V, 0.75 V of swing | pixel column line, loaded by 5 uA |
| BUS | 0.7 to 2.4 V | horizontal bus of 2 pF shared by the array's columns, VOUT0 for a dark row |
| clamp ... sel16, colsel | VDDD logic | the sequencer's 27 switch controls |
| sleep, park | VDDD logic | the sequencer's standby controls, see Standby below |

## Sequencer

| Pin | Direction | Use |
|---|---|---|
| CLK | in | 50 MHz, one tick is 20 ns |
| RST_N | in | asynchronous reset, low active |
| FRAME_START | in | writes a frame of 16 rows |
| READ_START | in | reads the whole frame back to back |
| BIN | in | reads two-row pairs by charge summation |
| SUPPRESS | in | runs the capacitor flip before the first row |
| STANDBY | in | lets the column sleep whenever it is idle with nothing held |
| ROW_VALID | out | the bus holds a row |
| READ_DONE | out | one tick high as the read ends and the column select opens |
| colsel | out | the column select, closed from OPEN through CLOSE of a read only |
| pixel_select, pixel_reset, pixel_transfer | out | row timing for the pixel array's row driver |
| sleep | out | turns the column's bias off |
| park | out | holds MLINE at VREF while the follower is off, and clears the cells in each preamble |

In an array, give every column FRAME_START at once, then give one column READ_START, and give the
next column READ_START when the one before pulses READ_DONE. READ_DONE rises on the clock edge on
which colsel opens, and the next column closes its colsel no sooner than two ticks later, so two
columns never drive the bus together. A fixed scan interval does not work, because a read lasts 722
to 1002 ticks plus up to 40 ticks of SETTLE, and a column that still sleeps or counts waits out its wake first.

Every FRAME_START waits WAKE_TICKS (250 ticks, 5 us) before its preamble, whether the column slept
or not, so that every column of an array follows the one pixel row driver. A frame then starts with
3 us in which pixel 0 is selected and in reset with the clamp closed, so that G sits on VCLP before
the first row. For the first 2 us of that time write is open and park holds MLINE at VREF with
every cell select closed, so that every cell starts the frame at VREF, whatever power-up or the
last read left on it. Each row then takes 2 us. READ_START reads all 16 rows without a pause, with
flip closed and ref open until the last row, because a return to idle between rows would let the
correction on Cf decay.

A read that starts less than 0.8 us (SETTLE_TICKS, 40 ticks) after the end of a frame first waits
until that time has passed. When the pixel is deselected at the end of a frame, the column load
pulls COL down by up to 1 V through Cc and the closed clamp, which holds VCLP and VREF low for about
0.8 us, and S2 would store the low VREF on Cf. A read that starts later begins at once. The phase
lengths are the localparams at the top of `rtl/sequencer.sv`. The column bench's pattern and the
read pulses of the offset and binning benches are computed from them, so a change there reaches
those benches when you regenerate their stimulus.

| Phase | Ticks | Time |
|---|---|---|
| Wait after FRAME_START, and wake count | 250 | 5 us |
| Frame preamble | 150 | 3 us |
| Frame-transfer row | 100 | 2 us |
| Settle after a frame, at most | 40 | 0.8 us |
| Open, S1, S2, S3 | 2, 15, 20, 3 | 0.8 us |
| Read row (reset, integrate, hold) | 15, 25, 20 | 1.2 us |
| Binned pair (reset, two integrations, hold) | 15, 50, 20 | 1.7 us |
| Close | 2 | 40 ns |

Inside the preamble and the read phases, a few switches move some ticks after the phase begins.
Those edges are localparams as well.

| Edge | Localparam | Ticks into the phase |
|---|---|---|
| park and every cell select close in the preamble, a tick after write opens | CLEAR_START | 1 |
| Every cell select opens in the preamble | CLEAR_SELECT_END | 100 |
| park opens in the preamble, and write closes a tick later | CLEAR_END | 101 |
| Dummy select closes in S2, after az has opened | S2_DUMMY_START | 1 |
| Flip closes in S3, after fb and ref have opened | S3_FLIP_START | 1 |
| Dummy select opens in S3 | S3_TICKS - 1 | 2 |
| az and oclamp close in row reset | RESET_AZ_START | 1 |
| integ closes in the first integration | INTEG_START | 1 |
| Cell select closes in the first integration | CELL_START | 2 |
| Second cell of a binned pair closes | SECOND_CELL_START | 1 |
| ref closes in close | CLOSE_REF_START | 1 |

The offset and binning benches do not run a whole frame. The offset bench writes the dummy and
three dark rows after a 1 us preamble, which keeps it fast enough for its 100 runs a sign-off, and
it suppresses straight after its unsuppressed row rather than closing and opening a second read.
The binning bench writes four rows after the same preamble. Both write with the sequencer's
frame-transfer rows, transfer pulse included, and read with its read phases. Their short preamble
leaves out the clear, and their cells start at 1.5 V instead.
`tests/test_schedule.py` runs the sequencer in Icarus through a frame, an unsuppressed read, a
suppressed one and a binned one, and checks each frame row and each read phase of the benches'
schedules against it, tick by tick and switch by switch.

A FRAME_START or READ_START that comes while a frame or a read runs is held until the sequencer
is back in IDLE, and then served. One request of each kind can wait. A second request of a kind
that already waits merges with it, and a held read keeps the BIN and SUPPRESS that it had at its
own edge. When both kinds wait, they run in the order they came, and a held read still waits out
the settle time after a frame. The sequencer takes the rising edge of each pin, so a pulse of
several ticks is one request. RST_N clears whatever waits.

### Testing the sequencer

`make sequencer` runs two testbenches in Icarus through `benches/sequencer.py`, which is also the
sign-off's bench named sequencer. It prints each testbench's progress and then two figures.

| Testbench | Figure | What it checks |
|---|---|---|
| tb/sequencer_tb.sv | failures | the bus at each ROW_VALID against a column model, the switch rules at every clock, the order of held requests, and two columns A and B handing one bus over on READ_DONE |
| tb/reset_tb.sv | unknown_outputs | output bits that are X or Z after RST_N, with the clock running and stopped, idle, mid-frame, mid-read and asleep, and a request right after a one-tick RST_N that starts before the wake count ends |

The column model writes the follower's level into the selected cell, integrates the charge of
each cell read, and leaves a read cell at the virtual ground. Each pixel row has its own signal
level, and the buffer, clamp and OTA offsets are known, so you can predict every row. With
SUPPRESS the offsets cancel, and without it they stay on the bus. Column A runs every case alone.
Then both columns write a frame together, A reads, and B starts on A's READ_DONE, three times with
A's read at a different distance from the frame. B's pixel levels differ from A's, and the bus
carries the output of whichever column has colsel closed. Each failure names its column and rule.

| Rule | Meaning |
|---|---|
| apart | ref and flip, fb and flip, az and integ, oclamp and integ, write and read are never closed together |
| gap | of those pairs, one closes no sooner than a tick after the other opens |
| one select | one cell select at a time, except the first frame row's precharge of cell 0 with the dummy and the preamble's clear of every cell |
| gap select | a cell select closes no sooner than a tick after another opens |
| bus | the bus at ROW_VALID differs from its own column's prediction by more than 1 uV, or integ or colsel is open |
| one colsel | A's and B's colsel closed in the same tick, or one closing in the tick that the other opens |
| colsel | a colsel closed outside its read, from OPEN to the end of CLOSE, or open inside it |
| read done | READ_DONE not exactly one one-tick pulse per read, on the edge on which colsel opens |
| frame rows, read rows | a frame without 16 transfers, a read without 16 rows or 8 pairs |
| mode | flip used in a read without SUPPRESS, or unused with it |
| order | a frame or read that no request asked for, out of turn, or never run |
| held start | a held request that does not start as soon as the one before ends |
| settle | a read that starts less than SETTLE_TICKS after the end of a frame |
| sleep | sleep closed with park open, with an output off its idle level, with STANDBY sampled low, or with a request due or running, and an idle column with STANDBY high that stays awake |
| park | park closed outside a sleep and its wake count, opened before the last two ticks of that count, still closed after it, or closed next to a phase other than IDLE, the preamble's clear aside |
| clear | a frame whose first row begins before park and all 17 cell selects have been closed together with write open |
| wake | a phase other than IDLE while asleep or during the wake count, or a read asked of a sleeping or counting column that does not start as the count ends |
| frame latency | a frame that does not start WAKE_TICKS after its FRAME_START was taken |
| in step | two columns given one FRAME_START whose pixel timing, clamp, write or selects differ in any tick |
| idle | the sequencer does not come back to IDLE |
| coverage | no row of column A or of column B was checked |

A failure line gives its time in ns and the rule in brackets. The reset test also stops with an
error when a state register of the sequencer is still unknown after reset, because Icarus can
hide such a register behind known outputs.

## Standby

A column sleeps between its own frame and read, so that an array pays only for the column that
reads. While STANDBY is high and the sequencer is idle with nothing held, the sequencer opens write
and a tick later closes park and sleep. sleep opens the path from IBIAS into the OTA's reference
stack, holds nbias at VSSA and holds pbias and pcasc at VDDA, so that every mirrored current of the
OTA and the column buffer stops. park holds MLINE at VREF through a small gate of its own, because
the follower is off and a floating MLINE would drift and take away the off selects' reverse gate
drive. clamp, oclamp, ref, az and fb stay as in idle, so S, OUT, X and Y float together, P sits on
VREF and out_col on VOUT0.

A request or a falling STANDBY opens sleep and starts the wake count of WAKE_TICKS. park stays
closed and write open until two ticks before the count runs out, because the follower's bias is
still coming up, and write closes a tick after park opens. These rules keep an array's columns in
step.

| Event | What the column does |
|---|---|
| FRAME_START | waits WAKE_TICKS before the preamble, asleep or awake |
| READ_START, column awake with its wake count done | starts at once, after any SETTLE wait |
| READ_START, column asleep or still counting | wakes and starts as the wake count runs out |
| RST_N | loads the wake count, so a request right after reset waits it out |
| STANDBY falls | starts the wake count |
| STANDBY rises | the column sleeps once it is idle with nothing held |

In an array, hold STANDBY high on every column that is not needed. Lower STANDBY of the next
column at the first ROW_VALID of the column that reads, which leaves at least 12 us for the 5 us
wake and keeps the waking column's draw on VREF out of the reading column's S2. Raise STANDBY of a
column at its own READ_DONE. A column that never sees STANDBY high works as before, except for the
fixed wait after FRAME_START.

Feed IBIAS from a mirror output on the array's bias line, as every bench that puts a column to sleep
does with a kit PMOS mirror. When the column opens its IBIAS path, the mirror's output saturates and
carries no current.

## Power-up

The column starts without a clock. Hold the sequencer in reset while the supplies come up, so that
clamp, write, ref, oclamp, az and fb are closed, the OTA rests in unity gain on VREF, and colsel
keeps the column off the bus. The start-up bench counts, in both supply orders, the time from the
later supply to the moment when S and OUT stay within 20 mV of VREF, nbias and pbias within 20 mV of
a kit mirror unit carrying its design current of 1 uA, and every switch gate in its reset state.
In the sign-off run of CI on commit fe7a0bc that time is 3.53 us at its worst corner (fs), taken at the first time point inside the bands.

Bring VDDD up no later than VDDA. While VDDD is at 0 V, both pull-downs of each level shifter's
cross-coupled pair are off and one inner node floats, so its output stage conducts and the column
draws far more than its awake current from VDDA and VHOLD. No switch is then held at its level, so
a VDDD dropout during a frame loses the frame.

The first frame after power-up finds every cell at 0 V, and the preamble's clear brings every cell
to VREF before the first row, so that frame reads like any other. The first-frame bench ramps both
supplies from 0 V in 1 us with no initial condition on any node, writes a frame of 16 levels in
twelfths of 1 V and reads it with suppression. In the sign-off run of CI on commit fe7a0bc it reads
at 0.130 to 0.165% INL over the five corners, worst at fs, against 0.3% (row inl_first_frame).
