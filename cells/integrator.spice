* Column integrator

.subckt integrator s inn p out out_col bus mline vref vout0 ibias nbias pbias ref ref_b fb fb_b flip flip_b
+ az az_b oclamp oclamp_b integ integ_b colsel colsel_b read read_b sleep sleep_b vdda vssa

* OTA, P on the non-inverting input
* inn is a port of its own, tied to S outside, so that a bench can open the loop there
xamplifier p inn out ibias nbias pbias sleep sleep_b vdda vssa ota

* switches and capacitors
xnetwork s p out out_col bus mline vref vout0 ref ref_b fb fb_b flip flip_b az az_b oclamp oclamp_b
+ integ integ_b colsel colsel_b read read_b vdda vssa flip_network

.ends integrator
