Design failures
===============

Each entry is a failure met while designing the column, with its cause and the fix. Figures name the
bench and corner that made them, and all come from schematic simulation unless stated.

Memory droop with the select PMOS turned off at VDDA
----------------------------------------------------

With the select PMOS gates turned off at VDDA rather than VHOLD, a cell held at 1.1 V for 33 ms at ff
droops by 44.6 mV (``droop_at_vdda_mv`` of the droop bench at ff, in the sign-off run of CI), against
the specification's 15 mV. The
kit's hv PMOS model has gate-induced drain leakage switched on, and 2.5 V from gate to drain drives it
hard. The fix is the plan's: the memory selects' complement level shifters run from VHOLD (2.6 V).

Memory droop above the plan's budget
------------------------------------

With the gates at VHOLD the plan expected about 4 mV at ff from a 2 um select PMOS. The droop bench,
run at ff by ``signoff sim`` with that PMOS and a bench source on MLINE, gave 12 mV, because the PMOS drain junction into the cell leaks about 0.25 pA per um of
width at 85 C in addition to the gate-induced part of about 0.1 pA/um. The leakage scales with width
and did not change with two fingers or a longer channel. The select PMOS is 1.5 um wide, which gives
9.1 mV at ff in the sign-off run, and a 2 um NMOS beside it keeps the read fast near 1.9 V.

Saturation clip inside the normal range at ff
---------------------------------------------

The first column buffer clipped COL with a wide NMOS whose gate sat a PMOS diode drop below VDDA. The
clip level followed the difference of PMOS and NMOS thresholds, so it lay 0.78 V below the dark level
at ff and 0.88 V at ss, while 1 V of pixel input moves COL by up to 0.72 V. At ff the clip's
subthreshold current already flowed inside the normal range and bent the chain, and the buffer
bench's INL (``signoff sim`` at each corner, schematic) from the pixel input to the stored level was 1.0% at ff against 0.14% at tt.

Three changes failed before the clip held. A comparator on VBUF driving a PMOS onto COL was too slow,
because COL carries only about 20 fF and falls by 250 mV/ns, so G reached -0.62 V at tt. A lift of G
through an NMOS follower overshot, and stored 1.19 V for a saturated row at ss. A current-mode lift
with a deeper COL stop let COL's fall drag the stop's gate down, and G reached -0.31 V at ss. With a
hold capacitor on that gate, the lift still fired while a row was written onto an empty cell, and
moved an in-range level by 0.29 mV at fs.

The clip now works in two stages. A wide NMOS stops COL about 1.3 V below VDDA, with a 150 fF
cap_cmim that holds its gate still while COL falls, which keeps G above -0.2 V and stays clear of
the normal range. A comparator then lifts G with a current when VBUF falls to about 1.05 V, and is
parked while write is closed. The buffer bench, run by ``signoff sim`` at each corner, gives an INL of 0.12% or less at every corner, a
stored level of 1.048 V or more in the saturated row, and a shift of any in-range level by the clip
of 0.05 mV or less.

Empty cell written short by the follower
----------------------------------------

The first column bench read every row about 0.5 V low, and all 16 rows were wrong at tt. The dummy
cell held 1.28 V instead of VD, 1.89 V. The follower's output is pulled up by a 12 uA source only,
so charging an empty 2 pF cell by 1.9 V takes about 320 ns, and the dummy's write lasted 200 ns.
The PMOS follower pulls a high cell down fast. The sequencer now closes write and the row's select,
and the dummy's on the first row, from the second tick of each row until the clamp is about to
open. The cell is then at VD when the signal arrives, and the write after transfer only pulls it
down.

Sequencer time reversal in ngspice
----------------------------------

With the sequencer compiled at a time precision of 1 ps, the column bench stopped at 36.9 us with a
time reversal in the Icarus shim. ngspice had rejected a time step after the Verilog time had moved
on, and the shim accepts a step back only within one tick of the Verilog precision. The sequencer is
compiled with 10 ns units and precision, half a clock period, which is longer than any step ngspice
takes back.

Operating point of the reduced benches
--------------------------------------

The offset and binning benches failed their operating point, with every node at NaN after the
transient fallback. Each memory cell behind an open select has no DC path, and in idle the
integrator's S and Cf's plates floated as well, since only ref and oclamp were closed. Idle now
also closes az and fb, so the OTA rests in unity gain on VREF with Cf shorted. This also gives OUT a
defined level in reset, where the start-up bench had found it on a rail. The reduced benches start
each cell at 1.5 V with an initial condition, which holds only for the operating point.

Operating point through the transient fallback
----------------------------------------------

