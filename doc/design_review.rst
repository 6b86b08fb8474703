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
     - The CPU time of each bench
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
