* Frame memory column

* cells 0 to 15 hold rows, cell 16 is the dummy
* turn the select pmos off at vhold, not vdda, because its gate-induced drain
* leakage at vdda droops a cell by about 30 mV per um of width in 33 ms at ff
* keep the pmos narrow because even at vhold its drain leaks about 0.3 pA per um
* into a cell at 1.1 V at ff, while the nmos leaks a hundred times less
* drive the pmos gate from a shifter whose out_b runs from vhold
* give each cell two instances of the storage unit that Cint and Cf use, 18.25 by 36.5 um,
* because the layout draws a cell as two such units and LVS compares them one to one

.subckt memory_column
+ mline sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12
+ sel13 sel14 sel15 sel16 sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6
+ sel_b7 sel_b8 sel_b9 sel_b10 sel_b11 sel_b12 sel_b13 sel_b14 sel_b15 sel_b16
+ vdda vssa

* cell 0
xseln0 mline sel0 cell0 vssa sg13_hv_nmos w=2u l=0.45u    $ helps the read at 1.9 V, leaks fA
xselp0 mline sel_b0 cell0 vdda sg13_hv_pmos w=1.5u l=0.45u  $ 6 mV droop per um at ff
xcap0a cell0 vssa cap_cmim w=18.25u l=36.5u               $ 1 pF, the storage unit
xcap0b cell0 vssa cap_cmim w=18.25u l=36.5u               $ 2 pF with its twin, equal to Cint

* cell 1
xseln1 mline sel1 cell1 vssa sg13_hv_nmos w=2u l=0.45u    $ helps the read at 1.9 V, leaks fA
xselp1 mline sel_b1 cell1 vdda sg13_hv_pmos w=1.5u l=0.45u  $ 6 mV droop per um at ff
xcap1a cell1 vssa cap_cmim w=18.25u l=36.5u               $ 1 pF, the storage unit
xcap1b cell1 vssa cap_cmim w=18.25u l=36.5u               $ 2 pF with its twin, equal to Cint

* cell 2
xseln2 mline sel2 cell2 vssa sg13_hv_nmos w=2u l=0.45u    $ helps the read at 1.9 V, leaks fA
xselp2 mline sel_b2 cell2 vdda sg13_hv_pmos w=1.5u l=0.45u  $ 6 mV droop per um at ff
xcap2a cell2 vssa cap_cmim w=18.25u l=36.5u               $ 1 pF, the storage unit
xcap2b cell2 vssa cap_cmim w=18.25u l=36.5u               $ 2 pF with its twin, equal to Cint

* cell 3
xseln3 mline sel3 cell3 vssa sg13_hv_nmos w=2u l=0.45u    $ helps the read at 1.9 V, leaks fA
xselp3 mline sel_b3 cell3 vdda sg13_hv_pmos w=1.5u l=0.45u  $ 6 mV droop per um at ff
xcap3a cell3 vssa cap_cmim w=18.25u l=36.5u               $ 1 pF, the storage unit
xcap3b cell3 vssa cap_cmim w=18.25u l=36.5u               $ 2 pF with its twin, equal to Cint

* cell 4
xseln4 mline sel4 cell4 vssa sg13_hv_nmos w=2u l=0.45u    $ helps the read at 1.9 V, leaks fA
xselp4 mline sel_b4 cell4 vdda sg13_hv_pmos w=1.5u l=0.45u  $ 6 mV droop per um at ff
xcap4a cell4 vssa cap_cmim w=18.25u l=36.5u               $ 1 pF, the storage unit
xcap4b cell4 vssa cap_cmim w=18.25u l=36.5u               $ 2 pF with its twin, equal to Cint

* cell 5
xseln5 mline sel5 cell5 vssa sg13_hv_nmos w=2u l=0.45u    $ helps the read at 1.9 V, leaks fA
xselp5 mline sel_b5 cell5 vdda sg13_hv_pmos w=1.5u l=0.45u  $ 6 mV droop per um at ff
xcap5a cell5 vssa cap_cmim w=18.25u l=36.5u               $ 1 pF, the storage unit
xcap5b cell5 vssa cap_cmim w=18.25u l=36.5u               $ 2 pF with its twin, equal to Cint

* cell 6
xseln6 mline sel6 cell6 vssa sg13_hv_nmos w=2u l=0.45u    $ helps the read at 1.9 V, leaks fA
xselp6 mline sel_b6 cell6 vdda sg13_hv_pmos w=1.5u l=0.45u  $ 6 mV droop per um at ff
xcap6a cell6 vssa cap_cmim w=18.25u l=36.5u               $ 1 pF, the storage unit
xcap6b cell6 vssa cap_cmim w=18.25u l=36.5u               $ 2 pF with its twin, equal to Cint

* cell 7
xseln7 mline sel7 cell7 vssa sg13_hv_nmos w=2u l=0.45u    $ helps the read at 1.9 V, leaks fA
xselp7 mline sel_b7 cell7 vdda sg13_hv_pmos w=1.5u l=0.45u  $ 6 mV droop per um at ff
xcap7a cell7 vssa cap_cmim w=18.25u l=36.5u               $ 1 pF, the storage unit
xcap7b cell7 vssa cap_cmim w=18.25u l=36.5u               $ 2 pF with its twin, equal to Cint

