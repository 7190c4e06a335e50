* VDD and the bench's IREF source, both ramped from 0 V in 1 ns

* The operating point is then the unpowered macro. The power-down operating point, held mostly by
* off devices, converged or failed on small changes to the circuit.
vdd vdd 0 pwl(0 0 1n {vdd})
vbench vbench 0 pwl(0 0 1n {vdd})
.include iref.inc
