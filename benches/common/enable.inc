* EN rises 20 ns in, once VDD is up with the sequencer in reset, and the CLK fall at 1 us samples it

ven ens 0 pulse(0 {vdd} 20n 2n 2n 1 2)
ren ens en 1k
