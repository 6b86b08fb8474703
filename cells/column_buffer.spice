* Column buffer with clamp

.subckt column_buffer col mline clamp clamp_b write write_b park park_b vref nbias pbias vdda vssa

* Coupling capacitor
* bottom plate on COL keeps its substrate capacitance off G
* two storage units in parallel, 2 pF, equal to a memory cell for kT/C
xcc_a g col cap_cmim w=18.25u l=36.5u ; storage unit, 1 pF
xcc_b g col cap_cmim w=18.25u l=36.5u ; storage unit, 1 pF

* Clamp of G to VCLP
* clamp_b is unused, because G sits near 1.1 V where one NMOS conducts well
xclamp g clamp vclp vssa sg13_hv_nmos w=1u l=0.45u ; small junction and injection on G

* Replica diode
* two halves, each in a well of its own on either side of the follower's centre
xreplica_a vclp vclp vref vref sg13_hv_pmos w=3u l=1u ; a quarter of one follower half, same current density
xreplica_b vclp vclp vref vref sg13_hv_pmos w=3u l=1u ; a quarter of one follower half, same current density
* three nbias units, 3 uA
xreplica_sink1 vclp nbias vssa vssa sg13_hv_nmos w=2u l=4u ; nbias unit, 1 uA
xreplica_sink2 vclp nbias vssa vssa sg13_hv_nmos w=2u l=4u ; nbias unit, 1 uA
xreplica_sink3 vclp nbias vssa vssa sg13_hv_nmos w=2u l=4u ; nbias unit, 1 uA

* Source follower
* well on its own source, so no body effect
* two halves in wells of their own, outermost about the common centre
xfollower_a vssa g vbuf vbuf sg13_hv_pmos w=12u l=1u ; L of 1 um keeps VD within 5 mV of VREF
xfollower_b vssa g vbuf vbuf sg13_hv_pmos w=12u l=1u ; L of 1 um keeps VD within 5 mV of VREF
* twelve pbias units, 12 uA
xfollower_source1 vbuf pbias vdda vdda sg13_hv_pmos w=4u l=4u ; pbias unit, 1 uA
xfollower_source2 vbuf pbias vdda vdda sg13_hv_pmos w=4u l=4u ; pbias unit, 1 uA
xfollower_source3 vbuf pbias vdda vdda sg13_hv_pmos w=4u l=4u ; pbias unit, 1 uA
xfollower_source4 vbuf pbias vdda vdda sg13_hv_pmos w=4u l=4u ; pbias unit, 1 uA
xfollower_source5 vbuf pbias vdda vdda sg13_hv_pmos w=4u l=4u ; pbias unit, 1 uA
xfollower_source6 vbuf pbias vdda vdda sg13_hv_pmos w=4u l=4u ; pbias unit, 1 uA
xfollower_source7 vbuf pbias vdda vdda sg13_hv_pmos w=4u l=4u ; pbias unit, 1 uA
xfollower_source8 vbuf pbias vdda vdda sg13_hv_pmos w=4u l=4u ; pbias unit, 1 uA
xfollower_source9 vbuf pbias vdda vdda sg13_hv_pmos w=4u l=4u ; pbias unit, 1 uA
xfollower_source10 vbuf pbias vdda vdda sg13_hv_pmos w=4u l=4u ; pbias unit, 1 uA
xfollower_source11 vbuf pbias vdda vdda sg13_hv_pmos w=4u l=4u ; pbias unit, 1 uA
xfollower_source12 vbuf pbias vdda vdda sg13_hv_pmos w=4u l=4u ; pbias unit, 1 uA

* Pixel-column load
xload col nbias vssa vssa sg13_hv_nmos w=10u l=4u ; 5 uA in one finger, because it matches nothing

* Clip of COL
* Hold COL about 1 V under its dark level, where G is still above -0.2 V.
* This stop is fast but sits below the stored 1.0 V, so the lift of G below finishes the job.
xclip_reference clip_gate clip_gate vdda vdda sg13_hv_pmos w=0.7u l=4u ; sets the clip level, about VDDA - 1.3 V at tt
xclip_reference_sink clip_gate nbias vssa vssa sg13_hv_nmos w=2u l=4u ; one unit, 1 uA
xclip_hold clip_gate vdda cap_cmim w=10u l=10u ; 150 fF, keeps the gate still while COL falls in a few ns
xclip vdda clip_gate col vssa sg13_hv_nmos w=40u l=1u ng=4 ; wide for weak inversion, sharp turn-on

* Half of VREF
xreference_follower vssa vclp reference reference sg13_hv_pmos w=2u l=1u ; replica density at 1 uA, REFERENCE within 20 mV of VREF
xreference_source reference pbias vdda vdda sg13_hv_pmos w=4u l=4u ; one unit, 1 uA
xhalf_upper half half reference reference sg13_hv_pmos w=1u l=10u ; long, 0.1 to 0.2 uA
xhalf_lower vssa vssa half half sg13_hv_pmos w=1u l=10u ; matched to the upper one, well on its own source

* Comparator on VBUF
xcompare_tail tail nbias vssa vssa sg13_hv_nmos w=2u l=4u ; one unit, 1 uA
xcompare_buffer vdda vbuf tail vssa sg13_hv_nmos w=4u l=2u ; takes the whole tail in the normal range
xcompare_half sense half tail vssa sg13_hv_nmos w=16u l=2u ng=2 ; four times wider, trip about 0.1 V above VREF/2
xcompare_diode sense sense vdda vdda sg13_hv_pmos w=1u l=2u ; small, keeps the loop's second pole high
xcompare_mirror lift sense vdda vdda sg13_hv_pmos w=6u l=2u ; six times, trips at a sixth of the tail
xcompare_sink lift nbias vssa vssa sg13_hv_nmos w=2u l=4u ; one unit, holds LIFT on VSSA

* Lift of G
* Park LIFT while writing, because a cell below the trip would pull VBUF down and start a lift.
xlift_off lift write vssa vssa sg13_hv_nmos w=1u l=0.45u ; outruns the 5 uA the mirror can give
xlift lift lift g vssa sg13_hv_nmos w=0.45u l=0.45u ; smallest junction on G, reverse biased in the normal range

* Write gate
xwrite_n vbuf write mline vssa sg13_hv_nmos w=2u l=0.45u ; carries the low end of the range
xwrite_p vbuf write_b mline vdda sg13_hv_pmos w=4u l=0.45u ; carries the high end of the range

* Park of MLINE on VREF in sleep and in the preamble's clear
* The follower is off in sleep, and a floating MLINE would drift and take away the off selects'
* reverse gate drive. Each frame's preamble closes park with every select to bring the cells to VREF.
* Park and write are never closed together.
xpark_n mline park vref vssa sg13_hv_nmos w=1u l=0.45u ; 17 cells from 0 V to within 8 mV of VREF in the clear's 2 us
xpark_p mline park_b vref vdda sg13_hv_pmos w=1u l=0.45u ; conducts well at VREF, where the NMOS has only 1.4 V of gate drive

.ends column_buffer