The column and buffer benches reached their operating point only through ngspice's transient
fallback, after gmin and source stepping had failed, which can leave the 26 cross-coupled level
shifters metastable. With VREF at 2.0 V the column bench at tt stopped with "Transient op failed,
timestep too small" and gave no figures. The cause was floating nodes. d_cosim holds every
sequencer output at 0 until Icarus first runs, at the first time step, so at the operating point
every switch and select of the column bench was open, whatever the sequencer's reset says. S, P,
OUT, Cf's plates, Cint's bottom plate, G and MLINE then had no DC path, and the pixel's FD and
photogate floated as well. In the buffer bench G, MLINE, FD and the photogate floated until the
first row.

The column bench now holds clamp, write, ref, fb, az and oclamp closed while RST_N is low, as the
sequencer's reset does, and starts FD at its reset level and the photogate empty. The buffer bench
starts G, MLINE, FD and the photogate from initial conditions and selects its pixel from the start.
With the pixel selected only at 10 ns, COL stepped by 2.2 V onto the still unclamped G of the
reference copy, which then stored its first measured row 7 mV off and gave a clip error of 7.1 mV
at tt. Every bench now converges by gmin stepping or directly at tt, with VREF, VOUT0 and VHOLD at
nominal and 100 mV either side.

Clock edges lost between ngspice and Icarus
-------------------------------------------

In the sign-off run at tt, frame-transfer rows that take 100 ticks (2000 ns) took 1998 to 2081 ns
in the column bench, and read rows of 60 ticks (1200 ns) took 1199 to 1280 ns. At tt and 85 C the
read ran past the end of the run, and the post found only 15 rows. The Icarus shim rounds the time
of each input down to the sequencer's time unit of 10 ns, and the bench clock's edges lay exactly
on that grid. An edge then landed a step early or on time at random, and a rising edge that landed
in the same step as the falling edge before it was lost. A scratch copy of the sequencer that
printed each rising edge counted 910 up to 18.2 us where ngspice gave 911, with rising edges one,
three and four ticks apart.

The bench clock now rises 5 ns past a grid line (d_osc init_phase of -90 degrees), which keeps the
10 ns unit that the earlier time reversal needed. The column bench reads the tick table from
`rtl/sequencer.sv`, places READ_START and the end of the run from it, and fails when any frame row
or read row differs from its length by more than a quarter tick. In the column bench at tt every
row is now within 1.8 ns of its length, which is the spread of the SPICE steps on which the
outputs land.

Dark level that depended on the idle time before a read
--------------------------------------------------------

The dark level of the column bench depended on how long the column had been idle before the read.
In the sign-off run at tt the lost clock edges ended the frame about 0.37 us late, so the read
began only about 0.1 us after it. When the pixel is deselected at the end of a frame, the 5 uA
column load pulls COL from as high as its dark level of 2.13 V down to the clip level of 1.14 V in
about 400 ns, at the 2.5 V/us that Cc allows. With the clamp closed that current flows out of VCLP, so VCLP falls by 134 mV and the
replica PMOS draws the current from VREF, which sags by 5.2 mV through its 1 kOhm. VREF is back
within 50 uV 665 ns after the frame and within 10 uV after 785 ns. A read that reaches S2 in that
time stores the low VREF on Cf. nbias and pbias move by less than 1 mV, the dummy cell holds its
level, and P, S and Cf's plates follow VREF.

The column bench at tt, in scratch runs with an all-dark frame and the read sampled by the first
clock edge after the idle time, gives these levels of the first row against VOUT0.

| Idle after the frame | Full-resolution dark row | Binned dark pair |
|---|---|---|
| 0, without the wait | -3.20 mV | -6.00 mV |
| 0.5 us, without the wait | +0.94 mV | +2.29 mV |
| 1 us, without the wait | +0.94 mV | +2.30 mV |
| 2 us, without the wait | +0.94 mV | +2.30 mV |
| 0, 0.5, 1 or 2 us, with the wait | +0.94 mV | +2.30 mV |

A read that starts less than SETTLE_TICKS (40 ticks, 0.8 us) after a frame now waits in the new
SETTLE phase until that time has passed, and one that starts later begins at once. The offset and
binning benches insert the same wait between their frame and their read. The dark levels that
remain do not depend on the idle time. The binned pair sits 1.36 mV above the full-resolution row,
in line with the az injection that enters once more in binning.

Figures against the plan's budgets
----------------------------------

Most figures of the sign-off run lie near the plan's budgets. Four are far off, and none of them
fails its row.

The droop at ff is 9.1 mV against the plan's 4 mV, for the junction leakage described above.

The INL is 0.11% at its worst corner (fs) against the plan's 0.29% at ss. The plan took the pixel
follower's body effect over a COL swing of 0.8 to 1.7 V. The pixel model keeps its follower's
source near VDDA - 1.2 V, and 1 V of pixel-model input moves FD by 0.83 V and COL by about 0.72 V,
so the follower works over a shorter and higher range.

The phase margin is 83 degrees at its worst corner against the plan's 70. The plan put the az
gate's pole at 2.5 kOhm with 2.3 pF, but the bus capacitance on OUT is in series with S's, so the
pole lies above 100 MHz.

