Design review
=============

The plan of the column was reviewed before design work by working concrete cases through it at the
worst corner. The table keeps each finding with its severity, the fix that the design carries, and
the bench or run that covers it. A second set of cases, found by reading the plan and the
specification, follows it as C1 to C4. Figures are from schematic simulation and name their bench.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Every bench on the whole column with the sequencer, and the offset row's samples on a 6 us
       whole-column deck, needs 205 to 240 core-minutes, over CI's time on a 2-core machine.
     - Serious
     - Only the column bench runs the sequencer. The offset and binning benches are reduced decks
       driven by pulses through kit inverters. Droop and start-up run without a clock.
     - The CPU time of each bench at tt, in the table below, and the time of the whole CI run.
   * - R2
     - Read noise reaches the limit with 1 pF capacitors at ff and 85 C.
     - Serious
     - Cm, Cint, Cf and Cc are 2 pF cap_cmim, and the OTA tail carries 36 uA.
     - ``read_noise`` at every corner at 85 C, from the noise bench (2 pF everywhere, a 44 uA tail).
   * - R3
     - The hv PMOS's gate-induced drain leakage droops a cell far past 15 mV at ff when its gate
       turns off at VDDA.
     - Serious
     - The memory selects' complement turns off at VHOLD (2.6 V).
     - The droop bench at ff, which also prints ``droop_at_vdda_mv`` for the VDDA case.
   * - R4
     - The second cell of a binned pair settles in about 430 ns at ss while the first still loads S.
     - Serious
     - sel[k] opens one tick before sel[k+1] closes.
     - The binning bench's ``settle_ns`` at every corner (row settling_binned).
   * - R5
     - INL against the end points fails from the pixel model's body effect alone.
     - Serious
     - INL is taken against the least-squares line, and the end-point figure is printed beside it.
       The pixel model keeps its follower high and uses a drain-side select.
     - The column bench's ``inl_pct`` and ``inl_endpoint_pct`` at every corner, extracted.
   * - R6
     - With integ closed during suppression, Cint shares the dummy's charge with Cf.
     - Minor
     - integ stays open from S1 to S3 in the sequencer.
     - The offset bench's ``residual_mv``, and the sequencer bench, whose column model shares the
       dummy's charge between Cf and Cint if integ closes in S2 and so moves every suppressed row.
   * - R7
     - A 10 kOhm az gate puts a pole near the crossover.
     - Minor
     - The az gate is NMOS 2 um with PMOS 6 um, 2.1 kOhm at 1.9 V at ss.
     - The stability bench's ``pm_az`` at every corner, on the extracted integrator in both
       configurations.
   * - R8
     - A saturated pixel drives the stored level below 1.0 V.
     - Minor
     - A clip in the column buffer limits how far COL falls below its dark level.
     - The saturated row of the column bench and ``vbuf_min_v`` of the buffer bench.
   * - R9
     - At sf the level shifter's pull-down can lose to a minimum PMOS.
     - Minor
     - Long, narrow cross-coupled PMOS loads, sized at sf.
     - The start-up bench and the column bench at sf.
   * - R10
     - Binned full scale near the OTA's ceiling, read path resistance, Cp at P, offset bench
       length, binned SNR and the binned az offset.
     - Minor
     - Each is budgeted in the plan.
     - ``fullscale_out_v`` of the binning bench. The binned SNR gain is a stretch row of the model.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Between frames no pixel is selected and COL sits at 0 V. When the first row drives COL up,
       the replica that sets VCLP can only sink 3 uA, so G is still high when the clamp opens and
       the dummy stores that error for every row.
     - Serious
     - The sequencer holds pixel 0 selected and in reset, with the clamp closed, for 3 us before
       the first row.
     - The column bench starts with no pixel selected and COL at 0 V.
   * - C2
     - A saturated pixel drives G towards -0.8 V and forward biases the clamp junction beside the
       held cells. ngspice has no lateral substrate collection.
     - Serious
     - The clip acts on COL, so G stays above about -0.2 V.
     - ``g_min_v`` of the column bench at every corner and of the buffer bench.
   * - C3
     - A READ_START for each row would return the column to idle between rows, and the offset
       correction on Cf would decay by charge sharing with P.
     - Serious
     - READ_START reads the whole frame back to back, with flip closed and ref open until the last
       row.
     - The column bench reads 16 rows from one READ_START.
   * - C4
     - INL and settling are specified on the extracted layout, and no planned run measures them
       there.
     - Serious
     - The column bench will run with the extracted integrator in place of its schematic.
     - Every column bench simulates the extracted integrator (``signoff run signoff/column.toml``),
       and the notes of each run list no schematic of the integrator.

