* gibbous-cap model: gc_refarray plate capacitances
.include ${header}
.include ${netlist}

vdd vdd 0 dc ${vdd} ac 0
vagnd agnd 0 dc ${half_vdd} ac 0
vtop top 0 dc ${half_vdd} ac 0

* capacitive mode, with a balanced bridge from BTOP on BRG
vbridge bridge_en 0 0
vbrghold brg_hold 0 0
vbrg brg 0 dc ${half_vdd} ac 0
rbtop btop brg ${bridge_kohm}k

* integrate phase
vrstd rstd 0 0
vrstdb rstdb 0 ${vdd}
vint int 0 ${vdd}
vintb intb 0 0
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
xref vdd 0 agnd code0 code1 code2 code3 code4 rstd rstdb int intb bridge_en brg_hold top exc brg btop
+ gc_refarray

.control
set num_threads=1

* plates left on AGND at codes 0 and 16
alter vagnd acmag=1
ac lin 1 ${probe_hz} ${probe_hz}
let agnd_code0_current = imag(i(vtop))
print agnd_code0_current
alter vcode4 dc=${vdd}
ac lin 1 ${probe_hz} ${probe_hz}
let agnd_code16_current = imag(i(vtop))
print agnd_code16_current
alter vcode4 dc=0

* each lower bit alone
foreach bit 0 1 2 3
  alter vcode$bit dc=${vdd}
  ac lin 1 ${probe_hz} ${probe_hz}
  let agnd_bit{$bit}_current = imag(i(vtop))
  print agnd_bit{$bit}_current
  alter vcode$bit dc=0
end

* reset phase, every plate on AGND
alter vrstd dc=${vdd}
alter vrstdb dc=0
alter vint dc=0
alter vintb dc=${vdd}
ac lin 1 ${probe_hz} ${probe_hz}
let agnd_reset_current = imag(i(vtop))
print agnd_reset_current

* whole load on TOP
alter vagnd acmag=0
alter vtop acmag=1
ac lin 1 ${probe_hz} ${probe_hz}
let top_current = imag(i(vtop))
print top_current
alter vtop acmag=0

* bridge mode, reset: both fixed halves on BRG
alter vbridge dc=${vdd}
alter vbrg acmag=1
ac lin 1 ${probe_hz} ${probe_hz}
let bridge_fixed_current = imag(i(vtop))
print bridge_fixed_current
alter vbrg acmag=0

* bridge mode, integrate: half A alone on VDD
alter vrstd dc=0
alter vrstdb dc=${vdd}
alter vint dc=${vdd}
alter vintb dc=0
alter vdd acmag=1
ac lin 1 ${probe_hz} ${probe_hz}
let half_a_current = imag(i(vtop))
print half_a_current
.endc
.end