The residual offset is 0.12 mV sigma against a budget of 0.4 mV, and the offset before suppression
is 3.5 mV against about 6 mV, which gives a suppression ratio of about 30 against the plan's 15.
Both come from the offset bench with the kit's mismatch models of MOS and cap_cmim, 20 samples a
corner. The column bench runs at one nominal sample, so it does not show mismatch.

Settling of a bright row at the slow, hot corner
------------------------------------------------

The first column rested the bus on VD during row reset, because az shorts OUT to S and the bus hung
on OUT. When integ closed, the bus slewed 1.2 V down to VOUT0 before the row's charge moved it back
up, so the dark row was the slowest to settle, 326 ns at ss and 85 C in the schematic column bench.
The bus now hangs on Cint's bottom plate, behind integ, and oclamp holds it on VOUT0 through row
reset. A dark row then settles in 53 ns at ss and 85 C (column bench, schematic). The integ switch sits inside the integrate
loop with the 2 pF bus behind it, so it grew to NMOS 6 um and PMOS 16 um.

With the bus moved, a bright row became the slowest, because it slews from VOUT0 and the step of S
when its cell is selected first pulls the bus down. With the first OTA the saturated row took 373 ns
at ss and 85 C (``signoff sim`` of the column bench, ``--corner ss --at temp=85``, schematic). Two
causes were found by probing the OTA in the binning bench at the same corner. The PMOS cascodes,
40 um at 10 uA, raised their Vsg in a slew far enough to push the folding sources out of their
0.28 V, which held the slew current near 21 uA of the sources' 28 uA. The linear tail had a time
constant of about 39 ns, set by gm of 180 uS.

A first fix kept the tail under the folding current (tail 28 uA, sources 34 uA) so that no folding
node collapses in a slew. It made the binned second cell slower, 338 ns at ss and 85 C, because gm
fell. The OTA now has a 72 um input pair at 22 uA (gm about 300 uS), a 44 uA tail, 32 uA folding
sources and 80 um PMOS cascodes. A folding node still collapses in a full slew, but the tail that
sets the 1 mV figure is faster. On the schematic, ``signoff sim`` at ss and 85 C gave 269 ns in the
column bench and 248 ns in the binning bench, and the OTA draws about 8 uA more. With the extracted
integrator the sign-off run of that design gave 226 and 211 ns there. With the current sources in
wide fingers (below) the clean-clone CI run of commit c429b60 gives 234 and 218 ns.

Layout of the integrator
------------------------

The first runs of ``signoff run signoff/core.toml --only drc,lvs`` on the drawn integrator failed
LVS because no port was labelled on a drawn shape of the top cell, and DRC on Metal4 end-cap
enclosure of Via3 (rule M4.c1) and on TopMetal1 spacing between the capacitor units (rule TM1.b).
Each was cleared in the script, the labels by a text on each port's metal in the top cell. The
layout in the sign-off run has zero DRC errors and matches its schematic.

Phase margin of the extracted integrator read past one turn
-----------------------------------------------------------

On the extracted integrator the stability bench printed a phase margin of 425 degrees in the az
phase at ss, because the loop's phase at 1 Hz started a turn away. The bench now folds the margin
into one turn, which gave 65.1 degrees at ss in that design's sign-off run, and the same figures as
before on the schematic.

CI over its time with the extracted integrator
----------------------------------------------

The first sign-off with every bench on the extracted integrator took 37 minutes on 8 cores, over
the 30 minutes that CI may take, and the column bench at ss and 0 C once ran past signoff's default
30-minute limit of a run. Magic extracts every finger as a device of its own, so the integrator
simulated as 225 MOS devices where its schematic has 37 MOS instances, and the offset bench took twice
as long as on the schematic (``signoff sim`` of the offset bench at tt, 20 samples, 20.6 CPU-minutes
extracted against 10.8 on the schematic). A hand run of one offset sample with the parallel fingers
merged by hand took 54 s against 97 s.

The long-channel current sources are now drawn in wide fingers: the tail in 11 fingers of 7.65 um,
each folding source in 8 fingers of 16.25 um and each PMOS cascode in 4 fingers of 20 um. The
narrow-width effect gives the reference's 2 um fingers about 4% less current per um than a 7.65 um
finger, so the tail is 84.15 um for 44 uA, and the folding sources are 130 um to make up the 4 um
pbias diode's. An operating point of the OTA at tt gave a 44.2 uA tail and 9.7 uA in each cascode
branch, as before. The extracted integrator now has 128 MOS devices. The column bench's step is also
capped at 5 ns rather than at its 2 ns print step. On the extracted integrator before the wide
fingers, ``signoff sim`` of the column bench at tt gave settling of 236.9 ns against 238.0 ns, and at
tt and 85 C 250.7 ns against 251.1 ns, with INL within 0.0011%, from 48,551 time points against
63,608. Every later run used the 5 ns cap: the five corners, ten crossings and 24 mismatch runs, none
of which stopped on a time step. The whole of CI on a clean clone then took 26 and 28 minutes in
two runs.

