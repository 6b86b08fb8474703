* Column integrator

.subckt integrator mline out vref vout0 ibias nbias pbias ref ref_b fb fb_b flip flip_b az az_b oclamp oclamp_b integ integ_b read read_b vdda vssa

* OTA, P on the non-inverting input and S on the inverting one
xamplifier p s out ibias nbias pbias vdda vssa ota

* switches and capacitors
xnetwork s p out mline vref vout0 ref ref_b fb fb_b flip flip_b az az_b oclamp oclamp_b integ integ_b read read_b vdda vssa flip_network

* estimated wire loads
* plain capacitors on purpose, because the smallest cap_cmim is already too large
* X and Y stay inside flip_network, so cw_p carries X (on P after the flip) and cw_out carries Y
cw_s s vssa 20f
cw_p p vssa 20f
cw_out out vssa 30f

.ends integrator
