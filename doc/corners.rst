Corners and mismatch
====================

The five locked corners of the sign-off run cover the column's typical point and its extremes of
headroom and leakage. This document gives you the runs that reach the rest of the specification's
ranges (VDDA 3.0 to 3.6 V, VDDD 1.08 to 1.32 V, 0 to 85 C) and a short mismatch run of the whole
column. Each table names its run and its netlist.

Crossings
---------

``make crossings`` runs, outside CI, the shortest bench that shows each row at every crossing that
the five corners do not reach: each temperature end at each VDDA end on ss and ff, each VDDD end on
sf and fs, and the resistor and capacitor corners against the opposite MOS corner. It writes the
configuration of those extra corners under build/ and a CSV of every figure. The figures below come
from one run of ``make crossings`` on the extracted integrator with its current sources in wide
fingers, and the column bench capped at a 5 ns step. The droop and buffer benches hold no
integrator, so they run on schematics. No crossing misses a limit.

That run predates the column select. The integrator has since been redrawn with colsel and out_col,
and the crossings were not run again on it, except the case ss_85C_vout0_0.6V below. Its column
bench (``signoff sim`` at ss and 85 C with ``--at vout0_level=0.6``, the extracted
integrator of commit 6f0975a) reads every row right, with an INL of 0.117%, a settling of 235.1 ns, and every frame
row exactly 100.00 ticks and every read row 60.00 ticks long, since each edge is now taken at the
clock edge that registered it.

The column bench at ss_3.6V_0C was the longest run, 1,358 CPU-seconds. Hand runs of the column deck
at ss and at tt, side by side, both took about 190,000 Newton iterations over 48,000 time points, and
the ss run took 1,760 s against 1,156 s, so a run at ss and 0 C costs more for each iteration, not
for more steps.

