* Step control of the switching benches

* Raise the charge floor tenfold, so that the switch gates and the shifters' inner nodes, each under
* 100 fC, no longer hold the step near 10 ps through every edge. The signal capacitors lie far above
* it and stay under reltol. The noise and start-up benches keep the default.
.option chgtol=1e-13
