Design failures
===============

Each entry is a failure met while designing the column, with its cause and the fix. Figures name the
bench and corner that made them, and all come from schematic simulation unless stated.

Memory droop with the select PMOS turned off at VDDA
----------------------------------------------------

With the select PMOS gates turned off at VDDA rather than VHOLD, a cell held at 1.1 V for 33 ms at ff
droops by 43.9 mV (droop bench, ``droop_at_vdda_mv`` at ff), against the specification's 15 mV. The
kit's hv PMOS model has gate-induced drain leakage switched on, and 2.5 V from gate to drain drives it
hard. The fix is the plan's: the memory selects' complement level shifters run from VHOLD (2.6 V).

Memory droop above the plan's budget
------------------------------------

With the gates at VHOLD the plan expected about 4 mV at ff from a 2 um select PMOS. The droop bench
gave 12 mV with that PMOS, because the PMOS drain junction into the cell leaks about 0.25 pA per um of
width at 85 C in addition to the gate-induced part of about 0.1 pA/um. The leakage scales with width
and did not change with two fingers or a longer channel. The select PMOS is 1.5 um wide, which gives
9.0 mV at ff, and a 2 um NMOS beside it keeps the read fast near 1.9 V.

Saturation clip inside the normal range at ff
---------------------------------------------

The first column buffer clipped COL with a wide NMOS whose gate sat a PMOS diode drop below VDDA. The
clip level followed the difference of PMOS and NMOS thresholds, so it lay 0.78 V below the dark level
at ff and 0.88 V at ss, while 1 V of pixel input moves COL by up to 0.72 V. At ff the clip's
subthreshold current already flowed inside the normal range and bent the chain, and the buffer
bench's INL from the pixel input to the stored level was 1.0% at ff against 0.14% at tt.