Findings of the review of the drawn core's plan
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The stability bench opened the loop between S and the OTA's inverting input and held P and
       OUT with inductors. In a flat extracted netlist S and P are inner nets, and a deck that
       builds ota and flip_network itself keeps simulating their schematic.
     - Serious
     - The integrator has ports of its own for the OTA's inverting input (inn), P and the OTA
       output. cells/column.spice and every deck tie inn to S outside the cell, and the stability
       bench instantiates the integrator.
     - ``core_stability`` in signoff/core.toml and ``stability`` in signoff/column.toml, both on the
       extracted integrator.
   * - D2
     - A one-cell-at-a-time rule fails the first row's precharge, and a slip that selects the next
       cell in the tick that releases the last escapes it.
     - Serious
     - Break-before-make gaps of one tick, with the first row's precharge as the only overlap.
     - ``sequencer_bench``, whose gap select rule fails the planted fault ``next_cell_early`` once
       for each binned pair.
   * - D3
     - Taking the reduced benches' pulses from a whole sequencer run would make the offset bench ten
       times longer.
     - Serious
     - The compressed frame write stays, as a stated reduction. The read phases' lengths and inner
       edges come from the sequencer's localparams.
     - tests/test_schedule.py in Icarus, which checks the offset and binning schedules against the
       sequencer phase by phase.
   * - D4
     - A model chain driven at COL over 1 V clips on the buffer's lift, and a chain with the pixel
       but no front-end term differs by the follower's gain.
     - Serious
     - The chain is driven from the pixel model, and the model gets a front-end function whose gain
       and bow come from DC sweeps of the pixel follower and the buffer and ac gains of FD and the
       Cc divider at the same corner.
     - ``model_agreement`` at every corner, from the model bench's chain of six levels over 1 V of
       pixel-model input.
   * - D5
     - A shrunk OTA input pair barely moves the integrated noise of a single-stage loop, and
       settling fails first.
     - Serious
     - The planted circuit fault of the model is a slip that the model has no mechanism for. A
       select PMOS drawn far too narrow, or left out, did not serve: at ss the select NMOS alone
       completes a transfer that ends near 1.9 V, and the agreement moved only from 0.56 mV to 0.96
       and 1.38 mV. Memory selects drawn 4 um long do serve (38.7 mV at ss).
     - The planted fault ``long_select``, aimed at ``model_agreement``.

Minor points of the same review
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Point
     - What the design does
     - Covered by
   * - The two sequencer rows share one bench name.
     - One command bench named sequencer runs the self-checking bench and the reset test in Icarus
       and prints both figures.
     - ``sequencer_bench`` and ``sequencer_reset``
   * - Counting the read's noise alone gives about 175 uV and an SNR gain near 6 dB, which is not
       the specified figure.
     - The noise sum holds every sampling event that reaches a read: clamp and write of the row and
       of the dummy, az at S1, Cf's storage, az at row reset, VOUT0 on Cint and the integration.
       The dummy's, S1's and Cf's terms are common to both cells of a binned pair and add
       coherently.
     - ``read_noise`` and the stretch row ``snr_gain``
   * - Mismatch rows on the whole-column bench cost about 9 CPU-minutes a sample.
     - Mismatch rows run on the reduced offset deck only.
     - ``offset_residual`` and ``offset_residual_last_row``, 20 samples at each of five corners

