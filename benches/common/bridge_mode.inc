* MODE high from 1 ns, for the resistive half-bridge read

vmode modes 0 pwl(0 0 1n {vdd})
rmode modes mode 1k