Stability bench reached its operating point only through the fallback
--------------------------------------------------------------------

With the wide-finger current sources, the stability bench in the column's sign-off run at sf (3.6 V,
0 C) failed gmin and source stepping in its first three operating points, and ngspice took each from
its transient fallback. The margin from that run, 67.89 degrees, was 0.12 degrees above the one that
a converged operating point gives. A hand run with ``.option rshunt=1e12`` converged and gave 67.78
degrees, and an analysis of the extracted netlist found no net without a DC path, so the fault was
the starting point, not a floating node. The bench now gives ngspice a starting guess of VREF on S,
the OTA's inverting input, OUT and P, and every corner converges directly (``signoff sim`` of the
stability bench at the five corners, extracted integrator, and at sf on the schematic).

Model missed the dark row by 1.6 mV
-----------------------------------

The first model took the output of a dark row to be the integrator's own offset, which a short
read of the integrator with the dummy and a cell started at the same level gives (-0.81 mV at tt).
The transistor chain read +0.79 mV (model bench at tt, by hand, extracted integrator). The dummy is
written with write and its select opening in the same tick, so it keeps part of the write gate's
charge and sits about 3 mV above a row cell written at the same level, and a row cell's transfer
pulse lifts FD by about 1.8 mV even at zero signal. The model bench now runs the first frame row at
zero signal through the pixel model, buffer and memory, and takes the dummy's and the dark row's
levels from it. At tt the agreement went from 2.5 mV to 0.67 mV.

Front-end gain read 2.5% low
----------------------------

The model's front end takes the FD step per volt of signal from an ac run in which a 1 GOhm resistor
holds FD at its DC level. At 100 kHz that resistor is only about six times FD's reactance, and the
gain read 0.806 against the 0.826 that a transient of the pixel gives. The ac run is now at 1 MHz,
where the resistor is a hundred times the reactance, and reads 0.826.

OTA input capacitance read 13 pF
--------------------------------

The open-loop run took the OTA's input capacitance from the current into its inverting input at
100 kHz, where OUT swings by the open-loop gain and the drain and wiring capacitance to the input is
multiplied by it. The run now holds OUT with a 1 F capacitor for that measurement, which reads 0.2 pF,
as the input pair's gate capacitance should. The same run first failed its operating point, because
the bus and Cf's plates had no DC path with every switch but ref open. It now closes flip and holds
the bus on VOUT0 through 1 GOhm.

A narrow select PMOS did not move the model's agreement
-------------------------------------------------------

The planted circuit fault aimed at the model's agreement was first a memory select PMOS drawn far
too narrow (0.3 um), which should leave the charge transfer near 1.9 V to the select NMOS alone. The
model bench at ss with that patch gave 0.96 mV against 0.56 mV for the product, and with the PMOS
left out altogether 1.38 mV, both well inside the 3 mV limit. At ss and 0 C the select NMOS, with
3.0 V on its gate, still completes a transfer that ends near 1.9 V within the 460 ns that a cell is
selected. The planted fault draws both select transistors 4 um long instead, a slip made to cut
leakage, which raises their resistance about ninefold. The model bench at ss with it gave 38.7 mV.

Model missed by 112 mV at ff
----------------------------

The first run of the model bench at every corner agreed within 0.74 mV at tt, ss and sf and missed
by 112 mV at ff and 15 mV at fs. The buffer's DC sweep ran G up to 1.1 V, and at 85 C VCLP and the
clamped G sit near 1.2 V, so the front end read the end of the sweep for every level near the dark
one. The sweep now runs to 1.5 V, and the bench refuses a level that lies outside its sweep instead
of holding the end value. The model bench then agreed within 0.92 mV at ff and 0.59 mV at fs.

CI over 30 minutes with the model bench
---------------------------------------