Cases found in the first column
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The column and buffer benches reached their operating point only through the transient
       fallback, and with VREF at 2.0 V the column bench failed with "timestep too small". At the
       operating point every sequencer output reads 0, so every switch is open and S, P, OUT, Cf's
       plates, G and MLINE have no DC path.
     - Serious
     - The column bench holds clamp, write, ref, fb, az and oclamp closed while RST_N is low, as the
       sequencer's reset does, and both benches start the pixel's FD and photogate at defined
       levels.
     - Every bench of a sign-off run carries no fallback note. Each bench was also run once with
       all references 100 mV low, all 100 mV high, and VREF alone at 1.8 and 2.0 V, at tt.
   * - E2
     - Frame rows took 1998 to 2081 ns and read rows 1199 to 1280 ns, and at tt and 85 C only 15
       rows were read. The Icarus shim rounds each input to the sequencer's 10 ns time unit, and
       the bench clock's edges sat on that grid, so a rising edge could fall in one step with the
       falling edge before it.
     - Serious
     - The bench clock rises 5 ns past a grid line. READ_START and the stop time come from the
       sequencer's own tick table, with 10 ticks of margin.
     - The column bench's ``timing_errors``, which fails the bench when any row is off its tick
       count by more than a quarter tick.
   * - E3
     - A read right after a frame stored a low VREF on Cf. The pixel's deselect pulls COL down
       through Cc and the closed clamp, and the replica draws VREF down by 5 mV through its
       1 kOhm for about 0.8 us.
     - Serious
     - The sequencer waits in SETTLE until 40 ticks have passed since the frame. The offset and
       binning schedules insert the same wait.
     - tests/test_sequencer.py in Icarus, and the dark level against idle time in the corners
       document.
   * - E4
     - The bus rested on VD in row reset, because az shorts OUT to S, and slewed 1.2 V to VOUT0 when
       integ closed. The dark row settled in 326 ns at ss and 85 C, under 20% of margin.
     - Serious
     - The bus hangs on Cint's bottom plate behind integ, and oclamp holds it on VOUT0 through row
       reset. The OTA's input pair, tail and PMOS cascodes grew, so that a bright row settles
       faster too.
     - The column and binning benches' ``settle_ns``, extracted, at every corner and at ss and 85 C
       (rows settling_slow_hot and settling_binned_slow_hot).
   * - E5
     - The bus now takes its charge from VOUT0 at every row reset, up to 2 pF times 1.7 V, and integ
       sits inside the integrate loop with the bus behind it.
     - Minor
     - integ is NMOS 6 um with PMOS 16 um, near 1 kOhm. The bench gives VOUT0 through 1 kOhm, and
       oclamp closes 280 ns before the OTA's reset ends, so VOUT0 recovers within the phase.
     - ``pm_integrate`` of the stability bench, and the dark level of every row in the column bench.
   * - E6
     - The offset bench's last row read 0.4 to 0.9 mV above its first suppressed row.
     - Minor
     - None needed. The reduced deck writes the two rows back to back, and the second stores a lower
       level by the same amount, while P moves by under 0.02 mV over the wait.
     - ``shading_mv``, ``shading_stored_mv`` and ``shading_p_mv`` of the offset bench, in the
       corners document.
   * - E7
     - The first frame after power-up read at 0.334% INL at fs, because each row's 1.9 V precharge
       coupled onto the cells written before it.
     - Serious
     - The preamble clears every cell to VREF through park.
     - ``inl_first_frame`` at every corner.

Review of the column as built and of the array tile
---------------------------------------------------