* cell 8
xseln8 mline sel8 cell8 vssa sg13_hv_nmos w=2u l=0.45u    $ helps the read at 1.9 V, leaks fA
xselp8 mline sel_b8 cell8 vdda sg13_hv_pmos w=1.5u l=0.45u  $ 6 mV droop per um at ff
xcap8a cell8 vssa cap_cmim w=18.25u l=36.5u               $ 1 pF, the storage unit
xcap8b cell8 vssa cap_cmim w=18.25u l=36.5u               $ 2 pF with its twin, equal to Cint

* cell 9
xseln9 mline sel9 cell9 vssa sg13_hv_nmos w=2u l=0.45u    $ helps the read at 1.9 V, leaks fA
xselp9 mline sel_b9 cell9 vdda sg13_hv_pmos w=1.5u l=0.45u  $ 6 mV droop per um at ff
xcap9a cell9 vssa cap_cmim w=18.25u l=36.5u               $ 1 pF, the storage unit
xcap9b cell9 vssa cap_cmim w=18.25u l=36.5u               $ 2 pF with its twin, equal to Cint

* cell 10
xseln10 mline sel10 cell10 vssa sg13_hv_nmos w=2u l=0.45u    $ helps the read at 1.9 V, leaks fA
xselp10 mline sel_b10 cell10 vdda sg13_hv_pmos w=1.5u l=0.45u  $ 6 mV droop per um at ff
xcap10a cell10 vssa cap_cmim w=18.25u l=36.5u               $ 1 pF, the storage unit
xcap10b cell10 vssa cap_cmim w=18.25u l=36.5u               $ 2 pF with its twin, equal to Cint

* cell 11
xseln11 mline sel11 cell11 vssa sg13_hv_nmos w=2u l=0.45u    $ helps the read at 1.9 V, leaks fA
xselp11 mline sel_b11 cell11 vdda sg13_hv_pmos w=1.5u l=0.45u  $ 6 mV droop per um at ff
xcap11a cell11 vssa cap_cmim w=18.25u l=36.5u               $ 1 pF, the storage unit
xcap11b cell11 vssa cap_cmim w=18.25u l=36.5u               $ 2 pF with its twin, equal to Cint

* cell 12
xseln12 mline sel12 cell12 vssa sg13_hv_nmos w=2u l=0.45u    $ helps the read at 1.9 V, leaks fA
xselp12 mline sel_b12 cell12 vdda sg13_hv_pmos w=1.5u l=0.45u  $ 6 mV droop per um at ff
xcap12a cell12 vssa cap_cmim w=18.25u l=36.5u               $ 1 pF, the storage unit
xcap12b cell12 vssa cap_cmim w=18.25u l=36.5u               $ 2 pF with its twin, equal to Cint

* cell 13
xseln13 mline sel13 cell13 vssa sg13_hv_nmos w=2u l=0.45u    $ helps the read at 1.9 V, leaks fA
xselp13 mline sel_b13 cell13 vdda sg13_hv_pmos w=1.5u l=0.45u  $ 6 mV droop per um at ff
xcap13a cell13 vssa cap_cmim w=18.25u l=36.5u               $ 1 pF, the storage unit
xcap13b cell13 vssa cap_cmim w=18.25u l=36.5u               $ 2 pF with its twin, equal to Cint

* cell 14
xseln14 mline sel14 cell14 vssa sg13_hv_nmos w=2u l=0.45u    $ helps the read at 1.9 V, leaks fA
xselp14 mline sel_b14 cell14 vdda sg13_hv_pmos w=1.5u l=0.45u  $ 6 mV droop per um at ff
xcap14a cell14 vssa cap_cmim w=18.25u l=36.5u               $ 1 pF, the storage unit
xcap14b cell14 vssa cap_cmim w=18.25u l=36.5u               $ 2 pF with its twin, equal to Cint

* cell 15
xseln15 mline sel15 cell15 vssa sg13_hv_nmos w=2u l=0.45u    $ helps the read at 1.9 V, leaks fA
xselp15 mline sel_b15 cell15 vdda sg13_hv_pmos w=1.5u l=0.45u  $ 6 mV droop per um at ff
xcap15a cell15 vssa cap_cmim w=18.25u l=36.5u               $ 1 pF, the storage unit
xcap15b cell15 vssa cap_cmim w=18.25u l=36.5u               $ 2 pF with its twin, equal to Cint

* dummy cell
xseln16 mline sel16 cell16 vssa sg13_hv_nmos w=2u l=0.45u    $ helps the read at 1.9 V, leaks fA
xselp16 mline sel_b16 cell16 vdda sg13_hv_pmos w=1.5u l=0.45u  $ 6 mV droop per um at ff
xcap16a cell16 vssa cap_cmim w=18.25u l=36.5u               $ 1 pF, the storage unit
xcap16b cell16 vssa cap_cmim w=18.25u l=36.5u               $ 2 pF with its twin, equal to Cint

.ends memory_column