With the model, noise, sequencer and flow benches added, a whole ``signoff run`` of the column took
2256 s on a shared machine and 1880 s alone (the release run of commit 4ea8f25's sources): the spec
check 25.3 minutes and the planted faults 6 minutes. The sign-off starts the column bench at ss and
85 C only once every offset sample has started, so the offset bench's 100 runs set the end of the
spec check, and the model fault reruns the model bench at five corners, three at a time, with a
2.5-minute chain at ss. Two changes brought CI back to 28 minutes. The offset bench's step is capped
at 40 ns rather than 10 ns, which cut its runs by a sixth and moved the residual by 0.02 mV at tt
and ss. The model bench's chain runs as two frames of three levels, each its own one-thread
ngspice, beside the block simulations, which cut the bench at ss from about 3 minutes to 67 s
(``signoff sim`` at ss) with the same agreement within 0.02 mV. Two other cuts failed: a column bench step cap of 10 ns stopped on
"timestep too small" at tt, and a chain whose frame rows were compressed to 55 ticks missed the
model by 2.4 mV at ss, because the write no longer settled there.

READ_DONE a tick before the column left the bus
-----------------------------------------------

The first READ_DONE was decoded in CLOSE's last tick. Every output is registered, so it rose on
the edge on which colsel still stayed closed for one more tick, and a controller that started the
next column on it would have had two columns on the bus. The sequencer bench with two sequencers
on one bus failed 27 times under its rule read done, once for each read. The sequencer now sets a
register in CLOSE's last tick and decodes READ_DONE from it, so that READ_DONE rises on the edge on
which colsel opens, and the next column closes its colsel two ticks after that.

Phase margin lost to colsel in the az phase
-------------------------------------------

With colsel closed in row reset, the bus's 2 pF hangs on out_col behind oclamp, and the az phase's
margin at ss fell from 72.9 degrees with colsel open to 63.3 degrees with it closed (stability bench
at ss on the first redrawn integrator). The NMOS mirror's end dummies were then shorted to
mirror_l, as a shared diffusion made them, which added their junction capacitance to the mirror's
gate side and cost 3.4 degrees. The dummies now sit in their own diffusions on VSSA, and the worst
margin is 66.2 degrees at ss in the sign-off of the drawn core.

Stability bench's S2 operating point with colsel open
-----------------------------------------------------

With colsel open in S2, the first stability run of the redrawn integrator at ss reached its
operating point only through ngspice's transient fallback, with OUT at a rail. The extracted cell
has nodes that only an open switch's junctions reach. The bench now sets ``.option rshunt=1e12``,
which moved no margin by more than 0.002 degrees, and gives the bus a DC path to out_col through
1 kH.

References bench without an operating point
-------------------------------------------

The first references bench took each pin's load from an AC analysis at the idle column's operating
point. gmin stepping and source stepping failed at tt, ss and ff, and the transient fallback reached
a point only at tt and ss. Nodesets on every level shifter's latch and on the OTA's loop did not
help. The bench now ramps its supplies from zero as the start-up bench does, measures each pin's idle
current in the settled column, and takes each pin's load from the charge that a 10 mV step draws,
so that it needs no operating point.

Row lengths that moved with the simulator's steps
-------------------------------------------------

With the column bench's edges taken from analog waveforms, a frame row measured 100.27 ticks at ss
and 85 C with VOUT0 at 0.6 V and failed the quarter-tick check. Taking the edges from the
sequencer's output events, written by eprvcd, was not enough. In the same case those events sat
1.0 to 4.2 ns after the clock edges that made them, because d_cosim posts an output at the first
analog time point after Icarus has run the edge, and the rows measured 99.84 to 100.17 and 59.78 to
60.22 ticks. The check now takes each output event at the clock edge before it, which is the edge
whose register made it. A lost or late clock edge still moves a row by a whole tick, and the
d_cosim test in tests/test_timing.py catches both.

Settling figure that moved with the solver
------------------------------------------

The settling measure took the first time point after the bus's last exit from the 1 mV band. With a
5 ns step cap, the figure jumped by up to a step with the step placement, and with KLU in place of
Sparse it moved from 234.3 to 238.9 ns at ss and 85 C. The exit is now interpolated between the time
points on either side of it, and both solvers give 234.8 ns there.

Read noise at the limit with the column select
----------------------------------------------

With colsel closed in S1 and in the row reset, the noise bench gave 347.5 to 349.7 uV at COL at
85 C (ff the worst, ``signoff sim`` of the noise bench at every corner), against 307 uV before
colsel and the 350 uV of the specification. Taking Cint's bottom plate at out_col rather than at
the bus, as the new topology requires, raised it to 367.5 uV at ff. The bench summed the noise of
S and of out_col as independent events. colsel and the 2 pF bus behind it form a loop whose noise
reaches out_col up to a few hundred MHz, far above the OTA's 21 MHz loop, and Cint carries it onto
S, so the two nodes' noise was largely one noise counted twice. What S1 and the row reset freeze is
the charge of the S island, island v(s) - Cint v(out_col). The bench now reads that quantity through
a noiseless probe that loads nothing, and a known-answer test shows that the probe cancels noise
that Cint couples onto a floating node. The read noise is then 247 to 270 uV at 85 C, ff the worst.

Metal2 tracks ending flush on their vias in the memory column
-------------------------------------------------------------

The first DRC run of the drawn memory column gave 34 M2.c1 and 17 V2.c1 errors, because every Metal2
track of the select band ended flush on its via. The tracks now run 0.2 um past each end.

Vias off the manufacturing grid
-------------------------------

The first DRC runs of the memory column (9 V1.a errors, on its substrate ties) and of the column
buffer gave Via1 cuts 0.185 or 0.195 um wide in place of 0.19 um. Each edge was snapped to the 5 nm
grid on its own from a centre that lay off the grid. The three layout scripts now share one via
function, in layout/draw.py, which snaps the centre first. The integrator's vias all lay on the grid,
so its layout came out identical.

Well and implant spacing in the column buffer
---------------------------------------------

The first DRC run of the drawn column buffer gave NW.e1, because a well was drawn 0.2 um round its
tie in place of 0.62 um, pSD.b, because PMOS diffusions 0.6 um apart left 0.24 um of pSD space
against 0.31 um, and V4.c1, because a Metal4 line ended 0.3 um past a Metal5 drop whose two Via4
sit at 0.25 um either side. The well is wider, the diffusions are 0.8 um apart, and line ends are
taken from the via positions.

Select faults that LVS caught before their rows
-----------------------------------------------

The planted faults wide_select and long_select changed only the memory column's schematic. With the
memory column drawn, LVS would stop them before the droop row and the model row that they aim at.
Both patches now change layout/memory_column.py alike and build with ``make gds``. The select band
placed its devices from fixed offsets that held only for 0.45 um gates, so a 4 um select could not
be drawn. The script now places each select about its gate lane and sizes the well from the gate
length, which draws the 0.45 um selects exactly as before.

The model bench's start-up file read empty
------------------------------------------

In the clean-clone CI run of commit 223fa3a, the planted fault long_select was not caught, because
one chain frame of the model bench at fs stopped at once with PSP models unknown. The bench had
just been changed to start its block decks beside the chain frames, and every start rewrote the
folder's ngspice start-up file, which the frame was reading at that moment. The file is now written
once, and by rename.

Two planted faults' builds at once broke the kit's PCell library
----------------------------------------------------------------

In the clean-clone CI run of commit 1cf88e6, the planted faults wide_select and
ota_inputs_exchanged both rebuilt the layouts with ``make gds`` at the same moment, and both builds
stopped with a missing file under /tmp. The kit's PCell library writes each preprocessed PCell
module into the temporary folder under a fixed name and deletes it after loading, so one KLayout
run deleted the other's module. The Makefile now gives every KLayout run a temporary folder of its
own (TMPDIR), and three ``make gds`` at once in three copies of the project all passed.

CI over 30 minutes with the whole signal path drawn
---------------------------------------------------

With the memory column and the column buffer drawn, the clean-clone CI run of commit c0b4c1d took
36.5 minutes (2193 s). The sign-off starts runs in the order of the rows that need them, so the
column bench at ss and 85 C started 1071 s into the spec check, behind 100 offset samples of 54 s
each, and ran 12.7 minutes on its own. Five changes to the benches and the schedule left it over 30
minutes (the design review, CPU time of each bench).

The cause lay in the step control. Three quarters of the column bench's time points sat on switch
edges, where ngspice held its step near 10 ps for about 2 ns. Its truncation-error tolerance for a
charge is reltol times the larger of that charge and chgtol, and at the default chgtol of 1e-14 C
the switch gates and the shifters' inner nodes, each under 100 fC, set that step. A floor of
1e-13 C cut an offset sample from 50 to 29 s and a column run at tt from 9.8 to 6.4 minutes. The
figures against the default and against a run of tighter tolerances are in the corners document
(Charge floor of the step control). The largest move is the bright row's settling at ss and 85 C,
8.9 ns under the tight reference.

Set first in the column configuration's options, the floor reached every deck, and the clean-clone
CI run of commit 2e2eba9 took 23.3 minutes but failed. The noise bench's deck for the S2 event found
no operating point at fs and 85 C, and the planted fault ``ota_inputs_exchanged`` went uncaught,
because the start-up bench stopped on a time step at tt once the exchanged OTA latched, which the
sign-off counts as an error and not as a failed row. The floor is now set, through one included
file, in the decks of the column, offset, binning and tile benches and in the model bench's
transient decks only. The
clean-clone CI run of commit 9e89fbd, with the noise decks repaired as the next entry says, took
22.4 minutes.

That run also led to the next failure, the noise decks' operating points.

Noise at operating points from the transient fallback
-----------------------------------------------------

In the clean-clone CI run of commit c4d0ba1 the read noise at tt and 85 C moved from 244.7 to
248.2 uV, and the integrate event alone from 68.8 to 80.4 uV, when the first frame row's G level
moved by 40 uV. A noise figure that sensitive had no defined operating point under it. Every noise
deck, 30 in that run, reached its operating point only through ngspice's transient fallback. At
that point the integrate deck at tt and 85 C held OUT at 3.25 V, against the rail, and G at 2.02 V
in place of the 1.147 V that its source gives. The 15 memory cells that the noise decks do not use
float behind their open selects, so gmin and source stepping failed, and the fallback's transient ends with the 1 MH
inductors that set the floating nodes' DC levels far from DC. The noise bench is a command, so the
sign-off's fallback note does not reach it.

The noise decks now hold every cell behind an open select at 1.9 V, and every operating point
converges without the fallback. The integrate deck at tt and 85 C now holds OUT and S at 1.897 V
and G at its source's level. Every deck that the model and noise benches run now fails when its log
shows the transient fallback. That check found two more decks that reached their operating points
so at every corner. The model bench's leakage deck left 15 cells floating, and now holds them. The
noise bench's line-capacitance deck left G floating behind Cc, and now closes the clamp, which gives
the same 111.3 fF at tt. The leakage at tt had read 18.7 fA into the cell at 1.9 V, at the point where
the fallback's transient ended, and now reads -4.9 fA at the DC solution, so the model's droop at tt fell from
0.30 to 0.09 mV, while at ff it stays at 7.14 mV (``signoff sim`` of the model bench at tt, ss and
ff). tests/test_noise_bench.py checks that no cell floats in these decks and that the fallback is
refused. In the sign-off run of the clean-clone CI of commit
9e89fbd the Cf storage and integrate events rose to about 146 and 140 uV at fs and 85 C, and the
read noise to 296 to 308 uV over the five corners, within the 350 uV of the specification.

IBIAS from an ideal source into a sleeping column
-------------------------------------------------

sleep opens the path from IBIAS into the OTA's reference stack. With IBIAS from an ideal 5 uA
source, as every bench had it, the current has nowhere to go in sleep, and ngspice reports a
singular matrix at the IBIAS pin. A real array feeds IBIAS from a mirror output on its bias line,
which saturates and carries no current once the path opens. Every bench that puts a column to
sleep (references, start-up, column and tile) now feeds IBIAS from a kit PMOS mirror, on a supply
of its own where the bench measures VDDA's current.

The tile bench's drifting cells
-------------------------------

The first tile bench with standby gave 15.1 uV for ``tile_held_move`` and 4.7 uV for
``held_move_sleep`` at tt, against 2.5 uV, where the column before standby gave 0.008 uV
(``signoff sim`` of the tile bench on the schematic at tt). Every held cell of both columns fell
by about 2.7 uV/us at any level, A's too, which never sleeps. The new schedule starts both columns
idle for 310 ticks before the frame, with the pixels neither selected nor in reset, so each
pixel's diffusion floated at the operating point. Gmin and source stepping failed, and ngspice's
transient fallback found an operating point that dropped the cells' initial levels of 1.5 V to
6 mV. Runs with ideal IBIAS sources, with sleep and park tied low, and with the transient
fallback's settings changed all drifted alike, and the same circuit with the frame at the start of
the run did not.

The tile's schedule now holds both pixels in reset until the preamble, as a row driver may between
frames. The operating point converges by gmin stepping with the cells at 1.5 V, and the rows read
0.017 and 0.007 uV at tt and 0.011 and 0.005 uV at ss (``signoff sim`` of the tile bench on the
schematic).

MLINE on a cold follower in the wake
------------------------------------

The sequencer first opened park together with sleep and closed write a tick later. In the tile
deck at tt, run by hand on the schematic with MLINE saved, B's MLINE then fell from 1.90 to 1.44 V within the first microsecond of the wake and
took about 3 us to come back, because the follower's bias was still coming up. A held cell's
select loses its reverse gate drive on such a line. park now stays closed and write open through
the wake count, until two ticks before it runs out, and the sequencer bench's rule park checks it.
The start-up and tile benches follow the same order.

The column's power counted wrongly
----------------------------------

The column bench counts IBIAS's current at VDDA, through the meter vibias, whose current flows into
the column and so has the opposite sign of a supply's. The first version added it with a supply's
sign and gave 258.8 uW at tt, 33 uW low. Corrected, it gave 291.8 uW at tt, still low, because the
average ran over the time that sleep was open, which holds both wake counts with the bias still
coming up. The bench now averages over the time that park is open, the frame and the read alone,
and gives 312.6 uW at tt (``signoff sim`` of the column bench on the schematic), near the 312 uW
that the column gave before the standby with its blocks extracted (sign-off run of CI on commit
c6c1a69).

The planted fault pcasc_unheld is not caught
--------------------------------------------

The fault leaves pcasc unheld in sleep. A sleeping column then draws 0.0118 uA at ff against
0.0120 uA with the hold (``signoff sim`` of the references bench on the schematic at ff), and
0.0122 against 0.0130 uA with the three blocks extracted (the fault's run and the spec check in the
sign-off run of CI on commit 1f2d14d), because
pbias held at VDDA already stops the folding sources whose current the PMOS cascodes carry. The
row standby_current cannot see the missing hold. The fault stays planted against standby_current
and is listed in signoff/pending as a miss. The fault bias_gate_unswitched, which leaves the IBIAS
path closed in sleep, is caught, with 5.04 uA at ff.

The frame's end counted as a sleep entry
----------------------------------------

In the clean-clone CI run of commit 06bd807, with the three blocks extracted, ``held_move_sleep``
read 88.3 uV at tt and 81.0 uV at ss, against 2.5 uV. Column B then slept from the tick after its
frame, and the entry's window began while MLINE still sat at the last row's level. MLINE's return
to VREF at the end of a frame moves every held cell by its extracted coupling, about 86 uV for
cell 0, whether the column sleeps or not. B now stays awake for 60 ticks after its frame, a little
longer than A's SETTLE wait, and the row takes the net move of each held cell from a tick before
sleep closes until B's wake count runs out. The tile bench gave 0.263 uV at tt and 0.203 uV at ss
(``signoff sim`` of the tile bench with the three blocks extracted).

The noise bench's line deck at fs and 85 C
------------------------------------------

In the same CI run the noise bench's deck of MLINE's capacitance at fs and 85 C reached its
operating point only through the transient fallback, which the bench refuses, so read_noise had no
value there. The IBIAS gate now sits in the bias path, and OUT's nodeset alone no longer led gmin
stepping to the solution. The deck now sets S, P, nbias and pbias near their levels too, and
converges by gmin stepping (``signoff sim`` of the noise bench at fs and 85 C, read noise 308.4 uV).

The start-up bench under ota_inputs_exchanged at sf
---------------------------------------------------

In the same CI run the planted fault ota_inputs_exchanged was not counted as caught: its start-up
run at sf stopped on a time step of 6e-20 s at VREF of the first column, so the row had no value
there, while the other four corners failed as they should. The bench's bias line, a diode and a
mirror since the standby, had no capacitance of its own. A 1 pF capacitor on the line, which a real
line's wire and gates exceed, lets that run end with the fault caught (the faulted deck of that run
at sf, run by hand). The start-up took 3.29 to 3.52 us and the wake 3.58 to 3.86 us over the five
corners with it (``signoff sim`` of the start-up bench with the three blocks extracted).

