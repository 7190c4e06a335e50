* code 8, CODE3 high

vhigh high 0 {vdd}
rc3 high code3 1k
rc0 code0 0 1k
rc1 code1 0 1k
rc2 code2 0 1k
rc4 code4 0 1k
