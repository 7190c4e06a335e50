* CODE4 from the bench's source on C4S, the other CODE pins low

rc4 c4s code4 1k
rc0 code0 0 1k
rc1 code1 0 1k
rc2 code2 0 1k
rc3 code3 0 1k