The landed column was read as a design review, and the plan of the array tile was reviewed against
it. The runs named below are ``signoff sim`` runs of the sources of commit 6f0975a or later, whose circuits are the same, with the extracted
integrator, one thread a run, unless the entry names the sign-off run of CI.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Two columns on one bus. Cint's bottom plate, integ and oclamp sat on BUS, and an idle column
       holds oclamp closed, so it clamped the bus to VOUT0 through about 3 kOhm while the other
       column integrated.
     - Serious
     - Cint's bottom plate, integ and oclamp moved onto the column's own node out_col, and colsel
       joins out_col to BUS only from OPEN through CLOSE of the column's read.
     - The tile bench at tt and ss (rows tile_function, tile_colsel_overlap, tile_held_move). With
       B's colsel held closed in a scratch copy on the schematic integrator at tt, A read 4 of 4
       rows wrong with 5642 ns of overlap.
   * - G2
     - The sequencer opened write and sel16 in the same tick at the end of the dummy's write, a race
       between two shifters. The offset bench opened sel16 first and wrote with no transfer pulse,
       so its samples never saw the race.
     - Serious
     - sel16 opens one tick before write (DUMMY_SELECT_END). The offset bench writes its three rows
       with the sequencer's frame-transfer rows, transfer pulse included.
     - tests/test_schedule.py checks every frame row of the offset and binning schedules against the
       sequencer, and catches a dummy select that opens with write. Offset rows at tt, 20 samples,
       before and after, in the corners document.
   * - G3
     - The start-up bench checked BUS as the OTA's output, though oclamp holds it on VOUT0 in reset,
       and compared the biases only with their own final values. With the OTA's inputs exchanged,
       OUT latched to a rail and ready_us did not move.
     - Serious
     - The bench checks S and OUT against VREF within 20 mV, and nbias and pbias within 20 mV of a
       kit mirror unit diode-connected at its design current of 1 uA.
     - ``startup`` at every corner, and the planted fault ``ota_inputs_exchanged`` (schematic and
       layout alike, so LVS still matches), aimed at it.
   * - G4
     - The documents gave figures that the design no longer produced (83 degrees of margin, a
       residual of 0.12 mV, a start-up of 3.4 us) and called switch pairs mirrored that are not.
     - Serious
     - Every figure in the README, the datasheet, the failure notes and this review names its run.
       The layout table says which pairs are mirrored. The OTA's comments give the tail's share of
       the cascode branches (32.5 less 22 uA).
     - Reading the documents against the sign-off run of CI that they name.
   * - G5
     - At ss and 85 C with VOUT0 at 0.6 V a frame row measured 100.27 ticks and failed the column
       bench, because output edges were taken from analog waveforms at the steps the simulator chose.
     - Serious
     - The row lengths and the measuring windows come from the sequencer's own output events,
       written by ngspice's eprvcd at their event times. The quarter-tick tolerance stays.
     - The crossing ss_85C_vout0_0.6V in the corners document. tests/test_timing.py runs the
       sequencer in d_cosim with a lost and a late clock edge, and both are caught.
   * - G6
     - The column bench at ss and 0 C took 1658 s of a 2076 s CI, because Sparse 1.3 ordered its
       matrix with 4.6 times the fill-in of tt. With KLU the settling at ss and 85 C moved by 4.6 ns.
     - Serious
     - Every transient deck but the model's uses KLU. The settling exit is interpolated between
       the time points around it, instead of taken at the next point.
     - Both solvers' column figures in the corners document, the settling at ss and 85 C within
       1 ns between them, and the CPU table below.
   * - F1
     - colsel on the OTA output would rest the bus on VD in every row reset and bring back the 1.2 V
       slew of a dark row.
     - Serious
     - colsel sits between out_col and BUS, never on OUT. integ and colsel are 12/32 um each, so
       the pair stays under 1 kOhm up to 2.4 V.
     - ``settling`` and ``settling_slow_hot``, and ``stability`` and ``core_stability``, whose az and
       integrate phases have colsel closed in the loop.
   * - F2
     - Extraction hides the nets that benches probe. The benches read cell0 to cell16, G, VBUF and
       VCLP, set .ic on the cells and G, and the noise bench looked its switches up by name, none of
       which a flat extracted block keeps.
     - Serious
     - The memory column labels cell0 to cell16 and the buffer g, vbuf, vclp, clip_gate and lift in
       their top cells, and the labels survive LVS as net names. The noise bench finds every switch
       by its gate nets and the nets its channel joins, in the schematic and the extracted netlist
       alike.
     - Every bench of signoff/column.toml on the three extracted blocks, in the sign-off run of CI.
   * - F3
     - Row selects shared between columns would join column B's cell to B's MLINE while A reads.
     - Serious
     - A tile keeps its own sequencer, level shifters and memory selects.
     - The tile bench, wired as an array is, where B's held cells must not move in A's read.
   * - F4
     - A controller stepping at a fixed interval would start the next column inside the last row.
     - Serious
     - The sequencer pulses READ_DONE on the edge on which colsel opens, and decodes colsel from
       OPEN through CLOSE only.
     - The sequencer bench with two sequencers handing one bus over on READ_DONE, its rules one
       colsel, colsel and read done, and the planted fault ``colsel_late``.
   * - F5
     - The drawn buffer, colsel, a 27th shifter and a two-column bench would push CI past 30 minutes.
     - Serious
     - KLU in the transient decks, fewer and wider fingers in the integrator (101 MOS devices
       extracted against 128), one finger a select in the memory (34 MOS), the tile bench at tt and
       ss only, the model bench's decks run beside each other, the other configurations signed
       off beside the column's, and the charge floor of the step control (chgtol) at 1e-13 C in the
       switching benches' decks.
     - The CPU table below and the time of CI.

