* Flip and output clamp network

.subckt flip_network s p out bus mline vref vout0 ref ref_b fb fb_b flip flip_b az az_b oclamp oclamp_b integ integ_b read read_b vdda vssa

* integration and flip capacitors, each equal to a memory cell
xcint s bus cap_cmim w=36.5u l=36.5u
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

* bus and Cint bottom plate onto VOUT0
* the bus rests here during row reset, so a dark row never slews from VD
xoclamp_n bus oclamp vout0 vssa sg13_hv_nmos w=2u l=0.45u
xoclamp_p bus oclamp_b vout0 vdda sg13_hv_pmos w=4u l=0.45u

* OTA output onto the bus and Cint bottom plate
* inside the integrate loop with the 2 pF bus behind it, so keep it near 1 kOhm up to 2.4 V
xinteg_n bus integ out vssa sg13_hv_nmos w=6u l=0.45u
xinteg_p bus integ_b out vdda sg13_hv_pmos w=16u l=0.45u

* unity-gain reset, 2.1 kOhm at 1.9 V and ss, under the 2.5 kOhm that phase margin needs
xaz_n out az s vssa sg13_hv_nmos w=2u l=0.45u
xaz_p out az_b s vdda sg13_hv_pmos w=6u l=0.45u

.ends flip_network
