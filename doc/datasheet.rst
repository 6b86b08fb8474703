Frame-memory column
===================

The frame-memory column is one column of analog frame memory and readout for a snapshot-shutter
machine-vision imager on IHP SG13G2. During frame transfer it clamps each pixel's reset level,
takes the signal step through an ac-coupled PMOS follower and writes it onto one of 16 passive
2 pF memory cells. During readout a column charge integration amplifier moves the charge of one
cell, or of two cells in binning, onto its 2 pF integration capacitor and drives the 2 pF horizontal
bus directly through its column select. One capacitor flip per frame cancels the OTA's offset
together with the follower's, which a dummy cell stores at the start of the frame.

The column is a tile of the imager's readout. The columns of an array share the bus and the
references, and each keeps its own sequencer, level shifters and memory selects. A column joins the
bus only while it reads, and its READ_DONE starts the next column.

Every analog device is sg13_hv MOS, cap_cmim or rppd. The analog supply is 3.0 to 3.6 V, the
switch logic runs at 1.08 to 1.32 V, and the column works from 0 to 85 C. A synthesisable
SystemVerilog sequencer runs the frame transfer, the offset suppression, the row reset, the
integration and the binning.

Block diagram
-------------

::

   pixel array (the bench's pixel model)
   FD --SF--select--> COL --Cc--+-- G --PMOS follower--> VBUF --write--+-- MLINE --sel[k]--| Cm |-- VSSA
                                |                                      |    16 cells and a dummy
                  VCLP --clamp--+  (VCLP = VREF - Vsg, replica)        read
                                                                       |
                    integrator: OTA, Cint, Cf and their switches       S (OTA -)
                    VREF --ref-- P (OTA +)   Cf: fb (across the OTA) or flip (P to VREF)
                    Cint from S to OUT_COL   az: OUT to S   oclamp: OUT_COL to VOUT0   integ: OUT to OUT_COL
                    colsel: OUT_COL to BUS (2 pF, shared by the array's columns)
   sequencer (VDDD) --> 27 level shifters --> switch gates at VDDA, the selects' complements at VHOLD

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - column_buffer
     - Cc (2 pF), NMOS clamp of G to VCLP, replica diode, PMOS follower with its well on its source,
       12 uA source, saturation clip and lift, 5 uA pixel-column load, write gate; drawn and
       extracted (5,972 um2)
   * - memory_column
     - 17 cells of a transmission gate and a 2 pF capacitor of two cap_cmim units; cell 16 is the
       dummy; drawn and extracted (35,606 um2)
   * - ota
     - NMOS-input folded cascode, 44 uA tail, wide-swing NMOS mirror, bias mirror from IBIAS
   * - flip_network
     - Cint and Cf (2 pF each) and the switches ref, fb, flip, az, oclamp, integ, colsel and read
   * - integrator
     - ota and flip_network, drawn and extracted (12,635 um2)
   * - level_shifter
     - 1.2 V to 3.3 V cross-coupled shifter with true and complement outputs
   * - sequencer
     - phase counter and registered switch decoder (rtl/sequencer.sv)

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Use
   * - VDDA
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - switch logic supply
   * - VSSA
     - supply
     - 0 V
     - ground
   * - IBIAS
     - in
     - 5 uA into the pin
     - bias reference
   * - VREF
     - in
     - 1.9 V
     - clamp replica and OTA reference
   * - VOUT0
     - in
     - 0.7 V
     - bus level of a dark row
   * - VHOLD
     - in
     - 2.6 V
     - off level of the memory selects' PMOS gates
   * - COL
     - in
     - dark level about VDDA - 1.2 V, 0.72 V of swing for 1 V of pixel-model input
     - pixel column line, loaded by 5 uA
   * - BUS
     - out
     - 0.7 V dark to 1.41 V at full scale, 2.11 V for a full-scale binned pair
     - horizontal bus of 2 pF, shared by the array's columns
   * - CLK
     - in
     - VDDD logic, 50 MHz
     - sequencer clock, one tick is 20 ns
   * - RST_N
     - in
     - VDDD logic
     - asynchronous reset, active low
   * - FRAME_START
     - in
     - VDDD logic
     - writes a frame of 16 rows
   * - READ_START
     - in
     - VDDD logic
     - reads the frame back
   * - BIN
     - in
     - VDDD logic
     - reads two-row pairs by charge summation
   * - SUPPRESS
     - in
     - VDDD logic
     - runs the capacitor flip before the first row
   * - STANDBY
     - in
     - VDDD logic
     - lets the column sleep whenever it is idle with nothing held
   * - ROW_VALID
     - out
     - VDDD logic
     - the bus holds a row
   * - READ_DONE
     - out
     - VDDD logic
     - one tick high as the read ends and the column select opens; starts the next column
   * - PIXEL_SELECT, PIXEL_RESET, PIXEL_TRANSFER
     - out
     - VDDD logic
     - row timing for the pixel array's row driver

Give each reference through a low-impedance source. The benches give one column each reference
through 1 kOhm. An array's driver feeds every column, so see "In an array" below for what it must
deliver.

Operation
---------

A frame starts WAKE_TICKS (5 us) after FRAME_START, in every column, asleep or awake. The pixel row
is then selected and reset for 3 us with the clamp closed, so that G sits on VCLP. In the first 2 us
of that preamble write is open and park holds MLINE at VREF with all 17 cell selects closed, so that
every cell starts the frame at VREF, whether power-up left it at 0 V or a read at the virtual
ground. Each of the 16 rows then takes 2 us: the pixel resets and COL settles, the clamp holds G on
VCLP and opens, the pixel transfers its charge and COL falls by the signal, and write and the row's
select close so that the follower writes the stored level. The select opens one tick before write,
so that the cell keeps only the select's own charge. On the first row the dummy is written with the
dark level between the clamp's release and the transfer, which makes the clamp's charge and the
follower's offset common to the dummy and every cell. The stored levels lie between 1.1 V (full
scale) and 1.9 V (dark).

A read starts on READ_START. With SUPPRESS high it first runs the offset suppression: in S1 the
OTA is in unity gain with Cf shorted, in S2 the dummy's charge lands on Cf together with the OTA's
offset, and in S3 Cf is flipped between VREF and the OTA's positive input, so that the virtual
ground S sits at the dummy's level. Each row then has a row reset, in which the bus rests on VOUT0,
and an integration, in which the cell's charge moves onto Cint. The bus settles to

    BUS = VOUT0 + (Cm / Cint) (Vdummy - Vk)

and ROW_VALID is high in the hold that follows. With BIN high the second cell of a pair is
integrated onto the same charge, so a pair reads at gain two. With SUPPRESS low, ref stays closed
and Cf idle, and the bus carries the offset before suppression.

A read that starts less than 0.8 us after the end of a frame first waits until that time has
passed, because the pixel's deselect at the end of a frame pulls VREF low for about that long.

.. list-table:: Phase lengths (ticks of 20 ns)
   :header-rows: 1

   * - Phase
     - Ticks
     - Time
   * - Wait after FRAME_START, and wake count
     - 250
     - 5 us
   * - Frame preamble
     - 150
     - 3 us
   * - Frame-transfer row
     - 100
     - 2 us
   * - Wait after a frame, at most
     - 40
     - 0.8 us
   * - Open, S1, S2, S3
     - 2, 15, 20, 3
     - 0.8 us
   * - Read row (reset, integrate, hold)
     - 15, 25, 20
     - 1.2 us
   * - Binned pair (reset, two integrations, hold)
     - 15, 50, 20
     - 1.7 us
   * - Close
     - 2
     - 40 ns

A whole frame transfer takes 35 us after its 5 us wait, a full-resolution read 20.0 us and a binned
read 14.4 us.

.. figure:: plots/timing.png

   Switch timing of the first frame row and of a suppressed read of one row and one binned pair
   (1 = closed). Drawn by doc/plots.py from the reduced benches' schedules, which
   tests/test_schedule.py holds equal to the sequencer's, tick by tick.

Power-up
--------

Hold RST_N low while the supplies come up, and bring VDDD up no later than VDDA. While VDDD is at
0 V, both pull-downs of each level shifter's cross-coupled pair are off and one inner node floats,
so its output stage conducts and the column draws far more than its awake current from VDDA and
VHOLD. From the later supply the bias settles and every switch gate reaches its reset state in
3.30 to 3.53 us over the five corners (start-up bench, row startup). The first frame after
power-up finds every cell at 0 V, and the preamble's clear brings each to VREF, so that frame
reads at 0.130 to 0.165% INL (first-frame bench, row inl_first_frame). Both figures come from the
sign-off run of CI on commit fe7a0bc, with all three blocks extracted.

Start requests while busy
-------------------------

The sequencer takes the rising edge of FRAME_START and READ_START, so a pulse of several ticks is
one request. A request that comes while a frame or a read runs is held and served as soon as the
sequencer is back in IDLE. One request of each kind can wait, and a second request of a kind that
already waits merges with it. A held read keeps the BIN and SUPPRESS levels that it had at its own
edge. When both kinds wait, they run in the order they came, and a held read still waits out the
0.8 us after a frame. RST_N clears whatever waits.

This lets you start the read of a frame while its transfer still runs, and start the next frame
while the last one is read. A second read of the same frame finds the cells at the virtual-ground
level that the first read left, so it reads dark.

Standby
-------

A column sleeps between its own frame and read. While STANDBY is high and the sequencer is idle with
nothing held, the sequencer opens write and a tick later closes park and sleep. sleep opens the path
from IBIAS into the OTA's reference stack, holds nbias at VSSA and holds pbias and pcasc at VDDA, so
that every current of the OTA and the column buffer stops. park holds MLINE at VREF through a small
gate of its own, so that the off selects keep their reverse gate drive while the follower is off.

A request or a falling STANDBY ends the sleep and starts the wake count of 250 ticks (5 us). park
stays closed and write open until two ticks before the count runs out, while the bias comes back.
A read asked of a sleeping or counting column starts as the count runs out, and a read asked of an
awake column with its count done starts at once. RST_N loads the count. Lower STANDBY of the next
column at the first ROW_VALID of the column that reads, and raise it again at the column's own
READ_DONE. The wake needs 3.86 us at its slowest corner, fs, against the 5 us of the count
(start-up bench, row wake_time, in the sign-off run of CI on commit fe7a0bc, all three blocks
extracted).

Feed IBIAS from a mirror output on the array's bias line. Once a column opens its IBIAS path, the
mirror's output saturates and carries no current.

In an array
-----------

The columns of an array share BUS, VREF, VOUT0, VHOLD, IBIAS's supply and the power rails. Give
every column FRAME_START at once, then READ_START to one column, and READ_START to the next when the
one before pulses READ_DONE. colsel joins a column to BUS from OPEN through CLOSE of its own read
only, and the next column closes its colsel two ticks after READ_DONE. The tile bench (two columns
on one 2 pF bus, each with its own pattern) reads every row of both columns right at tt and ss, with
no time in which both colsel are closed.

An idle column loads BUS with its open colsel, 30.6 to 31.5 fF over the five corners (references
bench, all three blocks extracted, in the sign-off run of CI on commit fe7a0bc). The
specification's 2 pF stands for the wire and every off colsel together, so it covers about 60
columns on one bus segment.

.. list-table:: Load of one awake column on each pin (references bench and column bench in the sign-off run of CI on commit fe7a0bc, all three blocks extracted; range over the five corners)
   :header-rows: 1

   * - Pin
     - Idle DC current into the column
     - Load capacitance in idle
     - Frame end into sleep (0.8 us)
     - Suppression (OPEN to S3)
     - Row reset after a full-scale row
   * - VDDA
     - 86.9 to 87.4 uA, and 5 uA into IBIAS from the bias line
     -
     - 4.89 to 5.29 pC
     - 70.5 to 71.3 pC
     - 26.6 to 26.9 pC
   * - VREF
     - 3.01 to 3.05 uA
     - 1.92 to 2.32 pF
     - 0.44 to 0.47 pC
     - 2.41 to 2.44 pC
     - 0.91 to 0.92 pC
   * - VOUT0
     - under 0.1 uA
     - 1.87 to 2.27 pF
     - 3.46 to 4.22 pC
     - -3.58 to -3.59 pC
     - -2.73 to -3.08 pC
   * - VHOLD
     - under 0.001 uA
     - 0.27 to 0.28 pF
     - under 0.01 pC
     - 0.05 to 0.06 pC
     - under 0.001 pC
   * - VDDD
     - under 0.2 uA
     -
     -
     -
     -

The column bench's column falls asleep three ticks after its frame, so its frame end holds the
entry into sleep, with S pulled towards VSSA by the bench's stand-in for a long sleep. VOUT0's
charge in that window is mostly Cint's, as S falls with out_col held on VOUT0. A column that stays
awake after its frame drew 71.4 to 72.3 pC from VDDA, 4.12 to 4.67 pC from VREF and under 0.01 pC
from VOUT0 in the same window (column bench in the sign-off run of CI on commit c6c1a69, before the
standby).

A charge is positive into the column. In the suppression and in each row reset the bus returns
its charge to VOUT0 through oclamp, so VOUT0 sinks it. Only the reading column does so, while every
column draws on VREF at the frame end at once.

In a flat frame every column draws at once, so each sees its driver's impedance times the number of
columns. At ss and 85 C every row of the column bench holds with up to 30 kOhm per column on VREF and
up to 3 kOhm on VOUT0 (the corners document, Source impedance of the references, run with the
sequencer before the preamble's clear and not repeated since). For 1,000 columns a VREF driver must
therefore stay under 30 Ohm, which also keeps the 0.8 us wait after a frame sufficient, and must
deliver 3.0 mA of DC current and about 4.7 nC in each frame end. A VOUT0 driver must stay under
3 Ohm by the same reckoning, which is conservative, because in a read only one column returns its
charge to VOUT0.

In every frame's preamble VREF also charges the 17 cells to its own level through park, about
2 pF for each volt that a cell sits from VREF. The first frame after power-up, whose cells start at
0 V, drew 65 to 78 pC a column from VREF in its preamble over the five corners (first-frame bench,
in the sign-off run of CI on commit fe7a0bc), so 1,000 columns draw up to 78 nC there.

Power of an array
~~~~~~~~~~~~~~~~~

The figures in this section come from the sign-off run of CI on commit fe7a0bc, with all three
blocks extracted. An awake column draws 313.1 uW at tt, averaged over its frame and read with both sleeps and both wake
counts left out
(column bench, row power, which holds the power of an awake column). A sleeping column draws
0.0130 uA at most, at ff and 85 C, from VDDA, VREF, VOUT0, VHOLD and the IBIAS mirror together
(references bench, row standby_current). VDDD adds up to 0.114 uA at ff, the leakage of the level
shifters and of the bench's kit inverters, which the row leaves out. One wake takes 288 pC from VDDA at tt, IBIAS
included, against 483 pC in the same 5 us of an awake, idle column (start-up bench).

The table works out the average for an array of 1,000 columns that writes a frame and then reads
every column once at full resolution, with the controller's wake of the next column at the first
ROW_VALID of the column that reads. It is arithmetic on the figures above, not a simulation of an
array.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Frame period: the 5 us wait, the 35 us frame and 1,000 reads of 20.04 us with the two-tick
       hand-over
     - 20.12 ms
   * - Time one column is awake: the frame with its wait (40 us), the wake from the first ROW_VALID
       of the column before, 1.6 us into its read (18.5 us), and its own read (20.0 us)
     - 78.5 us
   * - Average power of one column at tt, 313.1 uW for 78.5 us and its sleep current of 0.0053 uA at
       3.3 V for the rest of 20.12 ms
     - 1.24 uW
   * - Average power of 1,000 columns at tt
     - 1.24 mW, against 313 mW with every column awake

Characteristics
---------------

The table holds every row of the specification and of the project's own, from the sign-off run in
the clean-clone ``.ci/run`` of commit fe7a0bc, whose circuits, benches and logic this datasheet describes. Worst is the figure at the worst corner (Where), or the worst corner's sigma over 20
mismatch samples. The benches simulate the extracted netlists of the three drawn blocks, the integrator,
the memory column and the column buffer, in place of their schematics, and the level shifters as
schematics with estimated wire loads. The sign-off command calls such a row "met on the schematic"
because the level shifters are not drawn. In that sense, every row below comes from the three
extracted blocks and the schematic shifters, except these:

.. list-table::
   :header-rows: 1

   * - Rows
     - Source
   * - read_noise, snr_gain
     - the model, with its parameters from .noise runs of the same netlists at the corner and 85 C
   * - model_agreement
     - the model against a transistor chain of the same netlists
   * - droop, saturated_store, clip_error, clamp_junction_buffer
     - the extracted buffer and memory, because these benches hold no integrator
   * - memory_droop, buffer_inl
     - the extracted memory column alone (signoff/memory.toml) and the extracted buffer alone
       (signoff/buffer.toml)
   * - core_stability
     - the extracted integrator alone (signoff/core.toml)
   * - sequencer_bench, sequencer_reset, flow_violations, flow_setup_slack, flow_hold_slack
     - the sequencer's RTL in Icarus, and its netlist after the stock OpenROAD flow
   * - offset_before, snr_gain
     - stretch rows, printed and gating nothing

The stretch row snr_gain misses its 4.5 dB: the dummy's, S1's and Cf's noise is common to both
cells of a binned pair and adds coherently, so binning gains 1.7 to 2.0 dB. The budget of the plan (Frame-memory
column architecture, Budgets) found no lever that reaches 4.5 dB without cutting those terms.

.. include:: plots/rows.rst

Curves
------

Every plot is drawn by ``make records plots`` (doc/plots.py and model/records.py) from the sign-off
run in the clean-clone ``.ci/run`` of commit fe7a0bc, and the files are committed with their generator.

.. figure:: plots/transfer.png

   Transfer curve of the column bench at tt (15 pattern levels over 1 V of pixel-model input,
   extracted integrator) with its least-squares line, and the deviation from that line. The model's
   curve is its 64-level record at ss (``make records``, parameters from the model bench at ss).
   The INL is measured with the column bench's pattern. Each cell couples to its neighbours by
   about 2 fF in the extracted memory column, and the dummy to cells 6, 8 and 9, so the INL and the
   level of a whole read depend on the image.

.. figure:: plots/settling.png

   Bus of the full-scale row during its integration at fs, where settling is slowest (column bench,
   extracted integrator), against the level it holds at the end of the integration.

.. figure:: plots/noise.png

   Noise of each sampling event referred to COL at ff and 85 C, 1 uV under the worst corner, fs
   (noise bench).
   Blue events happen once for each cell, orange ones are common to both cells of a binned pair,
   and green ones happen once a read.

.. figure:: plots/droop.png

   Droop of a cell at 1.1 V at ff and 85 C against the hold time: the model's I t / C with the
   leakage from the model bench's DC run at ff, and the droop bench's 33 ms figure (schematic).

.. figure:: plots/offset.png

   Offset of 20 columns (mismatch samples) at tt before and after suppression, about each set's
   mean (offset bench, extracted integrator, memory and buffer).

.. figure:: column_layout.png

   The column's strip, 93.8 um by 582.5 um: the drawn column buffer at the bottom, the memory
   column and the integrator on top (``make picture``).

The model
---------

The Python model (model/column.py) has one function for each mechanism, each with its equation:
the charge-transfer gain (Cm / Cint) / (1 + 1 / (A beta)), injection and feedthrough steps, the
residual offset that the flip leaves, droop as I t / C, sampled kT/C with an excess factor, and
the noise sum of one cell and of a binned pair. Its functions take capacitors, currents and
temperature, and tests/test_model.py checks them against known answers.

The model bench runs the block simulations at each corner: the capacitors of the netlists, the
OTA's open-loop gain and input capacitance, DC sweeps of the pixel follower and the buffer with ac
gains of FD and the Cc divider, the first frame row at zero signal (dummy and dark-row levels), the
select charge on written cells, a dark read of the integrator and the leakage of off cells. The
model then predicts the bus for six pixel-model levels over 1 V, and the bench compares it with a
transistor chain of the pixel model and the extracted buffer, memory and integrator. The worst
difference is 1.25 mV at fs, and 1.12 to 1.22 mV at the other corners, within the 3 mV limit. The
model leaves out the coupling between neighbouring cells of the drawn memory.

The noise bench runs .noise in each sampling event's switch state and integrates it from 1 kHz to
10 GHz. ngspice has no periodic noise analysis, so the read noise is an estimate from .noise and
sampled kT/C. The bench checks in each log that every rppd and every closed switch makes noise and
that the devices' parts add up to the total. S1 and the row reset freeze the charge of the S island, island v(s) - Cint v(out_col), which the
bench reads through a noiseless probe. Every noise deck holds the cells it does not use, so that its
operating point converges without the transient fallback, and the model and noise benches fail any
deck whose log shows that fallback. At 85 C the read noise is 297 to 308 uV at COL (fs is the worst) in the
sign-off run of CI on commit fe7a0bc, against 350 uV.
Of that, the events common to every row of a read (the dummy's clamp and write, az at S1 and Cf's
storage) give 209 to 221 uV, frozen for the whole read, so they show as column stripes that change
from frame to frame. The events of each row give 208 to 219 uV, which shows as pixel noise. Both
parts add in quadrature to the read noise (stretch rows noise_common and noise_row, no limit).

``make records`` writes the model's long records from the parameter files of the same sign-off
run: the 64-level linearity curve at ss (INL 0.112% of full scale against the least-squares line),
droop against hold time at ff (7.14 mV in 33 ms, against the droop bench's 7.03 mV), and read noise
against temperature at ff. Each event's excess over kT/C is held at its 85 C value, so the noise
falls as the square root of absolute temperature.

.. list-table:: Read noise against temperature, ff (model, from the noise bench at ff and 85 C)
   :header-rows: 1

   * - Temperature
     - Unbinned (uV at COL)
     - Binned pair (uV at COL)
     - SNR gain (dB)
   * - 0 C
     - 268.4
     - 439.4
     - 1.74
   * - 27 C
     - 281.3
     - 460.6
     - 1.74
   * - 55 C
     - 294.2
     - 481.6
     - 1.74
   * - 85 C
     - 307.3
     - 503.2
     - 1.74

What was not run
----------------

Each row ran at the five corners of the specification (tt; ss at 3.0 V and 0 C; ff at 3.6 V and
85 C; sf at 3.6 V and 0 C; fs at 3.0 V and 85 C), or at the corners its row names. Mismatch ran on
the offset bench only, 20 samples at each corner. The following were not run in the sign-off run:

- Mismatch on the whole-column, binning, model and noise benches. ``make mismatch`` ran the column
  and binning benches with five samples at ss and ff, as the corners document records.
- The crossings of the supply and temperature ranges beyond the five corners, which
  ``make crossings`` ran once, as the corners document records.
- Temporal noise in a transient. The figure is an estimate from .noise and sampled kT/C.
- A layout of the level shifters and the sequencer, which are schematics or RTL with estimated
  wire loads, and of the wires between the three drawn blocks, which the strip's distances give as
  loads.
- A sleep longer than about 1 us. The column bench stands for a long sleep with a kit switch that
  pulls S to VSSA, the rail towards which leakage drove S at about 0.3 V/ms in a schematic run of
  a 1 ms sleep at ff and 85 C, and the start-up bench wakes the column from there. An array of more than two columns, whose standby power the table under
  Power of an array works out by arithmetic.
- The sequencer's routed netlist in a gate-level simulation. The flow's figures are its router's
  DRC count and its static timing at the slow and fast corners.