Minor points of the same review
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Point
     - What the design does
     - Covered by
   * - The replica and the follower have wells on different nets, so they can be matched only by
       well.
     - The buffer draws five wells in the order follower, replica, reference follower, replica,
       follower, about one centre.
     - The buffer_inl row of signoff/buffer.toml, and the column's INL row, both on the extracted
       buffer.
   * - The buffer's INL bench must write into a 2 pF cell, so that the write gate's injection lands on
       the right capacitance.
     - benches/buffer_inl.sp writes a cell of two storage units behind a memory cell's selects.
     - The buffer_inl row at tt, ss and ff.
   * - The datasheet must give each reference's load per column, and BUS's per off colsel.
     - The references bench measures each pin's idle current and its load by a 10 mV step, and the
       column bench integrates each reference's charge over the frame end, the suppression and a row
       reset.
     - The datasheet's section on arrays, from the sign-off run of CI.
   * - Droop at 1.0 and 2.0 V is the worst pair, an off colsel leaks about 70 pA, and colsel
       switches only at the ends of a read.
     - Checked and sound by the review's hand calculation. colsel adds no row offset, because it
       stays closed through the read. The leakage of an off colsel was not simulated on its own.
     - The droop rows, and the tile bench's ``held_move_uv``.

Review of standby and horizontal summation
------------------------------------------