The first frame after power-up
------------------------------

The first frame that a column wrote after power-up missed the INL row. The first-frame bench, which
ramps both supplies from 0 V with no initial condition on any node, read it at 0.334% at fs,
0.325% at ff, 0.311% at tt, 0.304% at ss and 0.293% at sf, against 0.3% (``signoff sim`` of the
bench with the three blocks extracted and the sequencer before the fix). Power-up leaves every cell
at 0 V, and each frame-transfer row precharges its cell to the dark level before the write, so
each precharge stepped its cell by about 1.9 V. The drawn memory couples neighbouring cells by 1.49
to 2.06 fF in its extracted netlist in those runs, and that coupling carried each step onto the cells written
before it. At fs cells 0 to 13 rose by 1.0 to 2.7 mV between their own write and the read, while
cells 14 and 15, which no later-written cell neighbours, moved by 0.05 mV, and rows 14 and 15
carried the largest residuals, +1.6 and +2.3 mV. The column bench had not shown this, because it
starts every cell at 1.5 V, so each precharge stepped its cell by only 0.4 V.

The sequencer now clears every cell to VREF in the first 2 us of the preamble: write opens, and
park and all 17 selects close, so that each row's precharge steps its cell by a few millivolts
only. The same bench then read 0.130 to 0.165% over the five corners, worst at fs (sign-off run of
CI on commit 55ba105). The column bench's own pattern, whose cells now also start the frame at
VREF, moved from 0.144% in the CI run of commit 1f2d14d to 0.184% at fs. A later row's precharge and write now take
its cell from VREF down to its level, a step of 0 to -0.7 V onto the neighbours already written,
where from 1.5 V the step lay between -0.4 and +0.4 V. Both figures are frames written after a
clear, as every frame now is.

