* Switch gate level shifter

.subckt level_shifter in out out_b vddd vdda vhold vssa

* input complement at vddd
xinvn in_b in vssa vssa sg13_hv_nmos w=1u l=0.45u     $ hv device at vddd, small load
xinvp in_b in vddd vddd sg13_hv_pmos w=2u l=0.45u     $ own well on vddd, twice n

* cross-coupled pair
* keep the loads long and narrow so that 1.08 V on the pull-downs wins at sf
xpulln true_b in vssa vssa sg13_hv_nmos w=4u l=0.45u       $ sized at sf, 0.3 V overdrive
xpullp true in_b vssa vssa sg13_hv_nmos w=4u l=0.45u       $ matches the other side
xloadn true_b true vdda vdda sg13_hv_pmos w=0.3u l=1.5u    $ weak, flips at sf down to 0.85 V vddd
xloadp true true_b vdda vdda sg13_hv_pmos w=0.3u l=1.5u    $ matches the other side

* true output at vdda
xoutn out true_b vssa vssa sg13_hv_nmos w=1u l=0.45u    $ 50 fF in well under 1 ns
xoutp out true_b vdda vdda sg13_hv_pmos w=2u l=0.45u    $ twice n for a balanced edge

* complement output at vhold
* well on vdda so that it stays reverse biased whatever vhold does at power-up
xoutbn out_b true vssa vssa sg13_hv_nmos w=1u l=0.45u   $ 50 fF in well under 1 ns
xoutbp out_b true vhold vdda sg13_hv_pmos w=2u l=0.45u  $ wide, body effect from vdda well

.ends level_shifter
