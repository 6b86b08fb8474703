* Folded-cascode OTA with bias mirror

.subckt ota inp inn out ibias nbias pbias sleep sleep_b vdda vssa

* IBIAS into the stack, opened in sleep
* The array's bias line feeds IBIAS from a mirror, whose output saturates with no current once
* this gate opens. Both sides conduct at the pin's 1.7 V.
xbias_gate_n ibias sleep_b stack vssa sg13_hv_nmos w=2u l=0.45u
xbias_gate_p ibias sleep stack vdda sg13_hv_pmos w=2u l=0.45u

* reference stack, IBIAS 5 uA
* five unit fingers of 2u, so nbias is exactly one w=2u l=4u unit at 1 uA
xreference nbias nbias vssa vssa sg13_hv_nmos w=10u l=4u ng=5
* upper diode biases the sink cascodes, so every sink sees the reference Vds
xreference_top stack stack nbias vssa sg13_hv_nmos w=10u l=1u ng=5

* bias held off in sleep
* Pull the stack and nbias to VSSA and pbias and pcasc to VDDA, so that every mirrored current of
* the OTA and the column buffer stops. Small, because each only holds a gate node.
xstack_off stack sleep vssa vssa sg13_hv_nmos w=1u l=0.45u
xnbias_off nbias sleep vssa vssa sg13_hv_nmos w=1u l=0.45u
xpbias_off pbias sleep_b vdda vdda sg13_hv_pmos w=1u l=0.45u
xpcasc_off pcasc sleep_b vdda vdda sg13_hv_pmos w=1u l=0.45u

* pbias, one unit at 1 uA
xpbias_diode pbias pbias vdda vdda sg13_hv_pmos w=4u l=4u
* one nbias unit, cascoded at the density of xreference_top
xpbias_sink pbias_sink nbias vssa vssa sg13_hv_nmos w=2u l=4u
xpbias_cascode pbias stack pbias_sink vssa sg13_hv_nmos w=2u l=1u

* PMOS cascode gate, 2 uA
* 137 kOhm drops 0.28 V, which becomes the Vsd of the folding sources
xpcasc_res vdda pcasc_source vssa rppd w=0.5u l=270u
* a fifth of the cascode width at a fifth of its current
xpcasc_diode pcasc pcasc pcasc_source vdda sg13_hv_pmos w=16u l=1u ng=1
* two nbias units, cascoded like the pbias sink
xpcasc_sink pcasc_sink nbias vssa vssa sg13_hv_nmos w=4u l=4u ng=2
xpcasc_cascode pcasc stack pcasc_sink vssa sg13_hv_nmos w=4u l=1u ng=2

* tail, 44 uA from 5 fingers of 16.83u
* The tail also sets each cascode branch, the folding source's 32.5 uA less half the tail, 10.5 uA.
* Draw wide fingers to keep the extracted netlist short, 84.15u rather than 88u, because the
* narrow-width effect gives the reference's 2u fingers about 5% less current per um.
* A full slew steers the whole 44 uA into one folding node, more than its source's 32.5 uA, so
* that node collapses and recovers within the phase; the settling tail depends on gm, not slew.
xtail tail nbias vssa vssa sg13_hv_nmos w=84.15u l=4u ng=5

* input pair, 72 um wide for near weak inversion at 22 uA, gm about 300 uS
* Cgg about 0.2 pF on S and P, which costs only a few percent of the feedback factor
xinput_p fold_l inp tail vssa sg13_hv_nmos w=72u l=1.2u ng=4
xinput_n fold_r inn tail vssa sg13_hv_nmos w=72u l=1.2u ng=4

* folding sources, 32.5 uA each from 8 fingers of 16.25u, which set the slew current
* 130u rather than 128u makes up the 4u diode's narrow-width effect
xsource_l fold_l pbias vdda vdda sg13_hv_pmos w=130u l=4u ng=8
xsource_r fold_r pbias vdda vdda sg13_hv_pmos w=130u l=4u ng=8

* PMOS cascodes, 10.5 uA, wide so that their Vsg rises little in a slew
* a narrow cascode eats the folding sources' 0.28 V and starves the slew current
xcascode_pl mirror_top pcasc fold_l vdda sg13_hv_pmos w=80u l=1u ng=4
xcascode_pr out pcasc fold_r vdda sg13_hv_pmos w=80u l=1u ng=4

* self-biased wide-swing mirror
* 25 kOhm at 10 uA holds the mirror devices at about 0.22 V Vds
xmirror_res mirror_top mirror_gate vssa rppd w=1u l=96u
* NMOS cascodes, short for gm
xcascode_nl mirror_gate mirror_top mirror_l vssa sg13_hv_nmos w=20u l=1u ng=2
xcascode_nr out mirror_top mirror_r vssa sg13_hv_nmos w=20u l=1u ng=2
* mirror devices, long for matching at Vdsat 0.17 V
xmirror_l mirror_l mirror_gate vssa vssa sg13_hv_nmos w=20u l=2u ng=2
xmirror_r mirror_r mirror_gate vssa vssa sg13_hv_nmos w=20u l=2u ng=2

.ends ota