Latch-up spacing in the integrator
----------------------------------

The kit's latch-up rule LU.b allows no part of an N+ diffusion outside an NWell more than 20 um from
a substrate tie. In the integrator's middle band the NMOS cascodes stand on the mirror, so their
upper ends lay about 22 um above the tie under the band, and the PMOS cascodes' well above them
holds only an NWell tie. The three cascode diffusions broke the rule at their top edges, at (48.82,
31.575), (52.39, 31.575) and (55.96, 31.575) um, as a KLayout check of each part of each diffusion
shows (a script run by hand on the GDS of ``make gds``, not kept in the project). The sign-off's DRC
passed them, because the kit's LU.b flags only a diffusion that touches no grown tie at all, and
the lower ends of these cascodes touch one.

A substrate tie now rises 1 um wide from the band's tie, beside the right mirror dummy, to the
cascodes' top edge, and Metal1 joins the two ties. By the same check the cascodes then lie within
14 um of a tie and every N+ diffusion of the integrator within 19 um, and no part breaks LU.a or
LU.b in the integrator, the memory column, the column buffer or the column strip. The sign-off's DRC
and LVS of the integrator pass. Its extracted wiring grew from 852.20 to 852.29 fF (``signoff run
signoff/core.toml --only pex`` before and after the tie), and the stability bench at tt gives 67.6
deg of phase margin (``signoff sim`` of the stability bench in signoff/core.toml, extracted
integrator).
