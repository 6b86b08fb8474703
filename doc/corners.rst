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
configuration of those extra corners under build/ and a CSV of every figure. The figures below were
run on the schematic integrator before the column bench's repairs of its clock edges, operating
point and settle wait, except the column bench at ff_3.0V_0C. That run lost its 16th row to the
clock-edge fault of the old bench and gave no figures, so it was run again on the extracted
integrator with the repaired bench. No crossing misses a limit.

The offset bench runs one nominal sample at each crossing, so its residual is the offset that all
columns share, about -1.5 to -4.3 mV. The specification's row is a sigma over 20 columns and is not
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
   * - ff_3.0V_0C
     - ff
     - bcs
     - 3.0 V
     - 1.32 V
     - 0 C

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
     - 0.0937
     - 269.4
     - 284.455
     - 0.022786
     - make crossings, schematic
   * - ss_3.6V_0C
     - 0
     - 0.0663
     - 204.2
     - 341.307
     - -0.122069
     - make crossings, schematic
   * - ss_3.6V_85C
     - 0
     - 0.0764
     - 163.1
     - 341.589
     - -0.0122699
     - make crossings, schematic
   * - ff_3.0V_85C
     - 0
     - 0.1232
     - 192.7
     - 284.007
     - 0.205251
     - make crossings, schematic
   * - ff_3.6V_0C
     - 0
     - 0.0471
     - 197.8
     - 341.268
     - 0.0681148
     - make crossings, schematic
   * - sf_vddd_1.32V
     - 0
     - 0.0649
     - 198.9
     - 341.124
     - 0.0389983
     - make crossings, schematic
   * - fs_vddd_1.08V
     - 0
     - 0.1225
     - 221.2
     - 284.367
     - 0.0475043
     - make crossings, schematic
   * - ss_passives_bcs
     - 0
     - 0.1132
     - 202.6
     - 283.665
     - -0.0851333
     - make crossings, schematic
   * - ff_passives_wcs
     - 0
     - 0.0584
     - 203.5
     - 342.367
     - 0.171143
     - make crossings, schematic
   * - ff_3.0V_0C
     - 0
     - 0.0886
     - 227.5
     - 283.694
     - 0.0968879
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
     - 2.00146
     - 248.171
     - 2.10581
     - -2.1218
     - -1.6874
     - 8.4168
     - make crossings, schematic
   * - ss_3.6V_0C
     - 2.00149
     - 187.571
     - 2.13433
     - -2.8865
     - -2.1206
     - 9.0941
     - make crossings, schematic
   * - ss_3.6V_85C
     - 2.00142
     - 171.502
     - 2.12888
     - -2.8936
     - -2.1636
     - 9.2537
     - make crossings, schematic
   * - ff_3.0V_85C
     - 2.00148
     - 164.878
     - 2.07718
     - -4.3314
     - -3.8342
     - 2.6691
     - make crossings, schematic
   * - ff_3.6V_0C
     - 2.00166
     - 176.827
     - 2.10483
     - -4.2358
     - -3.2854
     - 4.5635
     - make crossings, schematic
   * - sf_vddd_1.32V
     - 2.0016
     - 181.499
     - 2.11936
     - -3.6621
     - -2.9228
     - 6.3587
     - make crossings, schematic
   * - fs_vddd_1.08V
     - 2.00149
     - 197.947
     - 2.09574
     - -3.1118
     - -2.682
     - 6.5647
     - make crossings, schematic
   * - ss_passives_bcs
     - 2.00179
     - 176.113
     - 2.07103
     - -1.9308
     - -1.4463
     - 5.9325
     - make crossings, schematic
   * - ff_passives_wcs
     - 2.00136
     - 194.094
     - 2.14117
     - -3.5938
     - -2.8467
     - 7.8239
     - make crossings, schematic
   * - ff_3.0V_0C
     - 2.00169
     - 158.445
     - 2.08457
     - -4.1531
     - -3.6955
     - 2.4573
     - make crossings, schematic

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
     - 3.74
     - 69.9494
     - 3.83793
     - 0.0228422
     - 1.06893
     - 0.0149656
     - make crossings, schematic
   * - ss_3.6V_0C
     - not run
     - 71.7522
     - 3.50635
     - -0.119619
     - 1.04659
     - 0.0188439
     - make crossings, schematic
   * - ss_3.6V_85C
     - 4.625
     - 72.7201
     - 3.8706
     - -0.0124458
     - 1.06708
     - 0.0486908
     - make crossings, schematic
   * - ff_3.0V_85C
     - 6.83
     - 67.6868
     - 3.8145
     - 0.207015
     - 1.07177
     - 0.083569
     - make crossings, schematic
   * - ff_3.6V_0C
     - not run
     - 68.383
     - 3.46876
     - 0.0706196
     - 1.04768
     - 0.00166929
     - make crossings, schematic
   * - sf_vddd_1.32V
     - not run
     - not run
     - 3.4442
     - not run
     - not run
     - not run
     - make crossings, schematic
   * - fs_vddd_1.08V
     - 4.21
     - not run
     - 3.8415
     - not run
     - not run
     - not run
     - make crossings, schematic
   * - ss_passives_bcs
     - not run
     - 65.578
     - 3.48186
     - -0.0838818
     - 1.05444
     - 0.00378262
     - make crossings, schematic
   * - ff_passives_wcs
     - 7.457
     - 72.5265
     - 3.84458
     - 0.172206
     - 1.06598
     - 0.073699
     - make crossings, schematic
   * - ff_3.0V_0C
     - not run
     - 66.6055
     - 3.42228
     - 0.100231
     - 1.04745
     - 0.00494597
     - make crossings, schematic


Mismatch
--------

``make mismatch`` runs the column and binning benches with 5 fixed-seed mismatch samples, and the
nominal one, at ss and at ff, on the extracted integrator. Every sample meets its rows, so no new
project row was needed. The column bench at ss ran only its nominal sample and sample 1. Samples 2
to 5 take about 30 CPU-minutes each on the extracted integrator, and they were stopped to give the
sign-off run the machine.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Sample
     - errors
     - inl_pct
     - settle_ns
     - gain
   * - column ss
     - nominal, 1
     - 0, 0
     - 0.1144, 0.1668
     - 237.9, 240.5
     -
   * - column ss
     - 2 to 5
     - not run
     - not run
     - not run
     -
   * - column ff
     - nominal, 1 to 5
     - 0 in every sample
     - 0.0674, 0.1174, 0.0593, 0.0598, 0.0637, 0.0847
     - 240.8, 239.1, 250.4, 246.3, 245.8, 231.6
     -
   * - binning ss
     - nominal, 1 to 5
     -
     -
     - 216.6, 216.8, 234.5, 225.3, 215.2, 207.6
     - 1.9911, 1.9902, 1.9924, 1.9908, 1.9917, 1.9911
   * - binning ff
     - nominal, 1 to 5
     -
     -
     - 220.7, 220.6, 228.7, 224.8, 222.0, 213.6
     - 1.9887, 1.9879, 1.9900, 1.9886, 1.9893, 1.9889

Dark level against idle time
----------------------------

A read that starts within 0.8 us of the end of a frame waits in SETTLE until that time has passed,
because the pixel's deselect draws VREF down through the closed clamp for that long. The first row's
dark level against VOUT0, at tt on the schematic integrator in scratch runs of the column bench with
an all-dark frame, is as follows.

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
the same timing, so this shading belongs to the reduced deck.
