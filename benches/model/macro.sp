* gibbous-cap model: macro at codes 0 to 16 after a wake
.include ${header}
.include ${netlist}
${top_cell}
.include macro_stimulus.inc

* CODE moves 200 ns into the reset half, while the previous code's sample is held
vcode0 c0s 0 pulse(0 ${vdd} 6.2u 2n 2n {2u-2n} 4u)
vcode1 c1s 0 pulse(0 ${vdd} 8.2u 2n 2n {4u-2n} 8u)
vcode2 c2s 0 pulse(0 ${vdd} 12.2u 2n 2n {8u-2n} 16u)
vcode3 c3s 0 pulse(0 ${vdd} 20.2u 2n 2n {16u-2n} 32u)
vcode4 c4s 0 pulse(0 ${vdd} 36.2u 2n 2n {32u-2n} 64u)
rc0 c0s code0 1k
rc1 c1s code1 1k
rc2 c2s code2 1k
rc3 c3s code3 1k
rc4 c4s code4 1k

* idle half-bridge on the board, MODE low
rmode mode 0 1k
rbridge_s btop brg ${idle_kohm}k
rbridge_r brg 0 ${reference_kohm}k
cbrg brg 0 ${bridge_pf}p

.include macro_loads.inc

.tran 2n ${stop_us}u
.save v(vout)

.control
set num_threads=1
run

* held samples 20 ns before the CLK fall that ends each hold
${measures}
.endc
.end