The offset bench runs one nominal sample at each crossing, so its residual is the offset that all
columns share, -1.82 to +0.21 mV (the last row's, -0.98 to +0.69 mV). The specification's row is a sigma over 20 columns and is not
judged on one sample.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Res and cap
     - VDDA
     - VDDD
     - Temperature
   * - ss_3.0V_85C
     - ss
     - wcs
     - 3.0 V
     - 1.08 V
     - 85 C
   * - ss_3.6V_0C
     - ss
     - wcs
     - 3.6 V
     - 1.08 V
     - 0 C
   * - ss_3.6V_85C
     - ss
     - wcs
     - 3.6 V
     - 1.08 V
     - 85 C
   * - ff_3.0V_0C
     - ff
     - bcs
     - 3.0 V
     - 1.32 V
     - 0 C
   * - ff_3.0V_85C
     - ff
     - bcs
     - 3.0 V
     - 1.32 V
     - 85 C
   * - ff_3.6V_0C
     - ff
     - bcs
     - 3.6 V
     - 1.32 V
     - 0 C
   * - sf_vddd_1.32V
     - sf
     - typ
     - 3.6 V
     - 1.32 V
     - 0 C
   * - fs_vddd_1.08V
     - fs
     - typ
     - 3.0 V
     - 1.08 V
     - 85 C
   * - ss_passives_bcs
     - ss
     - bcs
     - 3.0 V
     - 1.08 V
     - 0 C
   * - ff_passives_wcs
     - ff
     - wcs
     - 3.6 V
     - 1.32 V
     - 85 C

.. column

.. list-table::
   :header-rows: 1

   * - Crossing
     - column.errors
     - column.inl_pct
     - column.settle_ns
     - column.power_uw
     - column.g_min_v
     - Run
   * - Limit
     - <= 0
     - <= 0.3
     - <= 400
     - <= 360 (tt)
     - >= -0.2
     - 
   * - ss_3.0V_85C
     - 0
     - 0.12
     - 234.3
     - 284.692
     - 0.0224587
     - make crossings, extracted integrator
   * - ss_3.6V_0C
     - 0
     - 0.0702
     - 245.3
     - 340.324
     - -0.132477
     - make crossings, extracted integrator
   * - ss_3.6V_85C
     - 0
     - 0.0797
     - 261.5
     - 341.751
     - -0.0125606
     - make crossings, extracted integrator
   * - ff_3.0V_0C
     - 0
     - 0.0881
     - 231.1
     - 283.328
     - 0.0970073
     - make crossings, extracted integrator
   * - ff_3.0V_85C
     - 0
     - 0.114
     - 246.7
     - 284.126
     - 0.205
     - make crossings, extracted integrator
   * - ff_3.6V_0C
     - 0
     - 0.0477
     - 225
     - 340.788
     - 0.0680211
     - make crossings, extracted integrator
   * - sf_vddd_1.32V
     - 0
     - 0.07
     - 234.3
     - 339.904
     - 0.0387834
     - make crossings, extracted integrator
   * - fs_vddd_1.08V
     - 0
     - 0.1144
     - 250.4
     - 284.596
     - 0.0473304
     - make crossings, extracted integrator
   * - ss_passives_bcs
     - 0
     - 0.1142
     - 237.4
     - 283.068
     - -0.0853749
     - make crossings, extracted integrator
   * - ff_passives_wcs
     - 0
     - 0.0697
     - 253.9
     - 342.151
     - 0.170794
     - make crossings, extracted integrator

.. binning and offset

.. list-table::
   :header-rows: 1

   * - Crossing
     - binning.gain
     - binning.settle_ns
     - binning.fullscale_out_v
     - offset.residual_mv
     - offset.residual_last_mv
     - offset.before_mv
     - Run
   * - Limit
     - >= 1.97 and <= 2.03
     - <= 400
     - printed
     - <= 1.5 (sigma)
     - <= 1.5 (sigma)
     - printed
     - 
   * - ss_3.0V_85C
     - 1.99442
     - 217.916
     - 2.11025
     - -0.1281
     - 0.306
     - 7.9859
     - make crossings, extracted integrator
   * - ss_3.6V_0C
     - 1.99445
     - 226.737
     - 2.13983
     - -1.1751
     - -0.4376
     - 7.8997
     - make crossings, extracted integrator
   * - ss_3.6V_85C
     - 1.99441
     - 244.418
     - 2.13379
     - -1.1313
     - -0.4284
     - 8.3686
     - make crossings, extracted integrator
   * - ff_3.0V_0C
     - 1.99306
     - 206.649
     - 2.08302
     - -1.4027
     - -0.9343
     - 6.4314
     - make crossings, extracted integrator
   * - ff_3.0V_85C
     - 1.99289
     - 223.934
     - 2.07536
     - -1.4838
     - -0.9761
     - 6.9038
     - make crossings, extracted integrator
   * - ff_3.6V_0C
     - 1.99305
     - 202.761
     - 2.10322
     - -1.8247
     - -0.9095
     - 8.0359
     - make crossings, extracted integrator
   * - sf_vddd_1.32V
     - 1.99383
     - 214.115
     - 2.12161
     - -1.5365
     - -0.8281
     - 7.3082
     - make crossings, extracted integrator
   * - fs_vddd_1.08V
     - 1.99375
     - 231.444
     - 2.09807
     - -0.8194
     - -0.3828
     - 7.7698
     - make crossings, extracted integrator
   * - ss_passives_bcs
     - 1.99315
     - 214.198
     - 2.07105
     - 0.2072
     - 0.6923
     - 8.0283
     - make crossings, extracted integrator
   * - ff_passives_wcs
     - 1.99434
     - 237.715
     - 2.14474
     - -1.5423
     - -0.8388
     - 8.0694
     - make crossings, extracted integrator

.. droop, stability, start-up and buffer

.. list-table::
   :header-rows: 1

   * - Crossing
     - droop.droop_mv
     - stability.phase_margin_deg
     - startup.ready_us
     - buffer.g_min_v
     - buffer.vbuf_min_v
     - buffer.clip_error_mv
     - Run
   * - Limit
     - <= 15
     - >= 60
     - <= 10
     - >= -0.2
     - >= 1
     - <= 0.2
     - 
   * - ss_3.0V_85C
     - 3.738
     - 67.0636
     - 3.93479
     - 0.0221072
     - 1.06891
     - 0.0143389
     - make crossings, extracted integrator, schematic
   * - ss_3.6V_0C
     - not run
     - 68.7809
     - 3.59546
     - -0.119965
     - 1.04536
     - 0.00299742
     - make crossings, extracted integrator, schematic
   * - ss_3.6V_85C
     - 4.626
     - 69.8019
     - 3.94754
     - -0.013124
     - 1.06705
     - 0.00847119
     - make crossings, extracted integrator, schematic
   * - ff_3.0V_0C
     - not run
     - 64.0685
     - 3.47042
     - 0.0995961
     - 1.04613
     - 0.00491373
     - make crossings, extracted integrator, schematic
   * - ff_3.0V_85C
     - 6.829
     - 65.2361
     - 3.8552
     - 0.206411
     - 1.07166
     - 0.0804741
     - make crossings, extracted integrator, schematic
   * - ff_3.6V_0C
     - not run
     - 65.7631
     - 3.49745
     - 0.0696038
     - 1.0467
     - 0.00170585
     - make crossings, extracted integrator, schematic
   * - sf_vddd_1.32V
     - not run
     - not run
     - 3.50073
     - not run
     - not run
     - not run
     - make crossings, extracted integrator
   * - fs_vddd_1.08V
     - 4.209
     - not run
     - 3.91414
     - not run
     - not run
     - not run
     - make crossings, extracted integrator, schematic
   * - ss_passives_bcs
     - not run
     - 62.7326
     - 3.5765
     - -0.0842598
     - 1.05193
     - 0.00358186
     - make crossings, extracted integrator, schematic
   * - ff_passives_wcs
     - 7.456
     - 69.8146
     - 3.87218
     - 0.171611
     - 1.06599
     - 0.0704164
     - make crossings, extracted integrator, schematic


Mismatch
--------

``make mismatch`` runs the column and binning benches with 5 fixed-seed mismatch samples, and the
nominal one, at ss and at ff, on the extracted integrator with its current sources in wide fingers.
Every sample meets its rows, so no new project row was needed. The 24 runs took 229.5 CPU-minutes,
of which the column bench at ss took 142.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Sample
     - errors
     - inl_pct
     - settle_ns
     - gain
   * - column ss
     - nominal, 1 to 5
     - 0 in every sample
     - 0.115, 0.1671, 0.0861, 0.0855, 0.1131, 0.1334
     - 249.3, 255.7, 249.3, 233.0, 270.1, 267.9
     -
   * - column ff
     - nominal, 1 to 5
     - 0 in every sample
     - 0.0691, 0.1181, 0.0587, 0.0587, 0.0641, 0.0844
     - 246.9, 246.4, 242.6, 237.0, 251.2, 256.7
     -
   * - binning ss
     - nominal, 1 to 5
     -
     -
     - 224.7, 205.9, 215.3, 250.6, 237.3, 206.7
     - 1.9945, 1.9933, 1.9953, 1.9947, 1.9945, 1.9944
   * - binning ff
     - nominal, 1 to 5
     -
     -
     - 223.7, 217.5, 218.7, 237.7, 231.7, 213.7
     - 1.9929, 1.9917, 1.9937, 1.9932, 1.9928, 1.9928

Dark level against idle time
----------------------------

A read that starts within 0.8 us of the end of a frame waits in SETTLE until that time has passed,
because the pixel's deselect draws VREF down through the closed clamp for that long. The first row's
dark level against VOUT0, at tt on the schematic integrator in scratch runs of the column bench with
an all-dark frame, is as follows. These runs predate the current sources in wide fingers and were
not repeated after that change, which leaves the OTA's bias currents within 1%.

.. list-table::
   :header-rows: 1

   * - Idle after the frame
     - Full-resolution row
     - Binned pair
   * - 0, without the wait
     - -3.20 mV
     - -6.00 mV
   * - 0.5, 1 or 2 us, without the wait
     - +0.94 mV
     - +2.30 mV
   * - 0, 0.5, 1 or 2 us, with the wait
     - +0.94 mV
     - +2.30 mV

The binned pair sits 1.36 mV above the full-resolution row whatever the idle time, which is the az
injection that enters once more in binning. At ss the wait gives -1.19 mV at idle 0 and at 2 us.

Shading over a frame
--------------------

The offset bench reads its first suppressed row and then a row after the integrator has waited as
long as the rest of a frame. One nominal sample at each corner (``signoff sim`` of the offset bench
with ``--samples 0``, schematic integrator) gives the last row above the first by 0.51 mV at tt,
0.40 at ss, 0.92 at ff, 0.78 at sf and 0.48 at fs. The stored levels differ by the same amount. The
reduced deck writes the two rows back to back, and the second stores a lower level. P moves by
0.01 mV over the wait at ff and 85 C, so leakage on P and Cf does not cause it. The bench prints the
split as ``shading_stored_mv`` and ``shading_p_mv``. In the whole column every row is written with
the same timing, so this shading belongs to the reduced deck. These runs also predate the wide
fingers. The sign-off run of the offset bench, on the extracted integrator with the wide fingers,
prints the shading of each of its 100 runs. In the clean-clone CI run of commit c429b60 its 20
samples at tt give 0.488 to 0.517 mV, and all 100 runs 0.379 to 0.888 mV.

With the offset bench now writing its rows with the sequencer's own frame-transfer rows, the
shading is gone. Its 20 samples at tt (``signoff sim`` of the offset bench with ``--samples 20``, on
the extracted integrator of commit 6f0975a) give a mean of 0.001 mV, against 0.467 mV with the burst write of
commit 5063b90.

Offset rows before and after the dummy's write order
----------------------------------------------------

Commit 5063b90 opened write and the dummy's select in the same tick, and its offset bench wrote the
rows in a compressed burst without a transfer pulse. Commit 6f0975a opens the dummy's select a tick
before write and writes the offset bench's rows with the sequencer's frame-transfer rows. It also
carries colsel and the redrawn integrator, so the two runs differ by all of these. Both are
``signoff sim`` of the offset bench at tt with 20 fixed-seed samples, on each commit's extracted
integrator.

.. list-table::
   :header-rows: 1

   * - Figure, mV
     - 5063b90, sigma
     - 5063b90, mean
     - 6f0975a, sigma
     - 6f0975a, mean
   * - residual_mv
     - 0.258
     - -1.362
     - 0.306
     - -0.588
   * - residual_last_mv
     - 0.262
     - -0.894
     - 0.307
     - -0.587
   * - before_mv
     - 3.785
     - 6.466
     - 4.362
     - 5.835

The mean residual moved by 0.77 mV towards zero, which is the dummy-to-row difference of the race
and of the burst write together. Both sigmas stay far inside the 1.5 mV of the specification.

Solvers
-------

Every transient deck except the model bench's uses KLU. Sparse 1.3, ngspice's default, ordered the
column bench's matrix at ss and 0 C with several times the fill-in of tt. The column bench was run
with both solvers on the sources and extracted integrator of commit 6f0975a, by ``signoff sim`` at tt and ss,
each of which also runs its 85 C point for the rows settling_slow_hot. A copy of the deck without
``.option klu`` gave the Sparse runs. Wall times are of runs that shared the machine with others,
so they bound the CPU time from above.

.. list-table::
   :header-rows: 1

   * - Corner
     - Solver
     - errors
     - inl_pct
     - settle_ns
     - power_uw
     - g_min_v
     - Wall, s
   * - tt
     - KLU
     - 0
     - 0.0886
     - 253.2
     - 312.241
     - 0.01838
     - 436
   * - tt
     - Sparse
     - 0
     - 0.0898
     - 253.2
     - 312.241
     - 0.01838
     - 544
   * - tt, 85 C
     - KLU
     - 0
     - 0.0982
     - 261.9
     - 313.011
     - 0.09532
     - 850
   * - tt, 85 C
     - Sparse
     - 0
     - 0.0986
     - 261.9
     - 313.011
     - 0.09532
     - 535
   * - ss
     - KLU
     - 0
     - 0.1143
     - 254.6
     - 283.521
     - -0.08703
     - 525
   * - ss
     - Sparse
     - 0
     - 0.1143
     - 254.6
     - 283.521
     - -0.08703
     - 1366
   * - ss, 85 C
     - KLU
     - 0
     - 0.1232
     - 234.8
     - 284.767
     - 0.02247
     - 506
   * - ss, 85 C
     - Sparse
     - 0
     - 0.1153
     - 234.8
     - 284.767
     - 0.02249
     - 542

The settling agrees to its printed 0.1 ns at every point, now that the last exit from the 1 mV band
is interpolated between the time points on either side of it.

Charge floor of the step control
--------------------------------

The column, offset, binning and tile benches and the model bench's transient decks give ngspice
``chgtol=1e-13``, ten times its default, through benches/step_control.spice, which their decks
include. Below that charge the truncation-error
test stops scaling with a node's own charge. The switch gates and the level
shifters' inner nodes each carry under 100 fC, so at the default they held the step near 10 ps for
about 2 ns at every switch edge, and three quarters of the column bench's 47,000 time points at tt
sat on edges. The signal capacitors carry picocoulombs and stay under reltol either way.

The column bench was run by ``signoff sim`` on the sources of commit fa054b0 with a copy of the
column configuration whose options added ``chgtol=1e-13``, and at ss with a reference of tighter
tolerances (reltol 3e-5, trtol 3, chgtol 1e-15). The default floor's figures at tt are from a
``signoff sim`` run of commit fa054b0, and at ss from the sign-off run of CI on commit c0b4c1d,
whose circuits and benches are the same. With XSPICE devices in the deck ngspice holds trtol at 1,
so the reference differs from the others in reltol and chgtol only. Set in the deck, the floor gives
the same figures as set in the options: the offset bench at tt without mismatch printed the same
three offsets to four digits both ways.

.. list-table::
   :header-rows: 1

   * - Corner
     - chgtol, C
     - errors
     - inl_pct
     - settle_ns
     - power_uw
     - g_min_v
   * - tt
     - 1e-14
     - 0
     - 0.1119
     - 255.8
     - 312.361
     - 0.05998
   * - tt
     - 1e-13
     - 0
     - 0.1130
     - 255.9
     - 312.363
     - 0.05891
   * - tt, 85 C
     - 1e-14
     - 0
     - 0.1204
     - 264.6
     - 312.978
     - 0.13748
   * - tt, 85 C
     - 1e-13
     - 0
     - 0.1238
     - 264.7
     - 312.979
     - 0.13662
   * - ss
     - 1e-14
     - 0
     - 0.1395
     - 255.0
     - 283.674
     - -0.04895
   * - ss
     - 1e-13
     - 0
     - 0.1376
     - 255.2
     - 283.676
     - -0.04967
   * - ss
     - reference
     - 0
     - 0.1375
     - 254.6
     - 283.674
     - -0.04869
   * - ss, 85 C
     - 1e-14
     - 0
     - 0.1439
     - 221.8
     - 284.711
     - 0.06106
   * - ss, 85 C
     - 1e-13
     - 0
     - 0.1407
     - 216.5
     - 284.712
     - 0.06050
   * - ss, 85 C
     - reference
     - 0
     - 0.1452
     - 225.4
     - 284.711
     - 0.06121

Every figure moves by less than its margin to the specification. The settling at ss and 85 C is the
bright row's (row 4, input 2.5 V). Its settled level reads 1.51275 V in the reference, 1.51291 V at
the default floor and 1.51312 V at 1e-13, and its tail falls by about 1 mV in 30 ns at the band's
edge, so each 0.1 mV of level moves the settling by about 3 ns. The 216.5 ns of the raised floor is
8.9 ns under the reference's 225.4 ns, which leaves 174.6 ns to the 400 ns limit. The other 15 rows
settle within 4 ns of the reference under both floors.

The other benches at one corner each, with the raised floor against the default (the sign-off run
of CI on commit c0b4c1d): droop at ff 7.019 against 7.022 mV, start-up at tt 3.067 against 3.053 us,
the tile's held move at tt 0.114 against 0.112 uV, the model's agreement at tt 1.197 against
1.187 mV, the binned settling at tt 233.2 against 233.4 ns and at ss and 85 C 207.3 against
207.8 ns. The offset bench at tt with 20 samples gave a residual sigma of 0.2038 against 0.2012 mV,
a last-row sigma of 0.2045 against 0.2042 mV and a sigma before suppression of 3.500 against
3.492 mV. A run of one offset sample took 29.1 s against 50.2 s on average, four runs at once, and a
column run at tt 6.4 against 9.8 minutes of wall time on a shared machine.

The noise and start-up benches keep the default floor. With the raised floor in the configuration's
options, and so in every deck, the clean-clone CI run of commit 2e2eba9 failed twice. The noise
bench's deck for the S2 event found no operating point at fs and 85 C, and the start-up bench under
the planted fault ``ota_inputs_exchanged`` stopped on a time step at tt in place of failing its row.

Source impedance of the references
----------------------------------

In an array one driver feeds every column. In a flat frame, where every column draws at once, each
column sees the driver's impedance times the number of columns. The column bench was run at ss and
85 C with VREF's and then VOUT0's source impedance swept (``signoff sim`` with ``--at
vref_impedance=...`` and ``--at vout0_impedance=...``, the extracted integrator of commit 6f0975a). The
nominal is 1 kOhm.

.. list-table::
   :header-rows: 1

   * - Source
     - Impedance per column
     - errors
     - inl_pct
     - settle_ns
     - g_min_v
     - Every row holds
   * - VREF
     - 3 kOhm
     - 0
     - 0.1163
     - 248.0
     - 0.0161
     - yes
   * - VREF
     - 10 kOhm
     - 0
     - 0.1151
     - 273.5
     - -0.0062
     - yes
   * - VREF
     - 30 kOhm
     - 0
     - 0.2143
     - 313.9
     - -0.0703
     - yes
   * - VREF
     - 100 kOhm
     - 2
     - 5.648
     - 328.2
     - -0.2935
     - no
   * - VREF
     - 300 kOhm
     - 7
     - 8.432
     - 238.0
     - -0.6229
     - no
   * - VOUT0
     - 3 kOhm
     - 0
     - 0.1158
     - 234.9
     - 0.0225
     - yes
   * - VOUT0
     - 10 kOhm
     - 0
     - 0.4492
     - 235.3
     - 0.0224
     - no, INL
   * - VOUT0
     - 30 kOhm
     - 6
     - 10.85
     - 243.5
     - 0.0225
     - no
   * - VOUT0
     - 100 kOhm
     - 12
     - 36.16
     - 225.3
     - 0.0225
     - no

Every row of the column bench holds up to 30 kOhm per column on VREF and up to 3 kOhm on VOUT0, and
the first swept step above each misses. For 1,000 columns a VREF driver must therefore stay under
30 Ohm and a VOUT0 driver under 3 Ohm, up to the frequencies of a row (a few MHz). The VREF figure
includes the frame end, which draws VREF down through each column's replica, so the 0.8 us wait in
SETTLE holds with such a driver. VOUT0's figure is the conservative one. In a read only the reading
column returns its bus charge to VOUT0 in each row reset, while the idle columns only add their
capacitance to it.

Folding sources' headroom
-------------------------

The folding sources of the OTA run on the 0.28 V that the cascode bias resistor drops. At ff with
the bcs resistors and 85 C, where that drop is smallest, the operating point of the stability
bench's az phase (``signoff sim`` at ff with ``--schematic``, the folding sources' values read from
the op) gives a source-drain voltage of 0.255 V against a saturation voltage of 0.233 V, 22 mV of
margin, with 31.8 uA in each source. The open-loop gain there is 80.7 dB.
