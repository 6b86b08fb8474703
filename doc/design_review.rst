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

CPU time of each bench
----------------------

The table gives the wall time of every run of each bench in the sign-off run of the clean-clone
``.ci/run`` of commit 4897e56, with the extracted integrator, added up from each run's start to its
end. Each ngspice run has one thread, except that the model bench runs its two chain frames beside
its block simulations, and the flow uses two cores. The machine's 8 cores were shared, so these are
upper bounds of the CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in a sign-off
     - Minutes, all runs
     - Longest run, minutes
   * - column
     - 6
     - 71.9
     - 23.4 (ss, 0 C)
   * - offset
     - 100
     - 68.1
     - 1.1
   * - binning
     - 6
     - 11.0
     - 2.7
   * - model
     - 5
     - 9.0
     - 2.2
   * - startup
     - 5
     - 6.1
     - 2.8
   * - noise
     - 5
     - 3.5
     - 0.8
   * - flow
     - 1
     - 2.2
     - 2.2
   * - stability
     - 5, and 3 in signoff/core.toml
     - 1.2
     - 0.3
   * - buffer
     - 5
     - 0.8
     - 0.2
   * - droop
     - 1
     - 0.2
     - 0.2
   * - sequencer
     - 1
     - 0.1
     - 0.1

The total is about 174 minutes. The spec check took 1496 s of wall time and the planted faults
132 s, and the whole of CI 1648 s, 28 minutes, on this machine's 8 cores. The column bench at ss and
0 C is the longest single run, and the column bench at ss and 85 C, which the sign-off starts only
once every offset sample has started, ends last, about 25 minutes into the spec check.
