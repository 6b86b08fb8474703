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
     - The noise run of the Python model, which is not built yet and is listed as open.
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
     - The column bench's ``inl_pct`` and ``inl_endpoint_pct`` at every corner.
   * - R6
     - With integ closed during suppression, Cint shares the dummy's charge with Cf.
     - Minor
     - integ stays open from S1 to S3 in the sequencer.
     - The offset bench's ``residual_mv``. The sequencer's own bench is not built yet.
   * - R7
     - A 10 kOhm az gate puts a pole near the crossover.
     - Minor
     - The az gate is NMOS 2 um with PMOS 6 um, 2.1 kOhm at 1.9 V at ss.
     - The stability bench's ``pm_az`` at every corner.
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
     - Not built yet. The drawn core is listed as open.

CPU time of each bench
----------------------

The CPU time of one run at tt was taken from ``signoff sim`` with one thread per ngspice run, as
user time. A whole sign-off runs each bench at five corners, and the offset bench 20 times at each.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU of one run at tt
     - Runs in a sign-off
     - Core-minutes
   * - column
     - 531 s
     - 5
     - 44
   * - offset
     - 26 s
     - 100
     - 43
   * - binning
     - 61 s
     - 5
     - 5
   * - startup
     - 28 s
     - 5
     - 2.3
   * - droop
     - 13 s
     - 5
     - 1.1
   * - buffer
     - 9 s
     - 5
     - 0.8
   * - stability
     - 2.4 s
     - 5
     - 0.2

The total is about 97 core-minutes, against the plan's 140 for every part. The whole of CI on a
clean clone, on this machine's 8 cores, took 16 minutes of wall time and 119 minutes of CPU time.
