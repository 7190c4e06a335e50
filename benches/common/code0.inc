* code 0, every CODE pin low

rc0 code0 0 1k
rc1 code1 0 1k
rc2 code2 0 1k
rc3 code3 0 1k
rc4 code4 0 1k
