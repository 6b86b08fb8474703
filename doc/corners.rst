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
