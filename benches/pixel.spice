* Photogate pixel model

.subckt pixel col select reset transfer signal vdda vssa

* Reset of FD
* gate is driven to VDDA + 1.2 V, so FD resets hard to VDDA
xreset vdda reset fd vssa sg13_hv_nmos w=0.45u l=0.45u ; smallest junction on FD

* Source follower
xfollower drain fd col vssa sg13_hv_nmos w=2u l=0.5u ; wide, keeps COL high at 5 uA

* Drain-side select
* Use a PMOS on the drain, because an NMOS select at VDDA would push the follower into triode
xselect drain select_b vdda vdda sg13_hv_pmos w=4u l=0.45u ; 15 mV drop at 5 uA
xselect_inv_p select_b select vdda vdda sg13_hv_pmos w=1u l=0.45u ; local inverter, no static current
xselect_inv_n select_b select vssa vssa sg13_hv_nmos w=0.5u l=0.45u ; local inverter

* Photogate charge
* photogate takes the signal level during reset, transfer dumps it to VSSA and FD falls by its share
xstore fd photogate cap_cmim w=2.3u l=2.3u ; 8.3 fF, most of FD's 10 fF
xsample photogate reset signal vssa sg13_hv_nmos w=0.45u l=0.45u ; passes up to 3.3 V of signal
xtransfer photogate transfer vssa vssa sg13_hv_nmos w=0.45u l=0.45u ; minimum, charge only

* Photogate node capacitance
* Hold the photogate node on 0.5 pF, so the switches' signal-dependent charge moves it by under 1 mV
xphotogate photogate vssa cap_cmim w=18u l=18u ; 0.5 pF

.ends pixel