The plan of the standby and of horizontal summation was reviewed against the built column. Standby
is built, and H3, H4, H5 and H7 are covered below. H1, H2 and H6 concern horizontal summation,
which is planned and not built, so they stand as planned fixes with the checks that will cover
them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - In horizontal summation an awake lender leaves its follower on the joined MLINE against the
       reader's virtual ground, which puts about 80 mV on Cf in S2 and gives a summed gain of about
       1.67.
     - Serious
     - Planned: the lender holds write, read and park open from before the pair switch closes
       until after it opens, asleep or awake. park already has a control of its own.
     - Planned for horizontal summation: the sequencer bench's pair rule, and the summed gain and
       rows in the tile bench at every corner. Not built.
   * - H2
     - A summed pair loses step when the reader is awake and the lender asleep, since the lender
       would wait out its wake.
     - Serious
     - Planned: the reader sends PAIR_START at its own OPEN, after any wake of its own, and the
       lender, which moves only passive switches, never waits for a wake.
     - Planned for horizontal summation: the sequencer bench with a pair in all four sleep
       combinations. Not built.
   * - H3
     - A sleeping column would start its frame 250 ticks after an awake one, with its clamp closed
       across the transfer of the row that the pixel driver is on.
     - Serious
     - Every FRAME_START waits WAKE_TICKS in every column, asleep or awake.
     - The sequencer bench's rules frame latency and in step, with two columns given one
       FRAME_START from each pair of sleep states, and the tile bench, whose column B sleeps and
       wakes before the frame while A stays awake (tile_function at tt and ss).
   * - H4
     - CI near 33 minutes, once the standby and the summed read add their runs.
     - Serious
     - The standby current from a short transient in the references bench, about 1 us of sleep
       in the column bench with S pulled to its rail, and the slow, hot settling rows first in
       the lock, so that their run starts first. The tile rows come first among the project's own.
     - The CPU table below and the time of the clean-clone CI run.
   * - H5
     - A READ_START right after RST_N during sleep would run S2 on a bias that is still cold.
     - Serious
     - RST_N loads the wake count.
     - The reset test, which releases a one-tick RST_N during sleep and checks that the READ_START
       and the FRAME_START right after it start no sooner than WAKE_TICKS later.
   * - H6
     - Sharing the two dummies after the S1 precharge leaves 9% of the offset before suppression.
     - Minor
     - Planned: share them at OPEN, while each MLINE sits at its own follower's level.
     - Planned for horizontal summation: the summed residual offset at tt and ff. Not built.
   * - H7
     - A column woken at the reading column's READ_START draws on VREF during that column's S2.
     - Minor
     - The array's controller lowers STANDBY of the next column at the first ROW_VALID of the
       column that reads.
     - The sequencer bench's hand-over with STANDBY, and the tile bench, whose column B is woken
       at A's first ROW_VALID (tile_function and tile_held_move at tt and ss).

CPU time of each bench
----------------------

The table gives the wall time of every run of each bench in the sign-off run of the clean-clone
``.ci/run`` of commit fe7a0bc, with the three drawn blocks extracted, added up from each run's
start to its end by doc/bench_times.py. Each ngspice run has one thread. The model bench runs its
five block decks, then its two dependent ones, beside three chain frames of two levels, and the
flow uses two cores. Nothing else ran on the machine's 8 cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes, all runs
     - Longest run, minutes
   * - offset
     - 100
     - 46.5
     - 0.9 (tt_sample_1)
   * - column
     - 6
     - 39.8
     - 7.0 (sf)
   * - first_frame
     - 5
     - 22.0
     - 4.6 (ff)
   * - binning
     - 6
     - 12.3
     - 2.3 (ff)
   * - startup
     - 5
     - 6.2
     - 1.3 (sf)
   * - tile
     - 2
     - 6.0
     - 3.0 (tt)
   * - model
     - 5
     - 4.8
     - 1.3 (ss)
   * - flow
     - 1
     - 2.5
     - 2.5 (tt)
   * - noise
     - 5
     - 1.9
     - 0.4 (fs_temp_85)
   * - references
     - 5
     - 1.4
     - 0.3 (sf)
   * - buffer
     - 5
     - 1.3
     - 0.3 (tt)
   * - stability
     - 5
     - 0.8
     - 0.2 (tt)
   * - sequencer
     - 1
     - 0.3
     - 0.3 (tt)
   * - droop
     - 1
     - 0.3
     - 0.3 (ff)

The total is about 146 minutes. The CI run of commit 55ba105 ran the same benches in about 252
minutes, so the machine's speed varies from run to run by a factor of up to 1.7. The whole CI run
took 26.5 minutes (1590 s), within its aim of 30, against 43.7, 48.5 and 32.4 minutes for commits
55ba105, 96492c5 and 3e95a3d, which `signoff/pending` records. The spec check took 1150 s of wall
time and the planted faults 411 s. The column bench's six runs and the offset bench's samples
started first and ended by 421 and 669 s. The first-frame runs, the longest of the project's own
rows, started 806 s into the spec check, once the rows of the lock had started all their runs, and
ended it at 1142 s.

