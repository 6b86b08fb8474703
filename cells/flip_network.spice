* Flip and output clamp network

.subckt flip_network s p out out_col bus mline vref vout0 ref ref_b fb fb_b flip flip_b az az_b oclamp oclamp_b
+ integ integ_b colsel colsel_b read read_b vdda vssa

* integration and flip capacitors, each equal to a memory cell
xcint s out_col cap_cmim w=36.5u l=36.5u
xcf x y cap_cmim w=36.5u l=36.5u

* reference onto P, minimum for low injection
xref_n vref ref p vssa sg13_hv_nmos w=1u l=0.45u
xref_p vref ref_b p vdda sg13_hv_pmos w=2u l=0.45u

* memory line onto S
* wide PMOS because only it conducts near 1.9 V, so read plus select stays under 8 kOhm at ss
xread_n mline read s vssa sg13_hv_nmos w=2u l=0.45u
xread_p mline read_b s vdda sg13_hv_pmos w=8u l=0.45u

* Cf across the OTA, minimum for low injection
xfb_s_n x fb s vssa sg13_hv_nmos w=1u l=0.45u
xfb_s_p x fb_b s vdda sg13_hv_pmos w=2u l=0.45u
xfb_out_n y fb out vssa sg13_hv_nmos w=1u l=0.45u
xfb_out_p y fb_b out vdda sg13_hv_pmos w=2u l=0.45u

* Cf flipped onto P and VREF, minimum for low injection
xflip_p_n x flip p vssa sg13_hv_nmos w=1u l=0.45u
xflip_p_p x flip_b p vdda sg13_hv_pmos w=2u l=0.45u
xflip_vref_n y flip vref vssa sg13_hv_nmos w=1u l=0.45u
xflip_vref_p y flip_b vref vdda sg13_hv_pmos w=2u l=0.45u

* Cint bottom plate onto VOUT0
* the bus rests here through colsel during row reset, so a dark row never slews from VD
xoclamp_n out_col oclamp vout0 vssa sg13_hv_nmos w=2u l=0.45u
xoclamp_p out_col oclamp_b vout0 vdda sg13_hv_pmos w=4u l=0.45u

* OTA output onto Cint bottom plate
* in series with colsel inside the integrate loop, so each takes half of the 1 kOhm up to 2.4 V
xinteg_n out_col integ out vssa sg13_hv_nmos w=12u l=0.45u
xinteg_p out_col integ_b out vdda sg13_hv_pmos w=32u l=0.45u

* column select onto the shared bus
* closed only while this column reads, so an idle column keeps oclamp and Cint off the bus
xcolsel_n bus colsel out_col vssa sg13_hv_nmos w=12u l=0.45u
xcolsel_p bus colsel_b out_col vdda sg13_hv_pmos w=32u l=0.45u

* unity-gain reset, 2.1 kOhm at 1.9 V and ss, under the 2.5 kOhm that phase margin needs
xaz_n out az s vssa sg13_hv_nmos w=2u l=0.45u
xaz_p out az_b s vdda sg13_hv_pmos w=6u l=0.45u

.ends flip_network