These were tried against the CI time, each in a run named here:

.. list-table::
   :header-rows: 1

   * - Change
     - Effect
   * - The other configurations beside the column's, the model bench's decks at once and its chain
       in three frames (commit 223fa3a)
     - The core's 35 s hidden, and the faults from 312 to 270 s in the run of commit 8d02966
   * - The start-up bench's step capped at 50 ns rather than 10 ns, its ready time taken at the
       first point inside the bands (commit 1cf88e6)
     - 53 to 33 s a run at tt alone, ready time 3.047 to 3.053 us; ota_inputs_exchanged from 221
       to 177 s
   * - The column bench's step capped at 10 ns rather than 5 ns (``signoff sim`` at tt, not kept)
     - slower than with 5 ns, with more rejected steps; it had not ended when the 5 ns run had
   * - The offset bench's step capped at 200 ns rather than 40 ns (one run at tt, not kept)
     - 8% fewer time points and no shorter run, and the measures of the before and residual windows
       failed
   * - The integrator's parallel fingers merged, and apart from that its shorted dummies dropped, in
       copies of its extracted netlist (one offset run at tt each, not kept)
     - 4% and 9% less time on a shared machine, within the spread of repeated runs of one deck, so
       no redraw of the integrator was made for it
   * - The charge floor of the step control at 1e-13 C rather than the default 1e-14 C in the column
       configuration's options (commit 2e2eba9)
     - An offset sample 50 to 29 s and a column run at tt 9.8 to 6.4 minutes in ``signoff sim``
       runs, every figure within its margin (the corners document, Charge floor of the step
       control). Its clean-clone CI took 23.3 minutes and failed, as the noise bench's S2 deck found
       no operating point at fs and 85 C and a planted fault's start-up run stopped on a time step
   * - The same floor in the decks of the column, offset, binning and tile benches and the model
       bench's transient decks only (commit c4d0ba1, then 9e89fbd and c6c1a69 with the operating
       points of the noise, leakage and line decks repaired)
     - CI on a clean clone in 20.2 minutes for c4d0ba1, 22.4 minutes for 9e89fbd and 21.1 minutes
       for c6c1a69, each with SIGNOFF PASS on all four configurations and every planted fault
       caught; c6c1a69 gave every figure of 9e89fbd unchanged
   * - The standby, with sleeps and wake counts in the column, start-up, references and tile
       benches and two more planted faults (commits 06bd807, 0ad2460 and 1f2d14d)
     - CI on a clean clone in 23.3 minutes for 06bd807, which failed (the design failures document,
       The frame's end counted as a sleep entry, and the two entries after it), 27.3 minutes for
       0ad2460 and 26.6 minutes for 1f2d14d, each with SIGNOFF PASS on memory, buffer and core and
       SIGNOFF OPEN on the column, whose only open item is the uncaught fault pcasc_unheld
   * - The first-frame bench at the truncation tolerance of 1 that ngspice sets for a circuit with
       XSPICE devices, rather than xtrtol=7 (``signoff sim`` at tt, not kept)
     - 9.9 rather than 7.3 minutes, with INL 0.1458% against 0.1444%
   * - The first-frame bench's step capped at 20 ns rather than 5 ns (``signoff sim`` at tt, not
       kept)
     - 14,161 time points rather than 21,760 and 7.1 rather than 7.3 minutes beside more runs, while
       single residuals moved by up to 0.12 mV
   * - The first-frame bench and the preamble's clear (commit 55ba105)
     - CI on a clean clone in 43.7 minutes, with SIGNOFF PASS on memory, buffer and core and SIGNOFF
       OPEN on the column, whose only open item is still pcasc_unheld, and in 48.5 minutes for
       commit 96492c5 with every figure unchanged
